# Crossings

Each block's shortest bench, run once outside CI at the corners that the specification's
ranges allow beyond the five signed-off ones: snm for the bitcell, offset (nominal devices)
for the slice, read for the whole macro (control, decoder, replica, array, slices). Made by
`make crossings` (crossings/umars_crossings.toml through `signoff sim`, and
tools/kitlib_run.py for the kit's own ngspice library), on the same design as the whole
sign-off run in the README: the slice and the kit's standard cells (inside umars_io and the
control) from their extracted layouts, every other block schematic. The kit-library runs
take the signoff runs' netlists of ss_cold (spec/BENCH/ss_cold/cells.spice), so they
simulate the same extracted cells. Not a sign-off; every figure is from these runs.

| corner | process, supply, temperature, wires | read SNM, mV | access, ns | dV_BL, mV | read errors | precharge after a write, slack to the next edge, ns | offset (nominal), mV | SAE to SA_done, ps |
|---|---|---|---|---|---|---|---|---|
| ss_cold | ss, 1.62 V, -40 C, R and C high (the signed-off ss corner) | 345 | 3.974 | 390 | 0 | 1.05 | 1.35 | 438 |
| ff_hot_low | ff, 1.62 V, 125 C, R and C low | 343 | 2.515 | 191 | 0 | 1.75 | 1.35 | 360 |
| ss_rc_low | ss, 1.62 V, -40 C, R and C low | 345 | 3.974 | 390 | 0 | 1.05 | 1.35 | 438 |
| ff_rc_high | ff, 1.98 V, 125 C, R and C high | 380 | 1.883 | 232 | 0 | 2.35 | 2.15 | 263 |
| kit library ss | sky130.lib.spice section ss, 1.62 V, -40 C | 364 | **4.674: misses 4.0** | 415 | 0 | **0.03: misses 1.0** | not run | not run |

The runs: `make crossings` on commit 3088de9 (`signoff sim crossings/umars_crossings.toml
snm offset read stress --out build/crossings/signoff -j 2`, then the two kit-library
runs); later commits change documents only. The kit-library rows are
tools/kitlib_run.py's, as `make crossings` runs them.

Every crossing of the signoff runs holds every row that its bench prints: read SNM 120 mV
or more, access 4.0 ns or less, dV_BL 80 mV or more, no read error, no precharge-wordline
overlap, no wordline in an idle cycle, unselected wordline 7.6 mV at most, precharge back
1 ns or more before the next edge after a 60%-duty write. The slow corner on the kit's own
ngspice library does not: it reads back with no error, but its access is 4.674 ns against
the 4.0 ns row, and precharge is back only 0.03 ns before the next edge after a 60%-duty
write against 1.0 ns. It is listed in signoff/pending (crossing-kitlib-ss); nothing was
mended here.

What the runs show:
- Passives against transistors change nothing here: ss_rc_low gives every figure of
  ss_cold to the last digit. The macro has no kit resistor or capacitor, its wire estimates
  are plain capacitors, and the extractions are taken once; so the res and cap corners do
  not reach any of them. The crossing is kept in the table so that a later block with a
  kit passive shows there.
- Fast and hot at the low supply (ff_hot_low) is the corner of least dV_BL of these runs
  (191 mV against 232 at ff_rc_high).
- The slow corner on the kit's own ngspice library, where an earlier run outside the
  project dropped accesses after long-high writes (review S9), times the macro slower than
  signoff's models: access 4.674 ns against 3.974, CLK to WLEN 2.45 ns against 1.97, t_det
  597 ps against 521, and precharge back after a 60%-duty write 0.03 ns before the next
  edge against 1.05. With the kit's cells as their plain netlists (and the slice as its
  SPICE) the same run gave 3.597 ns and 1.16 ns (commit a06f227): the cells' junctions and
  wiring took both past their rows on this library. Every bit still reads back right.

## With the weak write

The stress bench at the four crossings, in the same run, nominal devices, each at its
process's step (ss 1, ff 7; the bench's step by process, as in the sign-off):

| crossing | step | weak cells detected, of 2 | good cells flipped, on time; WDEN late | settled level, mV | held line, lowest, mV | WDEN less wordline, on time; late, ps |
|---|---|---|---|---|---|---|
| ss_cold | 1 | 2 | 0; 0 | 567 | 606 | -700; -405 |
| ff_hot_low | 7 | 2 | 0; 0 | 394 | 1262 | -520; -234 |
| ss_rc_low | 1 | 2 | 0; 0 | 567 | 606 | -700; -405 |
| ff_rc_high | 7 | 2 | 0; 0 | 532 | 1504 | -388; -127 |

Both weak cells are detected and no good cell flips at every crossing. ff_hot_low is at
1.62 V and 125 C, the test condition whose valid steps, 2-4, come from the sweep at sf alone
(docs/weak_sweep.md: sf is the only signed-off corner there); here the whole macro on ff's
process at ff's step 7 detects with no good cell flipped, in one nominal run. Whether steps
2-4 also hold on an ff die at that condition was not run: the sweep does not reach the
crossings. The first
test mode's crossings (its stress found neither weak cell at any crossing) were removed with
it (docs/failures.md 63).
