# The timed model and the read path's error budget

`rtl/umars_model.sv` is the macro's timed real-number model: umars_io itself, then a read
access of t_clk2wl + t_rep + t_det + t_sa + t_out, with t_rep = C_RBL (VDD - V_trip) /
(N_rep I_rep), and a read that goes to X when dV_DL = k_dl I_read (t_rep + t_det) / C_BL
less 6 x 1.23 sigma less |mean| falls below zero. It reads its parameters from
`+umars_params=FILE`; `rtl/params/umars_CORNER.params` are generated, one a corner, by
`make model-params`.

The model bench (`benches/model_fit.py`, bench `model` of `signoff/umars.toml`) fits them
at its corner from block runs of the transistors: I_read and I_rep by dc (effective
currents over the bitline's first 250 mV and over RBL's fall to V_trip), V_trip from a slow
fall of the control's RBL input, C_BL and C_RBL by charge, CLK to the far wordline and the
detector's delay with the macro's RBL driven at the replica's slope, k_dl, t_sa and t_out
on a real column with four slices, and the sense amplifier's offset over 40 mismatch
samples (seeds 1 to 40, one run each, a binary search to 1.9 mV steps, which add 0.55 mV in quadrature to the sigma). It then runs the
model in Icarus against a short transistor read of the whole macro (W0 R0 W1 R1 W0 R0 at
the longest-path address, 40% duty), once with the parameters just fitted (row
model_agreement) and once with the committed file of its corner, the one that the product
ships (row model_committed at tt). Every run takes the slice and the kit's standard cells
as the sign-off netlist gives them, extracted from their layouts; the bench stops on a kit
cell that the netlist lacks and on any device without junction areas.

## Weak-cell test mode (TM, TS)

TM and TS[2:0] are the model's ports after WE and go straight to umars_io, so that the
model's TM_Q and one-hot step TW are the RTL's own: taken at the CLK rise of a write with D,
by the write-gated flops. A weak write (a write with TM at its rise) is modelled by its
outcome on good cells, from the sweep (docs/weak_sweep.md): at steps weaker than the
corner's `weak_write_step` (parameter file; the weakest step that writes a good cell, 8
where none does: tt 6, ss 3, ff 8, sf 6, fs 5) the word and Q are left as they were, and at
that step and stronger the word takes D, as in a write. The model has no weak cells, and
the weak write's levels and timing are the transistor benches' to show. Reads and idle
cycles ignore TM and TS. The model bench and the March bench tie TM and TS low.

The logic bench (`benches/logic_tb.sv`) checks TM_Q and TW and the modelled word in every
cycle, with weak writes at all eight steps, reads with TM high, TM and TS changed between
writes, and the return to normal writes. With `bash benches/logic.sh` (model,
rtl/params/umars_tt.params, weak_write_step 6): 3753 cycles, 1002051 checks, 0 failures;
289 weak writes (213 held, 76 written), every step covered, 368 reads with TM high, 217
returns to normal writes, 496 changes of TM or TS between writes; the reset test finds 0
unknown outputs after the start sequence (TM_Q and the step known from the first write).

## Figures

From the whole sign-off run of `.ci/run` in a clean clone of commit 3088de9 (runs in
build/signoff/umars/spec/model/CORNER), with the parameter files of commit 6d47452. Transistor figures are the bench's own short read
of the whole macro (and its block runs), with the slice **extracted** (capacitance only)
and every other block schematic, the kit's standard cells from their extracted layouts;
model figures are the model's equations with the fitted parameters.

