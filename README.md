# UMARS: a 256-bit 6T SRAM macro on SKY130

UMARS is a synchronous 256-bit SRAM macro for an image-sensor chip's line buffer: 16 rows
by 16 columns of 6T cells, read and written as 64 words of 4 bits through a 4:1 column
mux, on the SKY130 kit's 1.8 V devices, at 100 MHz over 1.62-1.98 V and -40 to 125 C.
Its read is timed by a replica bitline: replica cells discharge a dummy column loaded as
a real one, and their crossing ends the wordline and fires the sense amplifiers, so the
timing tracks process, supply and temperature.

This is the first circuit: every block on transistors, the whole macro writing and
reading at the typical corner, signed off by the project's sign-off command. No block is
drawn yet; corners, mismatch, the slice layout, the model and the datasheet come next.
What is not met or not built is listed, with its figure, in `signoff/pending`.

## Block diagram

```
             A[5:0] D[3:0] WE CS CLK
                  |    |    |  |  |
             +----v----v----v--v--v----+
             | umars_io (logic, SV):    |--- AR[3:0] -------------+
             | input flops, col decode  |--- SEL[3:0], SEL_B[3:0] |--------+
             +--+-----------------+-----+--- DQ[3:0] --+          |        |
                | CLK, WE_Q, CS_Q |                    |          |        |
      +---------v-------+  WLEN   +--------v------+    |          |        |
      | umars_ctrl      |-------->| umars_rowdec  |    |          |        |
      | self-timed      |         | predec + 16   |===WL[15:0]==>+--------v------+
      | control         |<--RBL---| WL drivers    |--RWL--+      |  umars_array  |
      +--+---+---+---+--+         +---------------+       |      |  16 x 16 cells|
         |   |   |   |                       +------------v-+    +--BL/BLB x16---+
         |   |   |   +-- PCH_B, EQ_B ------->| umars_replica |          |
         |   |   +------ SAE --------+       | dummy row and |   +------v------+  x4
         |   +---------- WDEN ---+   +------>| column, 8     |   | umars_slice |<-- SEL
         |                       |           | replica cells |   | 4x precharge|
         |                  +----v-----+     +---------------+   | 4:1 TG mux  |
         |                  |umars_wdrv|<------ DL/DLB ----------| sense amp   |--> Q[i]
         |                  +----------+  (one per slice)        | + out drive |
         +<----------------------- SA_done[3:0], RWL_FAR --------+-------------+
```

Ports of `umars_top` (spice/umars_top.spice): CLK, CS, WE, A[5:0], D[3:0] in; Q[3:0] out,
each into 20 fF; the supply in four pins by block group (VDD_IO, VDD_DEC, VDD_ARR,
VDD_SL) that the chip ties to one 1.62-1.98 V supply, and VSS. Bit i of a word is in
slice i, column 4i + A[1:0], row A[5:2]. There is no reset pin: with CLK low the control
turns precharge on by itself (shown at tt from the two stuck states that the power-up
bench forces), and Q is undefined until the first read.

## Results

Every figure below is **schematic** (the leaf cells from their xschem schematics, the levels
above from their SPICE, estimated wire loads, junction areas on every device), from the
whole sign-off run `signoff run signoff/umars.toml` (`make test`), whose runs are under
build/signoff/umars/spec/BENCH/CORNER. No figure is from an extracted layout or from the
model yet. The specification's rows about the slice are judged on its extracted layout,
which is not drawn yet, so they stand in `signoff/pending`; the project's `*_schematic`
rows hold the same limits on the schematic at every corner.

