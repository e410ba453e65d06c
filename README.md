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
turns precharge on by itself, from any state, and Q is undefined until the first read.

## Results

RESULTS_TABLE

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
