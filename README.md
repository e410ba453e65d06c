# UMARS: a 256-bit 6T SRAM macro on SKY130

UMARS is a synchronous 256-bit SRAM macro for an image-sensor chip's line buffer: 16 rows
by 16 columns of 6T cells, read and written as 64 words of 4 bits through a 4:1 column
mux, on the SKY130 kit's 1.8 V devices, at 100 MHz over 1.62-1.98 V and -40 to 125 C.
Its read is timed by a replica bitline: replica cells discharge a dummy column loaded as
a real one, and their crossing ends the wordline and fires the sense amplifiers, so the
timing tracks process, supply and temperature.

Every block is on transistors and the slice (precharge, column mux, sense amplifier) is
drawn in Magic; the whole macro writes and reads at all five corners, signed off by the
project's sign-off command with the slice simulated from its extracted layout. The
model, the logic's bench and flow, and the datasheet come next. What is not met or not
built is listed, with its figure, in `signoff/pending`: first of all the read energy,
4.46 pJ against the specification's 1.5 (docs/energy.md).

## Block diagram

```
             A[5:0] D[3:0] WE CS CLK
                  |    |    |  |  |
             +----v----v----v--v--v----+
             | umars_io (logic, SV):    |--- AR[3:0] -------------+
             | input flops, col decode  |--- SEL[3:0], SEL_B[3:0] |--------+
             +--+-----------------+-----+--- DQ[3:0] --+          |        |
                | CLK, WE_Q, CS_Q |                    |          |        |
      +---------v-------+ WLEN, K +--------v------+    |          |        |
      | umars_ctrl      |-------->| umars_rowdec  |    |          |        |
      | self-timed      |         | predec + 16   |===WL[15:0]==>+--------v------+
      | control         |<--RBL---| WL drivers    |--RWL--+      |  umars_array  |
      +--+---+---+---+--+         +---------------+       |      |  16 x 16 cells|
         |   |   |   |                       +------------v-+    +--BL/BLB x16---+
         |   |   |   +-- PCH_B, EQ_B ------->| umars_replica |          |
         |   |   +------ SAE --------+       | half-height   |   +------v------+  x4
         |   +---------- WDEN ---+   +------>| dummy column, |   | umars_slice |<-- SEL
         |                       |           | 4 replica cell|   | 4x precharge|
         |                  +----v-----+     +---------------+   | 4:1 TG mux  |
         |                  |umars_wdrv|<------ DL/DLB ----------| sense amp   |--> Q[i]
         |                  +----------+  (one per slice)        | + out drive |
         +<----------------------- SA_done[3:0], RWL_FAR --------+-------------+
```

Ports of `umars_top` (spice/umars_top.spice): CLK, CS, WE, A[5:0], D[3:0] in; Q[3:0] out,
each into 20 fF; the supply in five pins, one a group of the energy table (VDD_IO, VDD_CTL,
VDD_DEC, VDD_ARR, VDD_SL), that the chip ties to one 1.62-1.98 V supply, and VSS. Bit i
of a word is in slice i, column 4i + A[1:0], row A[5:2]. There is no reset pin: with CLK
low the control turns precharge on by itself (shown at every corner from the two stuck
states that the power-up bench forces), and Q is undefined until the first read. K is the
kill line: a second detector on the replica bitline pulls the high predecoder's lines low,
so that a read's wordline ends two stages after the trip.

![the drawn slice](docs/umars_slice.png)

The slice as drawn (layout/umars_slice.tcl, picture from `make layout-png`): 12.0 x 37.1 um,
444.8 um2, four bitline pairs entering at the top on the 3.0 um column pitch; from the top,
the select transmission gates, the bitline precharge, the data-line precharge, the latch,
the tail, the input pair as ABBA over BAAB with dummies, and the output stage. Its own
configuration, `signoff run signoff/slice.toml`, ends SIGNOFF PASS: no DRC error in
KLayout's deck or Magic's full rules, LVS matched, 100.3 fF of extracted wiring, the slice
bench reading three 100 mV inputs right at all five corners, and the planted crossing of
two select lines caught by LVS.

## Results

From the whole sign-off run `signoff run signoff/umars.toml` (`make test`), runs under
build/signoff/umars/spec/BENCH/CORNER. The rows on the slice (pattern, access, dV_BL,
offset) are **extracted**: the slice from its extracted layout (capacitance only) inside
the schematic array. Every other block is **schematic** (leaf cells from their xschem
schematics, the levels above from their SPICE, estimated wire loads, junction areas on
every device). No figure is from the model yet. The same tree's run in a clean clone through `.ci/run`
(five simulations at once, 21 minutes for the macro on eight cores) gave the same
figures; in the first of the two runs the power-up bench at ss was cut short when the
machine ran out of memory (six simulations at once and two crossing runs beside them),
which is why the Makefile now runs at most five, and the CI run gives its ss figures.