| figure (bench) | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| pattern: bits wrong, 16 rows and 4 selects covered (pattern) | 0 | 0 | 0 | 0 | 0 | 0 |
| read access, CLK to Q at 50%, 20 fF, worst timed read, ns (read) | 4.0 (stretch 2.5 at tt) | 2.16 | 3.40 | 1.73 | 2.67 | 2.57 |
| dV_BL at the sense enable, least, mV (read) | 80 or more | 501 | 669 | 441 | 415 | 495 |
| dV on the data lines at the sense enable, least, mV (read) | | 361 | 442 | 300 | 305 | 385 |
| bitline swing when the wordline turns off, mV (read) | target 300 at tt (R1) | 1234 | 1350 | 1172 | 1050 | 1174 |
| read SNM, nominal devices, mV (snm) | 120 or more | 369 | 345 | 380 | 300 | 391 |
| I_read of a cell, uA (snm) | target 20-40 at tt | 33.0 | 27.5 | 36.0 | 21.3 | 28.4 |
| hold SNM, mV (snm) | | 733 | 663 | 722 | 630 | 723 |
| write margin: the BL voltage that flips a stored 1, mV (snm) | | 541 | 541 | 461 | 502 | 443 |
| SAE to SA_done, 100 mV in, ps (offset, nominal) | | 265 | 363 | 228 | 336 | 321 |
| sense-amplifier offset, 40 fixed seeds, mV (offset) | sigma 8 or less | sigma 5.35, mean +0.21 | | | | |
| read energy a read, pJ (pattern) | 1.5 or less at tt | **4.93: unmet** | | | | |
| ... of which umars_io (flops, decode) | | 0.26 | | | | |
| ... row decoder and control | | 2.56 | | | | |
| ... array and replica column | | 0.12 | | | | |
| ... slices (precharge, mux, sensing, outputs) and write drivers | | 1.99 | | | | |
| pattern bench wall time, min (pattern, eight runs at once on eight cores) | target 20 (R9) | 30.8 | 31.2 | 28.1 | 31.0 | 30.7 |

At typical the whole macro also holds the project's own rows (tt only for now): one
wordline pulse a cycle (pattern), the largest unselected wordline 5.6 mV (read), no
precharge-wordline overlap, no wordline pulse and no change of Q in cycles with CS low,
the walking-address bench reads back all seven words (walk), and two macros started in
forced control states turn precharge on by 1.27 ns and then write and read correctly
(powerup). The read energy is more than three times its limit: `docs/failures.md` (17)
says where it goes and what comes next.

## Using it

The project needs the machine's EDA tools (ngspice, xschem, Yosys with read_slang), the
SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and the sign-off command
`signoff`, which judges what the project builds and is not part of it (`signoff help`).
Its last line is the verdict, and only `SIGNOFF PASS` is signed off: `SIGNOFF OPEN` means
that everything that failed is on the list of open items, `signoff/pending`.

    make pattern     # the main job: build, then the pattern bench at typical, with its figures
    make test        # the tests: the unit tests, then the whole sign-off run

`make` alone builds everything from source into `build/`: the leaf netlists from the
xschem schematics, the logic through Yosys and tools/v2spice.py, the array from
tools/gen_array.py and the benches' input waveforms from benches/schedule.py. CI
(`.ci/run`) installs what it uses, builds, runs `make test` and prints `signoff/pending`.

## Where things are

| path | what |
|---|---|
| xschem/ | leaf cells as schematics: bitcell, replica cell, predecoder, wordline driver, precharge, column mux, sense amplifier, write driver, control |
| spice/ | the levels above, hand-written: row decoder, replica, slice, top |
| rtl/, synth/ | umars_io in SystemVerilog and its Yosys script |
| tools/ | v2spice.py (gate netlist to SPICE), gen_array.py (the array) |
| benches/ | the ngspice decks (pattern, read, snm, offset, walk, powerup), their schedule and measurement scripts |
| signoff/ | umars.toml (the configuration), umars.limits.toml (the locked limits, an equal copy), pending |
| tests/ | unit tests of every script the benches use; own inputs in tests/cases/ |
| docs/ | review.md (the design review and what answers each finding), failures.md (design failures met) |