| figure | source | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| read access, ns | transistors | 2.400 | 3.963 | 1.860 | 2.955 | 2.982 |
| read access, ns | model (fitted in the run; the committed files give the same) | 2.369 | 3.783 | 1.854 | 2.922 | 2.881 |
| access error, % (limit 10 at tt; row model_committed the same at tt) |  | 1.3 | 4.5 | 0.3 | 1.1 | 3.4 |
| I_read, uA | fit | 32.8 | 27.3 | 35.8 | 21.2 | 28.3 |
| I_rep, uA | fit | 32.1 | 26.3 | 35.2 | 20.6 | 27.8 |
| C_BL, with the data line, fF | fit | 42.8 | 42.5 | 43.2 | 42.1 | 43.6 |
| C_RBL, fF | fit | 20.8 | 20.2 | 21.6 | 20.8 | 20.6 |
| N_rep | netlist | 4 | 4 | 4 | 4 | 4 |
| V_trip, V | fit | 0.886 | 0.581 | 1.170 | 0.805 | 0.733 |
| t_clk2wl, CLK to the far wordline, ps | fit | 1558 | 2566 | 1206 | 1908 | 1923 |
| t_rep, far wordline to V_trip, ps | model | 148 | 199 | 124 | 205 | 164 |
| t_rep, far wordline to RBL at 50%, ps | transistors | 175 | 215 | 161 | 246 | 199 |
| t_det, V_trip to SAE, ps | fit | 271 | 381 | 235 | 327 | 302 |
| t_det, RBL at 50% to SAE, ps | transistors | 299 | 522 | 212 | 366 | 371 |
| dV_BL at SAE, mV | transistors | 295 | 408 | 243 | 248 | 304 |
| dV_BL at SAE, mV | model | 321 | 373 | 298 | 267 | 303 |
| dV_DL at SAE, mV | transistors | 186 | 270 | 142 | 160 | 212 |
| dV_DL at SAE, mV | model | 233 | 314 | 221 | 202 | 245 |
| offset sigma, 40 seeds, mV | transistors | 5.41 | 5.29 | 6.06 | 5.46 | 5.09 |
| offset mean, mV | transistors | +2.85 | +2.32 | +3.37 | +2.61 | +2.51 |
| margin, mV (at least 30) | transistors | 143 | 228 | 94 | 117 | 172 |
| margin, mV | model | 190 | 272 | 173 | 160 | 205 |

The margin row (`margin`) takes dV_DL from the transistor read, not from the model: the
model's dV_DL is high by 33 to 79 mV, most at ff, where its k_dl (0.74, from the sense run)
is above the read's 0.58, and its dV_BL counts from the far wordline's 50% point where the
bitline starts later. The model's margin, which sends a read to X, is therefore optimistic
by that much. Its access is within 5% of the transistors' at every corner.

The offset sigma here (5.1-5.8 mV, seeds 1 to 40 in this bench's own one-slice deck) is
above the offset bench's 4.34 mV at tt over its own 40 seeds; the two draw different
samples (the decks differ in their devices), and a 40-sample sigma has a 95% range of
about +-22%.

One corner takes about 5 to 6 CPU-minutes (the whole run above: 5.1 to 6.3 a corner by the
bench's own count, eight simulations at once).

## Planted fault: replica_short_devices

`tests/faults/replica_short_devices.patch`: the replica cell drawn with both devices at
the kit's default length, 0.42/0.15 (design: 0.42/1.0 access, 0.42/0.6 pull-down). Run by
`signoff sim` on a patched copy (model bench at tt, ff and sf; read bench at ff), against
the design's figures of build/model_params (both with the earlier Yosys netlist of umars_io):

| figure | tt: design, fault | ff: design, fault | sf: design, fault |
|---|---|---|---|
| I_rep, uA (fit) | 32.1, 94.3 | 35.2, 126.5 | 20.6, 79.7 |
| t_rep, ps (model) | 147, 50 | 124, 35 | 204, 53 |
| dV_BL, mV (model) | 302, 202 | 281, 182 | 256, 157 |
| t_rep, far wordline to RBL at 50%, ps (transistors) | 170, -33 | 162, -45 | 238, -55 |
| dV_BL, mV (transistors) | 282, 108 | 236, 78 | 233, 79 |
| margin, mV (transistors; row margin, at least 30) | 126, -2: missed | 90, -24: missed | 105, -14: missed |
| access error, % | 3.9, 2.0 | 0.07, 6.2 | 4.2, 1.7 |

The read bench itself at ff with the fault: dV_BL 66.9 mV, so its row dvbl (at least 80)
misses too (222 mV in the whole sign-off run of that time), with t_rep -57 ps and no bit
read wrong. RBL trips before the selected wordline's far end is up, so the bitlines are
sensed with 30 to 40% of their signal. The [[fault]] entry now names the snm bench's row
replica_tracking (the replica cell's current over a read cell's), a shorter bench than the
model's: in the whole run above the fault gave 2.31 to 3.92 against 0.95-1.05.
