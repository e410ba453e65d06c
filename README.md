# UMARS: a 256-bit 6T SRAM macro on SKY130

UMARS is a synchronous 256-bit SRAM macro for an image-sensor chip's line buffer: 16 rows
by 16 columns of 6T cells, read and written as 64 words of 4 bits through a 4:1 column
mux, on the SKY130 kit's 1.8 V devices, at 100 MHz over 1.62-1.98 V and -40 to 125 C.
Its read is timed by a replica bitline: replica cells discharge a dummy column loaded as
a real one, and their crossing ends the wordline and fires the sense amplifiers, so the
timing tracks process, supply and temperature.

Every block is on transistors and the slice (precharge, column mux, sense amplifier) is
drawn in Magic; the whole macro writes and reads at all five corners, signed off by the
project's sign-off command with the slice simulated from its extracted layout. The logic
(umars_io) goes through the stock OpenROAD flow and its final netlist is the one in the
macro's SPICE; a timed real-number model (rtl/umars_model.sv) is fitted from block runs
at each corner; the datasheet is docs/datasheet.md. What is not met or not built is
listed, with its figure, in `signoff/pending`: first of all the read energy, 5.23 pJ
against the specification's 1.5 (docs/energy.md). The weak-cell test mode, a programmable
weak write, detects both of the stress bench's half-SNM weak cells with no good cell
flipped at every corner; its held line stays below VDD, and `.ci/run` is still over the
160 CPU-minutes that it must stay within (both in signoff/pending).

## Block diagram

```
             A[5:0] D[3:0] WE CS TM TS[2:0] CLK
                  |    |    |  |  |   |      |
             +----v----v----v--v--v---v------v-+
             | umars_io (logic, SV): input     |--- AR[3:0] to umars_rowdec
             | flops, col decode; D, TM and    |--- SEL[3:0], SEL_B[3:0] to the slices
             | the step in write-gated flops   |--- DQ[3:0], TM_Q, TW[7:0] to umars_wdrv
             +--+------------------------------+
                | CLK, WE_Q, CS_Q
      +---------v-------+ WLEN, K +---------------+
      | umars_ctrl      |-------->| umars_rowdec  |
      | self-timed      |         | predec + 16   |===WL[15:0]==>+--------v------+
      | control         |<--RBL---| WL drivers    |--RWL--+      |  umars_array  |
      +--+---+---+---+--+         +---------------+       |      |  16 x 16 cells|
         |   |   |   |                       +------------v-+    +--BL/BLB x16---+
         |   |   |   +-- PCH_B, EQ_B ------->| umars_replica |          |
         |   |   +------ SAE --------+       | half-height   |   +------v------+  x4
         |   +---------- WDEN ---+   +------>| dummy column, |   | umars_slice |<-- SEL
         |                       |           | 4 replica cell|   | 4x precharge|
         |                  +----v-----+     +---------------+   | 4:1 TG mux  |
         |  DQ, TM_Q, TW -->|umars_wdrv|<------ DL/DLB ----------| sense amp   |--> Q[i]
         |                  +----------+  (one per slice: strong | + out drive |
         |                   pull-down, or with TM_Q a weak      |             |
         |                   ladder step and a PMOS holder)      |             |
         +<----------------------- SA_done[3:0], RWL_FAR --------+-------------+
```

Ports of `umars_top` (spice/umars_top.spice): CLK, CS, WE, TM, TS[2:0], A[5:0], D[3:0] in;
Q[3:0] out, each into 20 fF; the supply in five pins, one a group of the energy table (VDD_IO, VDD_CTL,
VDD_DEC, VDD_ARR, VDD_SL), that the chip ties to one 1.62-1.98 V supply, and VSS. Bit i
of a word is in slice i, column 4i + A[1:0], row A[5:2]. Inputs are sampled at the CLK
rise; the stock flow times them arriving up to 2.0 ns after the previous rise and held
0.8 ns after it (the benches apply 3 ns of setup and 7 ns of hold). There is no reset pin:
with CLK low the control turns precharge on by itself (shown at every corner from the two
stuck states that the power-up bench forces). The start sequence, which the reset test
holds to: power up with CLK and CS low; one CLK rise with CS, WE and A known (an idle cycle
will do), after which CS, WE and A are known at every rise; a write, after which DQ, TM_Q
and the step are known; a read only of a word written since power-up, after which Q is
known. K is the kill line: a second detector on the replica bitline pulls the high
predecoder's lines low, so that a read's wordline ends two stages after the trip.

