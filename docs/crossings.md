# Crossings

Each block's shortest bench, run once outside CI at the corners that the specification's
ranges allow beyond the five signed-off ones: snm for the bitcell, offset (nominal devices)
for the slice, read for the whole macro (control, decoder, replica, array, slices). Made by
`make crossings` (crossings/umars_crossings.toml through `signoff sim`, and
tools/kitlib_run.py for the kit's own ngspice library), on the same design as the whole
sign-off run in the README: the slice from its extracted layout inside the schematic array in the signoff
runs; in the kit-library run the slice is its SPICE with estimated wire loads, since that
run does not extract. Not a sign-off; every figure is from these runs.

| corner | process, supply, temperature, wires | read SNM, mV | access, ns | dV_BL, mV | read errors | precharge after a write, slack to the next edge, ns | offset (nominal), mV | SAE to SA_done, ps |
|---|---|---|---|---|---|---|---|---|
| ss_cold | ss, 1.62 V, -40 C, R and C high (the signed-off ss corner) | 345 | 3.38 | 349 | 0 | 1.90 | +1.28 | 438 |
| ff_hot_low | ff, 1.62 V, 125 C, R and C low | 343 | 2.18 | 176 | 0 | 2.36 | +1.48 | 360 |
| ss_rc_low | ss, 1.62 V, -40 C, R and C low | 345 | 3.38 | 349 | 0 | 1.90 | +1.28 | 438 |
| ff_rc_high | ff, 1.98 V, 125 C, R and C high | 380 | 1.60 | 222 | 0 | 2.76 | +1.82 | 263 |
| kit library ss | sky130.lib.spice section ss, 1.62 V, -40 C | 364 | 3.56 | 386 | 0 | 1.22 | not run | not run |

Every crossing holds every row that its bench prints: read SNM 120 mV or more, access
4.0 ns or less, dV_BL 80 mV or more, no read error, no precharge-wordline overlap, no
wordline in an idle cycle, unselected wordline 7.9 mV at most, precharge back 1 ns or more
before the next edge after a 60%-duty write. Nothing needed mending.

What the runs show:
- Passives against transistors change nothing here: ss_rc_low gives every figure of
  ss_cold to the last digit. The macro has no kit resistor or capacitor, its wire estimates
  are plain capacitors, and the slice's extraction is taken once; so the res and cap
  corners do not reach any of them. The crossing is kept in the table so that a later
  block with a kit passive shows there.
- Fast and hot at the low supply (ff_hot_low) is the corner of least dV_BL of these runs
  (176 mV against 222 at ff, the least signed-off one being 221 mV at sf).
- The slow corner on the kit's own ngspice library, where an earlier run outside the
  project dropped accesses after long-high writes (review S9), now reads back with no
  error; its access is 3.56 ns (3.38 with signoff's ss models), and precharge is back
  1.22 ns before the next edge after a 60%-duty write (1.90 with signoff's models). The
  1 ns bar holds on both model sets, but with a thinner margin on the kit library's.

## With the first test mode

The read bench and the stress bench at the four crossings, on the tree with the test mode
(`signoff sim crossings/umars_crossings.toml stress read --out build/crossings/tm -j 4`;
the slice extracted, every other block schematic; the stress bench at its process's
setting, `--by-process`):

| crossing | access, ns | dV_BL, mV | read errors | pch after write, ns | stress: weak detected; good flipped | stress: majority's line lowest, mV; window, ps |
|---|---|---|---|---|---|---|
| ss_cold | 3.338 | 332 | 0 | 1.92 | 0; 0 | -21; 742 |
| ff_hot_low | 2.170 | 173 | 0 | 2.38 | 0; 0 | -169; 433 |
| ss_rc_low | 3.338 | 332 | 0 | 1.92 | 0; 0 | -21; 742 |
| ff_rc_high | 1.625 | 217 | 0 | 2.80 | 0; 0 | -76; 305 |

Every read row holds; ff_hot_low is still the least dV_BL (173 mV). The stress flips no good
cell at any crossing and, as at the signed-off corners, finds neither weak cell
(signoff/pending: umars:spec:stress_weak_detected). The kit library's slow corner was not
rerun with the test mode.

The first test mode is gone (docs/failures.md 63). The crossings have not been rerun with
the weak write: `make crossings` runs the present stress bench at each crossing, and its
figures are to come.