| figure (bench) | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| pattern: bits wrong, 16 rows and 4 selects covered (pattern) | 0 | 0 | 0 | 0 | 0 | 0 |
| read access, CLK to Q at 50%, 20 fF, worst timed read, ns (read) | 4.0 (stretch 2.5 at tt) | 2.08 | 3.38 | 1.60 | 2.56 | 2.54 |
| dV_BL at the sense enable, least, mV (read) | 80 or more | 262 | 349 | 222 | 221 | 264 |
| dV_DL at the sense enable, least, mV (read) | | 156 | 227 | 126 | 138 | 177 |
| sense-amplifier offset, 40 fixed seeds, mV (offset) | sigma 8 or less | sigma 4.35, mean +2.24 | | | | |
| read SNM, nominal devices, mV (snm) | 120 or more | 369 | 345 | 380 | 300 | 391 |
| read SNM with mismatch, 40 seeds, mean less 3 sigma, mV (snm) | above 0 | | | | 275.7 (sigma 5.93) | |
| read energy a read, pJ (pattern) | 1.5 or less at tt | **4.46: unmet** | | | | |
| ... umars_io / control / row decoder / array and replica / slices | | 0.26 / 1.46 / 0.62 / 0.08 / 2.04 | | | | |
| wordline pulses in a cycle, most (pattern) | 1 | 1 | 1 | 1 | 1 | 1 |
| unselected wordline, largest, mV (read) | 162 | 4.2 | 2.1 | 7.9 | 4.9 | 3.4 |
| precharge-wordline overlap, ps (read) | 0 | 0 | 0 | 0 | 0 | 0 |
| read errors; wordline pulses and Q changes in idle cycles (read) | 0 | 0 | 0 | 0 | 0 | 0 |
| walk: bits wrong at addresses 0, 1, 2, 4, 8, 16, 32 (walk) | 0 | 0 | 0 | 0 | 0 | 0 |
| power-up from two forced states: bits wrong; precharge on, ns (powerup) | 0; 9 | 0; 1.30 | 0; 0.52 | 0; 0.28 | 0; 0.41 | 0; 1.60 |
| precharge back before the next edge after a 60%-duty write, ns (read) | 1.0 or more | 2.48 | 1.90 | 2.76 | 2.09 | 2.16 |
| CLK to WLEN, ns (read) | target 0.60 at tt | 0.84 | 1.42 | 0.65 | 1.02 | 1.03 |
| wordline far end to RBL at 50%, t_rep, least, ps (read) | target t_det or more | 150 | 196 | 148 | 214 | 162 |
| RBL to SAE at 50%, t_det, worst, ps (read) | target 100 at tt | 284 | 472 | 193 | 338 | 346 |
| wordline far-end on-time, worst, ps (read) | target 250 at tt | 578 | 857 | 459 | 727 | 695 |
| bitline swing when the wordline turns off, mV (read) | target 390 at tt | 810 | 980 | 712 | 687 | 804 |
| lowest RBL, mV (read) | target -200 or higher | -218 | -278 | -56 | -143 | -247 |
| SAE to SA_done, 100 mV in, nominal, ps (offset) | | 310 | 438 | 263 | 395 | 383 |

The other figures that the benches
print are in the run's spec/values.csv. The crossings (slow and cold, fast and hot at the
low supply, passives against transistors, the slow corner on the kit's own ngspice
library) are in docs/crossings.md; every row they print holds. The review's findings and
what answers each are in docs/review.md; each design failure met, with its cause and fix,
is in docs/failures.md.

CPU-minutes of that run, by bench (wall time of each one-thread run, six at once on eight
cores, summed): pattern 57 (12.5 at most a corner), read 21, offset 16 (40 seeds and five
nominal runs), walk 13, powerup 8 (with about 2 more for the ss run cut short), snm 2; about
120 in all (the run's user time: 110 CPU-minutes). The pattern bench went from 28
CPU-minutes a corner to about 12 by a larger largest step (`.tran 20p {tstop} 0 200p`,
docs/failures.md 18) and fewer devices (the replica's dummy row and its copy of the
decoder removed); no row, cycle or corner was dropped. The slice's own run takes under a
minute.

## Using it

The project needs the machine's EDA tools (ngspice, xschem, Yosys with read_slang), the
SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and the sign-off command
`signoff`, which judges what the project builds and is not part of it (`signoff help`).
Its last line is the verdict, and only `SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means
that everything that failed is on the list of open items, `signoff/pending`.

    make pattern     # the main job: build, then the pattern bench at typical, with its figures
    make test        # the tests: the unit tests, then the whole sign-off run of both configurations
    make crossings   # outside CI: the crossings of docs/crossings.md

`make` alone builds everything from source into `build/`: the leaf netlists from the
xschem schematics, the logic through Yosys and tools/v2spice.py, the array from
tools/gen_array.py, the slice's layout from layout/umars_slice.tcl in Magic, and the
benches' input waveforms from benches/schedule.py. CI
(`.ci/run`) installs what it uses, builds, runs `make test` and prints `signoff/pending`.

## Where things are

| path | what |
|---|---|
| xschem/ | leaf cells as schematics: bitcell, replica cell, predecoder, wordline driver, precharge, column mux, sense amplifier, write driver, control |
| spice/ | the levels above, hand-written: row decoder, replica, slice, top |
| rtl/, synth/ | umars_io in SystemVerilog and its Yosys script |
| layout/ | umars_slice.tcl (the slice, drawn by Magic's device generators), umars_slice_png.py (its picture) |
| tools/ | v2spice.py (gate netlist to SPICE), gen_array.py (the array), kitlib_run.py (a deck on the kit's own ngspice library, for the crossings) |
| benches/ | the ngspice decks (pattern, read, snm, offset, walk, powerup, slice_read), their schedule and measurement scripts |
| signoff/ | umars.toml (the macro), slice.toml (the drawn slice, kind analog), umars.limits.toml (the locked limits, an equal copy), pending |
| crossings/ | the configuration of the crossings' corners |
| tests/ | unit tests of every script the benches use; own inputs in tests/cases/; planted faults in tests/faults/ |
| docs/ | review.md (the design review and what answers each finding), failures.md (design failures met), energy.md (the energy table measured), crossings.md, umars_slice.png |