**Weak-cell test mode.** TM and TS[2:0] are sampled with D at the CLK rise of a write, by
the data flops whose clock runs only in writes, so reads and idle cycles ignore them and a
read costs nothing more. A write with TM = 1 is a weak write: the control runs it as any
write, and only the write drivers differ: the strong pull-down stays off, one step of an
eight-step ladder of long-channel NMOS (TS = 0 the weakest, L 11.9 um; 7 the strongest,
L 1.45 um) pulls DL or DLB by D's bit through one series NMOS, and a PMOS holds the other data
line up (its bitline still falls to 0.61 V at ss: signoff/pending). A weak write needs CLK
high for 20 ns, so that the line settles (docs/failures.md 64). The selected cell then faces a bitline pulled by the step against its own
pull-up: a good cell keeps its value, a weak cell (one whose noise margin a defect or
mismatch has cut) takes the written value, and ordinary reads find it. The datasheet's
test-mode section gives the use, the analysis of the bitline's level against the step,
and the step for each test condition.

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

From the whole sign-off run of `.ci/run` in a clean clone of commit 3088de9 (`make test`:
`signoff run signoff/umars.toml`, then `signoff/slice.toml`), runs under
build/signoff/umars/spec/BENCH/CORNER.
The rows on the slice (pattern, access, dV_BL, offset) and every whole-macro figure are
with the slice **extracted**: the slice from its extracted layout (capacitance only)
inside the schematic array. The rest is **schematic**: leaf cells from their xschem
schematics and the levels above from their SPICE, with estimated wire loads and junction
areas on every device (the model bench stops on a device without them), and the kit's
standard cells inside umars_io (the stock flow's netlist) and umars_ctrl each from the
kit's own layout, extracted with capacitance (signoff/kit_cells.toml), since the kit's
plain netlists give no junction areas and none of the cells' wiring. Model figures are
marked **model**. The macro's configuration ends SIGNOFF OPEN, its one failed row being the read
energy, listed in signoff/pending; the slice's ends SIGNOFF PASS. The datasheet's results
table names, for each row, the blocks that its bench simulated from layout, read from each
run's netlist.

| figure (bench) | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| pattern: bits wrong, 16 rows and 4 selects covered (pattern) | 0 | 0 | 0 | 0 | 0 | 0 |
| read access, CLK to Q at 50%, 20 fF, worst timed read, both states of the control's toggle flop, ns (read) | 4.0 (stretch 2.5 at tt) | 2.43 | 3.97 | 1.88 | 3.00 | 2.99 |
| dV_BL at the sense enable, least, mV (read) | 80 or more | 285 | 390 | 232 | 236 | 293 |
| dV_DL at the sense enable, least, mV (read) | | 177 | 249 | 135 | 152 | 199 |
| sense-amplifier offset, 40 fixed seeds, mV (offset) | sigma 8 or less | sigma 4.41 | | | | |
| sensing margin, dV_DL - 6 x 1.23 sigma - abs(mean), 40 seeds a corner, mV (model) | 30 or more | 143 | 228 | 94 | 117 | 172 |
| model's read access against the transistors', the parameters fitted in the run and the committed files alike, % (model) | 10 or less at tt | 1.3 | 4.5 | 0.3 | 1.1 | 3.4 |
| read SNM, nominal devices, mV (snm) | 120 or more | 369 | 345 | 380 | 300 | 391 |
| read SNM with mismatch, 40 seeds, mean less 3 sigma; less 4 sigma, mV (snm; snm_seeds) | above 0 | | | | 275.7; 269.7 (sigma 5.93) | |
| write margin, BL at which a stored 1 flips, mV (snm) | 300 or more | 541 | 541 | 461 | 502 | 443 |
| write margin with mismatch, 40 seeds, mean less 3 sigma, mV (snm) | 300 or more | | | | | 407 |
| replica cell's current over a read cell's, lines at VDD, nominal (snm) | 0.95-1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| read energy a read, pJ (pattern) | 1.5 or less at tt | **5.23: unmet** | | | | |
| ... umars_io / control / row decoder / array and replica / slices | | 0.71 / 1.77 / 0.62 / 0.08 / 2.06 | | | | |
| wordline pulses in a cycle, most (pattern) | 1 | 1 | 1 | 1 | 1 | 1 |
| unselected wordline, largest, mV (read) | 162 | 4.1 | 2.1 | 7.6 | 4.8 | 3.4 |
| unselected wordline with mismatch, every address bit flipping, 3 seeds, largest, mV (race) | 162 | | | 7.7 | 5.2 | 3.5 |
| race: bits wrong, 3 seeds (race) | 0 | | | 0 | 0 | 0 |
| precharge-wordline overlap, ps (read) | 0 | 0 | 0 | 0 | 0 | 0 |
| read errors; wordline pulses and Q changes in idle cycles (read) | 0 | 0 | 0 | 0 | 0 | 0 |
| walk: bits wrong at addresses 0, 1, 2, 4, 8, 16, 32 (walk) | 0 | 0 | 0 | 0 | 0 | 0 |
| power-up from two forced states, one run each: bits wrong; precharge on, ns (powerup) | 0; 9 | 0; 1.82 | 0; 0.68 | 0; 0.35 | 0; 0.51 | 0; 2.26 |
| precharge back before the next edge after a 60%-duty write, ns (read) | 1.0 or more | 1.88 | 1.05 | 2.35 | 1.36 | 1.42 |
| CLK to WLEN, ns (read) | target 0.60 at tt | 1.14 | 1.97 | 0.87 | 1.41 | 1.41 |
| wordline far end to RBL at 50%, t_rep, least, ps (read) | target t_det or more | 168 | 206 | 151 | 228 | 182 |
| RBL to SAE at 50%, t_det, worst, ps (read) | target 100 at tt | 312 | 521 | 217 | 371 | 381 |
| wordline far-end on-time, worst, ps (read) | target 250 at tt | 609 | 910 | 484 | 765 | 723 |
| bitline swing when the wordline turns off, mV (read) | target 390 at tt | 864 | 1050 | 763 | 735 | 855 |
| lowest RBL, mV (read) | target -200 or higher | -240 | -289 | -77 | -153 | -254 |
| SAE to SA_done, 100 mV in, nominal, ps (offset) | | 310 | 438 | 263 | 395 | 383 |
| logic: failed checks; unknown outputs after the start sequence (logic) | 0; 0 | 0; 0 | | | | |
| weak write: the corner's step (stress, weak_column) | | 3 | 1 | 7 | 3 | 1 |
| weak write: weak cells detected, of 2 (stress) | 2 | 2 | 2 | 2 | 2 | 2 |
| weak write: good cells flipped, WDEN on time; 261-295 ps late; with 3 mismatch seeds (stress) | 0 | 0; 0 | 0; 0 | 0; 0 | 0; 0; 0 | 0; 0; 0 |
| weak write: settled level of the good cells' pulled lines, least; held line, lowest, mV (stress) | | 634; 1163 | 566; 606 | 530; 1504 | 607; 1135 | 546; 1025 |
| weak write: 40 seeds of a good cell, written; level less trip, mean less 4 sigma, mV (weak_column) | 0; above 0 | 0; 80.8 | 0; 32.8 | 0; 48.2 | 0; 91.7 | 0; 90.6 |
| stock flow: violations; worst setup and hold slack at slow and fast, 5% derate, ns (flow) | 0; 0 or more | 0; 0.04 and 0.25 | | | | |

The model's error budget at each corner (I_read, C_BL, C_RBL, N_rep, V_trip, t_rep,
t_det, dV_BL, dV_DL, the offset's sigma and mean, the margin) is in docs/datasheet.md and
docs/model.md; the other figures that the benches print are in the run's spec/values.csv.
The crossings (slow and cold, fast and hot at the low supply, passives against
transistors, the slow corner on the kit's own ngspice library), with the weak write at
each, are in docs/crossings.md; every row they print holds on signoff's models, and the slow
corner on the kit's own ngspice library misses access (4.67 ns) and precharge after a write
(0.03 ns) with no bit wrong (signoff/pending: crossing-kitlib-ss). The weak write's sweep of
every step at every corner is docs/weak_sweep.md (`make sweep`, outside CI). The review's
findings and what answers each are in docs/review.md; each design failure met, with its
cause and fix, is in docs/failures.md.
Planted faults, each a patch that the sign-off applies to a copy (tests/faults/), all
caught: a bitcell access device at the kit's minimum length (read_snm), the replica's
devices at the kit's default length (replica_tracking: 2.99 at tt in a scratch run of the
patched copy, schematic), two select lines
crossed in the slice's layout (LVS, signoff/slice.toml), the column decode's select order
reversed (logic_bench), the write driver's strong pull-down left enabled in test mode
(weak_seeds_written on the one-column bench).

CPU-minutes of that run, by bench (wall time of each one-thread run, eight at once on eight
cores, summed from the run folders' file times): pattern 107.2 (about 21 a corner), stress
70.7 (one whole-macro run a corner and sample: five corners and 3 seeds at sf and fs, 3.7 to
10.5 a run), read 52.7, model 28.2 (about 5.6 a corner), walk 23.4, powerup 19.3 (one macro
a run, two forced states a corner), race 15.2, weak_column 12.0 (41 one-column runs a
corner), snm 11.3, offset 9.6 (40 seeds and five nominal runs), snm_seeds 6.1, logic and
flow under 0.1 (the flow itself is built by `make`, about 1). The planted faults took 5.0
minutes of wall time after the rows (301 s in report.json). In all, `.ci/run` took 55.4
minutes on eight cores and 368.4 CPU-minutes of user and system time (`/usr/bin/time -v
bash .ci/run` in a clean clone of commit 3088de9 with an empty HOME): the sign-off's rows
47.4 minutes, its faults 5.0, the slice's configuration under 1, the build and unit tests
about 3. The machine ran slower that day than in the earlier runs: benches with no kit
cell took about 1.3 to 1.9 times their CPU-minutes of the run of commit c031e7b (offset 9.6
against 5.1, snm 11.3 against 8.5), and the pattern bench at tt on the tree before the kit's
cells were extracted (commit 2ea8e03) took 1248 CPU-seconds beside 1409 for the present
tree, four simulations at once (signoff sim, the same hour): the extracted kit cells cost
a whole-macro run about 13%. A later clean clone of commit 7e5dd9a (documents changed) gave
every figure the same and took 72.6 minutes and 502.2 CPU-minutes, the offset bench alone
22.8 against 9.6: on this machine the CPU-minutes of the same run vary by half or more from
one run to the next. The earlier clean clones took 202.7 CPU-minutes and 32.1 minutes
(c031e7b) and 234.4 and 36.1 (ec980fa). Each is over the 160 CPU-minutes within
which the whole run must stay, so that a two-core machine lands it, and over the 30
minutes that the specification aims at (signoff/pending: ci-time; docs/failures.md 67,
68). Every whole-macro run holds one macro, about 2.1 GB, so the Makefile runs as many at
once as cores and memory allow (`SIGNOFF_JOBS`, eight here); benches are
listed in signoff/umars.toml longest first. No row, cycle, corner or seed was dropped.

## Using it

The project needs the machine's EDA tools (ngspice, xschem, Yosys with read_slang, Magic,
KLayout, OpenROAD and the stock flow OpenROAD-flow-scripts under `$FLOW_HOME`, Icarus
Verilog), the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and the
sign-off command `signoff`, which judges what the project builds and is not part of it
(`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is signed off:
`SIGNOFF OPEN` means that everything that failed is on the list of open items,
`signoff/pending`.

    make pattern       # the main job: build, then the pattern bench at typical, with its figures
    make test          # the tests: the unit tests, then the whole sign-off run of both configurations
    make crossings     # outside CI: the crossings of docs/crossings.md
    make model-params  # the model's parameter files, rtl/params/umars_CORNER.params, from the model bench
    make march         # outside CI: March C- over all 256 bits on the model (docs/march.txt)
    make datasheet     # outside CI: docs/datasheet.md's tables and plots from the last whole run (needs matplotlib)
    make sweep         # outside CI: every weak-write step at every corner, its detection threshold (docs/weak_sweep.md)

`make` alone builds everything from source into `build/`: the leaf netlists from the
xschem schematics, umars_io through the stock flow for sky130hd (flow/umars_io.sh, slow
and fast corners with a 5% derate) and its final netlist into SPICE by tools/v2spice.py,
the array from tools/gen_array.py, the slice's layout from layout/umars_slice.tcl in
Magic, and the benches' input waveforms from benches/schedule.py. CI (`.ci/run`) installs
what it uses, builds, runs `make test` and prints `signoff/pending`.

The model for a chip's simulations is `rtl/umars_model.sv` with umars_io's RTL inside and a
parameter file given as `+umars_params=rtl/params/umars_CORNER.params`, plus a real VDD
input; it writes on the CLK rise, puts a read's word on Q one access time later, and
drives X where the read's margin is below zero (docs/model.md).

## Where things are

| path | what |
|---|---|
| xschem/ | leaf cells as schematics: bitcell, replica cell, predecoder, wordline driver, precharge, column mux, sense amplifier, write driver with the weak-write ladder, control |
| spice/ | the levels above, hand-written: row decoder, replica, slice, top |
| rtl/ | umars_io in SystemVerilog; umars_model.sv, the timed model; params/, its fitted parameter files (generated by `make model-params`) |
| synth/, flow/ | the project's own Yosys script (kept to compare); the stock flow's configuration, constraints and script for umars_io, and its figures' reader |
| layout/ | umars_slice.tcl (the slice, drawn by Magic's device generators), umars_slice_png.py (its picture) |
| tools/ | v2spice.py (gate netlist to SPICE), gen_array.py (the array), kitlib_run.py (a deck on the kit's own ngspice library, for the crossings), datasheet.py (the datasheet's tables and plots), weak_sweep.py (the weak-write sweep, docs/weak_sweep.md) |
| benches/ | the ngspice decks (pattern, read, race, snm, offset, walk, powerup, slice_read), their schedule and measurement scripts; the command benches model_fit.py (the model's fit and error budget), snm_seeds.py (R13's four sigma), stress.py (weak writes to two weak cells' words on the whole macro, the weak cells in a copy of the array), weak_column.py (the weak write on one column with 40 mismatch seeds, and the sweep), logic.sh with logic_tb.sv and logic_reset_tb.sv, march.sh |
| signoff/ | umars.toml (the macro), slice.toml (the drawn slice, kind analog), umars.limits.toml (the locked limits, an equal copy), kit_cells.toml (the kit's standard cells from their layouts, included by the macro's and the crossings' configurations), pending |
| crossings/ | the configuration of the crossings' corners |
| tests/ | unit tests of every script the benches use; own inputs in tests/cases/; planted faults in tests/faults/ |
| docs/ | datasheet.md and its plots, model.md (the model and the error budget), review.md (the design review and what answers each finding), failures.md (design failures met), energy.md (the energy table measured), crossings.md, march.txt, umars_slice.png |
