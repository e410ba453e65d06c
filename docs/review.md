# Design review: what answers each finding

The plan of UMARS was reviewed by reading, before any circuit existed (findings R1-R16),
read again later (cases 1-6 of the second review), and the first circuit was reviewed once
built (findings S1-S9). Each finding is listed here with the test or run that answers it in
this project and its result. The tables of R1-R16 and of cases 1-6 give the first
circuit's figures (schematic, before the slice was drawn); where the design has moved
since, the S rows below give the present figures, from the whole sign-off run of the
present tree (the slice extracted inside the schematic array, every other block
schematic with the kit's standard cells from their extracted layouts: `.ci/run` of commit
3088de9; figures of earlier runs say so). Each figure names its run: `signoff run` is the whole sign-off run (`make test`), whose per-run
logs are under build/signoff/umars/spec/BENCH/CORNER; `signoff sim` is one bench at one
corner. A finding that nothing answers yet says so, and stands in signoff/pending.

## First review (R1-R16)

| finding | what answers it | result at tt |
|---|---|---|
| R1 loop delay, not the replica, set the bitline swing; read energy | The detector ends the wordline directly: RBL drives the NAND2 that ends WLEN, two gates before the predecoders (umars_ctrl, row 4). The read bench prints the swing when the wordline turns off (swing_mv); the pattern bench prints read energy by supply group. | Not met: swing 1234 mV (target 300), read energy 4.93 pJ (limit 1.5): signoff/pending. Wordline on 0.79 ns, of which about 0.5 ns is the loop from the replica's trip to the wordline's fall (read bench; docs/failures.md 15, 17) |
| R2 replica must set dV_BL and track skewed corners | Replica cells keep the access-and-pull-down stack (umars_repcell), four of them (docs/failures.md 44). The read bench prints dV_BL, t_rep and t_det at every corner (row dvbl, stretch rows t_rep and t_det); the model bench (benches/model_fit.py) fits I_read, I_rep, C_BL, C_RBL and V_trip from block runs at each corner and prints t_rep = C_RBL (VDD - V_trip) / (N_rep I_rep) and dV_BL beside the transistors'. The planted replica slip (both replica devices at the kit's default length) moves the fitted t_rep from 147 to 50 ps at tt and is caught by the margin row. | dV_BL 285 mV at tt, 232-390 over the corners (read bench, whole run); the model's t_rep 148 ps and t_det 271 ps at tt: the detector still sets more than half of dV_BL (signoff/pending: read-loop) |
| R3 flip-flop energy | The data flops' clock is gated off on reads and idle cycles (sky130_fd_sc_hd__dlclkp_1 in rtl/umars_io.sv); umars_io goes through the stock flow, whose clock tree is built of clkbuf_2 (docs/failures.md 51); the pattern bench prints the logic group's read energy (e_io_pj). | 0.71 pJ a read for umars_io with the flow's netlist, its kit cells extracted (pattern bench, whole run; 0.40 on the kit cells' plain netlists, 0.26 so with the Yosys netlist), against 0.41 pJ budgeted |
| R4 nothing held a finished read | DONE in umars_ctrl, set at the end of an access and cleared by CLK low once RBL is high, blocks a second start. The pattern bench counts wordline pulses in each cycle (row wl_pulses, at most one). | one wordline pulse in every cycle of the pattern (wl_pulses_max = wl_pulses_min = 1, pattern bench, signoff run); the same at every corner in those runs |
| R5 column select outside the WLEN and WDEN timing | WLEN and WDEN wait for ARDY, a copy of the address flop with a copy of the select line's load, then three gates. The pattern writes all 16 words, the select changing between writes, before it reads any back; the logic bench checks SEL and SEL_B against the address at every cycle. | pattern: 0 bits wrong, 16 rows and 4 selects, at every corner (whole run). With the flow's netlist SEL leaves umars_io behind the stock clock tree, which ARDY does not copy: at tt SEL crosses 50% at most 889 ps after CLK and WLEN at 1082 ps at the earliest, 193 ps apart over the read bench's accesses (read.dat of the whole run, tt; 658 and 779 ps on the kit cells' plain netlists; with the first tree of clkbuf_8 the gap was a few ps) |
| R6 the matched WLEN delay raced the address path | WLEN gates the predecoders, so idle predecoded lines are low; the read bench prints the largest unselected wordline over every cycle (row wl_unselected, below 10% of VDD), with timed reads preceded by the complementary address. The race bench (benches/race.sp) flips every address bit at each access, writes then reads, with mismatch: 3 fixed seeds at each of ff, sf and fs (rows wl_unselected_mismatch and race_errors); 3 seeds a corner is what the CI budget allows, about 1.5 CPU-minutes a seed. | largest unselected wordline 4.1 mV at tt, 2.1-7.6 mV over the corners (read bench, whole run); with mismatch, scratch runs of the race bench (`signoff sim ... race --samples 2`): 8.2 mV at ff, 5.1 mV at sf, 0 bits wrong; the whole run's figures are in README |
| R7 precharge restarting under the wordline | Precharge restarts only after RWL's far end is low, the wordline's tail has passed and all four SA_done are high (umars_ctrl, rows 5-8); the read bench measures the overlap of precharge with any wordline above VDD/2 (row pch_overlap). | no overlap, 0 ps at tt (read bench, signoff run; row pch_overlap); 0 ps at every corner in the same runs |
| R8 CLK falling could abort a read | On a read the access latch is reset only by the detector, or by a CLK low longer than any read's remainder; the read bench runs at 40% duty, the pattern at 60%. | read bench (40% duty) and pattern (60%) read back with 0 bits wrong at every corner (signoff run) |
| R9 pattern wall time | Measured in the sign-off run: the pattern bench's wall time at tt, from its run folder (deck written to log closed). | 30.8 min at tt, eight runs at once on eight cores (signoff run), against the 20 min target: not met (signoff/pending: pattern-walltime) |
| R10 the read bench could not time a falling Q | benches/read_post.py times only reads that turn Q over, on both edges, and fails the run on a missing crossing; tests/test_meas.py checks both edges at known times, a swapped edge and a missing crossing. | access 2.16 ns rising, 2.11 ns falling at tt, every timed read turning Q over (read bench, signoff run); 84 unit tests pass (make unit) |
| R11 replica cell skipped the pull-down | umars_repcell is the bitcell's access and pull-down in series, the pull-down's gate at VDD: I_rep equals I_read (32.96 uA each at tt, scratch DC run of the two cells). | answered |
| R12 RWL on through writes drained RBL | RWLEN = ACT and RBL high, on writes as on reads; the reads that follow writes at 60% duty in the read bench come out right. | 0 bits wrong in the read bench at every corner, reads after full-swing writes at 60% duty included (signoff run) |
| R13 half-selected cells under read stress | benches/snm_seeds.py, a command bench, runs benches/snm.sp at sf on the sign-off's header and netlist for the seeds 1-40 (the same seeds as the sign-off's samples), mismatch on, and prints mean less four sigma of read SNM; row snm_halfselect_4sigma holds it above zero. The sign-off's own statistic stops at three sigma (row snm_halfselect), so the own bench stands in (signoff/pending: r13-four-sigma, a 'tool:' row). | 269.7 mV at sf (mean 293.5, sigma 5.93, least 276.8 over 40 seeds; snm_seeds bench, whole run, schematic) |
| R14 margin with the 95% bound and the mean | The model bench runs the sense amplifier's offset over 40 fixed seeds (seeds 1-40, one slice a seed) and a short transistor read at the same corner, and prints margin = dV_DL at SAE - 6 x 1.23 x sigma - abs(mean); row margin, 30 mV or more at every corner. | 94 mV at ff, the least; 117-228 mV elsewhere (model bench, whole run, extracted slice) |
| R15 ABBA over BAAB needs four fingers a side | The sense amplifier's input pair is four separate 2.0/0.5 instances a side (umars_senseamp); the common-centroid layout is not drawn yet. | schematic ready |
| R16 Q undefined until the first read | On transistors Q is undefined until the first read; the power-up and pattern benches read only what they wrote. The reset test (benches/logic_reset_tb.sv, row logic_reset) fails on any unknown output after the documented start sequence: an idle or any cycle with CS, WE and A known, then a write (DQ known), and a read only of a word written since power-up (Q known). The model drives Q as X until its first read. | 0 unknown outputs after the sequence (logic bench, whole run) |

## Second review of the plan (cases 1-6)

| case | what answers it | result at tt |
|---|---|---|
| 1 Power-up can lock the control with precharge off | CLKLD in umars_ctrl: CLK low for four delay cells (about 1.5 ns at tt) resets the access latch and ends an access whose data lines never resolve. The power-up bench starts two macros from forced states (an access under way with RBL and every data line at 0 V; DONE set with RBL at 0 V) and then writes and reads (rows powerup, powerup_precharge). | Fixed. Both forced macros turn precharge on by 1.27 ns and then read back with 0 bits wrong (powerup bench at tt, signoff run) |
| 2 A read after a write of the other data in the same column, at 60% duty | The read bench writes one row, then reads at once another row of the same columns holding the opposite data, in both polarities, at 60% duty; both reads are timed and count in access and dvbl. | Added to the read bench. 0 bits wrong; those reads count in access and dvbl: dV_BL at least 501 mV over all timed reads at tt (read bench, signoff run) |
| 3 A CS=0 cycle could start an access | The start is taken only when ARDY says that CS_Q and WE_Q have settled. The read bench has idle cycles (CS low, WE high, new address and data) after a read and after a write (rows idle_wordline, idle_q). | Fixed by the start's timing, checked: 0 wordline pulses and 0 changes of Q in the idle cycles at tt (read bench, signoff run); the same at every corner in those runs |
| 4 Unselected-wordline and access checks at a constant address | Each timed read of the read bench follows an access at the complementary address holding the opposite data; wl_unsel_mv is taken over every cycle. | Fixed in the read bench: largest unselected wordline 5.6 mV at tt over every cycle (read bench, signoff run) |
| 5 The pattern passes with half of the rows missing | The pattern's selects are chosen so that half of its reads turn Q over. The walk bench writes distinct words at addresses 0, 1, 2, 4, 8, 16 and 32 and reads them back (row walk, at tt). | Fixed: the walk bench reads back all seven words, 0 bits wrong at tt (signoff run); the pattern's Q turns over on half of its reads |
| 6 The amplifier sees less than the bitline differential | The read bench prints the data-line differential at SAE (dvdl_mv) beside dvbl_mv; the model bench's margin row takes dV_DL from its own transistor read. | dV_DL 177 mV against dV_BL 285 mV at tt, least 135 mV at ff (read bench, whole run); margin least 94 mV at ff, over 30 |

## Review of the first circuit (S1-S9)

Figures from the whole sign-off run (`signoff run signoff/umars.toml`, of `.ci/run` in a clean clone), every corner
unless one is named; the rows on the slice are extracted, the rest schematic.

| finding | what answers it | result |
|---|---|---|
| S1 the energy budget cannot be met line by line | The supply of umars_top is five pins, one a group of the energy table (VDD_IO, VDD_CTL, VDD_DEC, VDD_ARR, VDD_SL); the pattern bench prints read energy by group (rows energy_io, energy_ctl, energy_dec, energy_arr, energy_sl). Every block was sized for energy in turn: the sense amplifier's outputs and precharge, the replica (dummy row and its decoder copy removed, half height, four replica cells), the control (no delay cells moving on both CLK edges). docs/energy.md sets the measured groups beside the table's budgets and floors. | Not met: 5.23 pJ at tt (io 0.71, control 1.77, row decoder 0.62, array and replica 0.08, slices 2.06; 4.60 on the kit cells' plain netlists, third attempt 4.46) against 1.5; three recorded attempts (docs/failures.md 17, 22, 45); open in signoff/pending with docs/energy.md as the analysis |
| S2 the detector, not the replica, set dV_BL | C_RBL and C_BL measured by charge before the replica was resized, and now fitted at every corner by the model bench (20.8 fF and 42.8 fF with its data line at tt); the read bench prints t_rep and t_det (stretch rows). | dV_BL 285 mV at tt (232-390 over the corners), inside 80 everywhere and above the 150-250 window at tt; t_det 312 ps at tt against 100, t_rep 168 ps: the detector still sets more than half of dV_BL (signoff/pending: read-loop) |
| S3 the wordline stayed on 790 ps | A kill line: a second detector on RBL pulls the high predecoder's lines low, so a read's wordline ends two stages after the trip; the read bench prints on-time and swing (stretch rows wl_on, swing_target). | On-time 609 ps and swing 0.86 V at tt, against 250 ps and 0.39 V: better than 790 ps and 1.23 V, not met (signoff/pending: read-loop; docs/failures.md 43) |
| S4 the margin is on the data lines | The model bench prints the margin from dV_DL at SAE of its own transistor read and the offset's sigma and mean over 40 seeds at the same corner, extracted slice; row margin at every corner. | least 94 mV at ff (dV_DL 142, sigma 6.06, mean +3.37: model bench, whole run) |
| S5 a smaller sense amplifier trades offset for energy | Sigma first: the input pair kept at 4 x 2.0/0.5 a side; the outputs, the data-line precharge and the Q driver shrunk around it; a halved pair tried (8.65 mV over 18 seeds, dropped). The drawn slice made symmetric after its extraction read a 31.8 mV offset. | Sigma 4.34 mV, mean +2.23 mV over 40 seeds at tt, extracted (row offset, 8 mV); the amplifiers' energy is still above its line (docs/energy.md) |
| S6 CI does not fit a 2-core machine | `.tran 20p {tstop} 0 200p` on the whole-macro decks, fewer devices, searches no finer than their figures need (docs/failures.md 52); the README lists each bench's CPU-minutes; the Makefile runs at most five simulations at once. | About 179 CPU-minutes for the sign-off run with the model, its fault, the logic and the flow (`.ci/run` in a clean clone: 181 in all with the build and unit tests), under 180 with little to spare; on two cores about 95 minutes by that count, not run on a 2-core machine |
| S7 CLK to WLEN took 0.96 ns | The read bench prints CLK to WLEN (stretch row clk_wlen). The matched delay waits for SEL from umars_io, which now leaves the stock flow's clock tree. | 1.14 ns at tt, 1.97 at ss, against 0.60 and 1.20: not met (signoff/pending: clk-to-wlen; 0.84 and 1.43 on the kit cells' plain netlists) |
| S8 the project copied locked rows to hold them on the schematic | umars_slice is a listed cell, now with its layout: the locked rows pattern, access, dvbl and offset are judged on it; the *_schematic copies and their pending rows are gone. | The four rows met with the extracted slice at every corner (offset at tt over 40 seeds) |
| S9 an access could be dropped at ss | The end of a write, precharge and DONE's clearing fit the low phase: RBL's own pull-up, a stronger detector pull-down, DONE cleared from the trip after ARDY falls. Row pch_after_write: precharge back 1 ns or more before the next edge after a 60%-duty write, every corner; the crossings run the slow corner on the kit's own ngspice library. | 1.05 ns at ss (1.36-2.35 elsewhere; whole run), 0 errors in every read, walk, pattern and power-up run; on the kit library's ss section, with the kit's cells extracted, 0.03 ns and access 4.67 ns, both missing, with 0 errors (1.22 ns and 3.56 ns on the plain netlists; docs/crossings.md; signoff/pending: crossing-kitlib-ss) |

Lesser: the lowest RBL is -240 mV at tt and -289 mV at ss (target -200 mV; stretch row
rbl_min; signoff/pending: read-loop). Files touched since open with their title or
subcircuit; the older files' opening summaries are not all rewritten yet.


## Review of the built specification (S10-S14)

Figures from one bench at one corner (`signoff sim`, named) or from the whole sign-off run
of `.ci/run` in a clean clone (`signoff run`), as each cell says; the slice extracted, every
other block schematic.

| finding | what answers it | result |
|---|---|---|
| S10 the sense amplifier's kickback makes most of the selected pair's swing | Not built yet: it goes with the fourth, structural attempt at read energy (the selected column's mux opened as SAE rises, or an amplifier with isolated inputs), and with it the read bench's swing of the selected and an unselected pair apart. | open: signoff/pending, energy-fourth-attempt |
| S11 CI runs 43 minutes against 30 | Every bench runs one macro a run (the power-up bench's two forced states are two runs of one macro, rows at state 0 and 1), so that a run holds about 2.1 GB; the Makefile runs as many at once as cores and memory allow (eight on this machine); the README lists each bench's CPU-minutes and `.ci/run`'s wall time in a clean clone. | Not met: `.ci/run` in a clean clone of 096fe9d took 47.0 minutes and 277 CPU-minutes with eight simulations at once (rows 31.0 minutes, planted faults 13.2), the stress bench adding about 45 CPU-minutes; signoff/pending: ci-time |
| S12 600 lines of own code do what the flow writes | Not built yet: the flow's own netlister (`write_cdl` with the kit's CDL masters) in place of tools/v2spice.py. | open: signoff/pending, flow-netlister |
| S13 the bitlines and data lines rise above the supply after each read | Not built yet: the same charge as S10, with the fourth energy attempt; the read bench's highest bitline comes with it. | open: signoff/pending, energy-fourth-attempt |
| S14 the datasheet calls extracted figures schematic | tools/datasheet.py reads each bench's run netlist (spec/BENCH/CORNER/cells.spice) and names, in a column of the results table, the blocks that the bench simulated from their extracted layout; a run folder without its netlist is an error (tests/test_datasheet.py). signoff's own label stays beside it, and a 'tool:' row records it. | fixed: the results table names umars_slice from layout for pattern, read, offset, walk, power-up and the other whole-macro benches; signoff/pending: values-label |

## Review of the test mode, the drawn array and the energy plan (T1-T8)

| finding | what answers it | result |
|---|---|---|
| T1 a PMOS short opens before the stress settles | The datasheet's test-mode section works out the pair's levels from the cells' currents at ss and fs before sizing: shorted, the pair takes the mean of its lines whatever the ratio, and a PMOS short opens about 0.14 ns after closing at ss with n = 8; so there is no short at all, and the stress is the unshorted one. The stress bench prints the lowest level of both lines of a weak cell's column during the stress at every corner (stress_pair_low, stress_pair_high). | whole sign-off run: the majority's line of a weak cell's column falls to -300 to -21 mV and the minority's stays at 1317 to 1620 mV over the corners (stress bench); a PMOS short would have opened |
| T2 a short that holds erases the ratio | No short; the wordlines' end is timed internally: STS (umars_io's data-clock pulse in a stress cycle) opens the window through the access latch's guard input, and STT, three kit delay cells later, closes it; CLK fall is only the outer limit. The sweep of the first test mode (make sweep at the time) tabulated the detection threshold against k and n at every corner. | window measured, longest wordline far-end on-time 305 ps (ff) to 742 ps (ss) in the whole run; the sweep moves with k at ss and fs and is flat at tt and sf (no threshold above the cells a read alone flips), recorded with its cause in docs/failures.md 61; the first test mode, its bench and that record were removed for the weak write (U1) |
| T3 one stress reaches an eighth to a quarter of the places | The stress bench runs each corner's setting with the background and with its complement (two runs, by initial conditions), over the row groups that hold its two weak cells, which store opposite values; both must flip and read back flipped, and no good cell may flip. | whole sign-off run: no good cell flips at any corner, nor with 3 seeds at sf and fs; neither weak cell is detected at any corner (signoff/pending: umars:spec:stress_weak_detected; docs/failures.md 61) |
| T4 CI cannot reach 30 minutes as planned | As S11. | Not met: `.ci/run` in a clean clone of 096fe9d took 47.0 minutes and 277 CPU-minutes with eight simulations at once (rows 31.0 minutes, planted faults 13.2), the stress bench adding about 45 CPU-minutes; signoff/pending: ci-time |
| T5 a kill device in every row driver costs more than it saves | Not built yet: with the fourth energy attempt, every kill change priced with K's own load. | open: signoff/pending, energy-fourth-attempt |
| T6 the address rails would slow every read | The mask acts in the predecoders' own stage (umars_predec), on the mask lines M = DQ & TM, which never move in normal use; umars_io's address path is as before; TM enters the select decode only on the high bit's literals, so every select is still a 2-input gate. Measured before and after on the same benches: read access at tt and ss (read bench, both states of the control's toggle flop), read energy at tt (pattern bench). | read energy at tt 4.6028 -> 4.6096 pJ (+6.8 fJ; pattern bench, signoff sim on 60ca989 against the whole run); access at tt 2.0922 -> 2.0751 ns and at ss 3.3604 -> 3.3381 ns, 17 and 22 ps sooner, not within 10 ps (signoff/pending: test-mode-read-path); the stock flow's worst setup slack 0.11 ns at slow (0.05 before) |
| T7 the weak cell must sit in the same array view | benches/stress.py copies the array netlist the run uses and puts R_weak between two cells' storage nodes in the copy; nothing in the product switches it. | answered on the schematic array; the drawn array comes next |
| T8 a select still on in a stress | Every select is off while TM is high (umars_io's decode; the logic bench checks SEL and SEL_B in every stress cycle, and a slip that leaves one on is caught in its tests); the stress bench's columns all carry the same load. | logic bench: 0 failures over 631 stress cycles (benches/logic.sh at tt, model) |

## Review of the first test mode and of CI's cost (U1-U9)

| finding | what answers it | result |
|---|---|---|
| U1 the timed ratio stress cannot be programmed | The first test mode is gone from every block (control, predecoders, row decoder, umars_io back to commit 60ca989), with its stress bench, sweep, tests and fault (docs/failures.md 63); the weak write replaces it: umars_wdrv's ladder of eight long-channel steps behind one series NMOS a line and a PMOS holder, TM and TS taken with D by the write-gated flops. benches/stress.py weak-writes two weak cells' words at the corner's step on the whole macro (rows stress_weak_detected, stress_no_false_flip at every corner); `make sweep` (tools/weak_sweep.py, docs/weak_sweep.md) tabulates every step at every corner on one column. | sweep (one column, slice extracted, settled): the detection threshold rises with the step at every corner: tt 114, 132, 162, 219, 369, 1620 kohm over steps 0-5; ss 350, 491, 920 over 0-2; ff 82, 105, 146, 250 over 4-7; sf 139 to 978 over 0-5; fs 168 to 978 over 0-4; the whole-macro rows: whole sign-off runs of .ci/run (commits c031e7b and 3088de9): both weak cells detected at every corner (steps tt 3, ss 1, ff 7, sf 3, fs 1), no good cell flipped anywhere in the array, nominal and with 3 seeds at sf and fs, and read back flipped with no other bit wrong |
| U2 CI would not land on two cores | Device bypass on the pattern (every corner), walk, power-up and race benches and in the model's short read; the model's offset search alters its sources in place of a reset; the offset bench's trials at a 20 ps largest step, its timing run at 10 ps; the new stress bench is one whole-macro run a corner and sample, with the late-WDEN case inside the same run; the weak write's fault on the one-column bench; device bypass in the read and stress benches as well, and the replica's fault moved from the model bench's margin row to the snm bench's replica_tracking row (docs/failures.md 67, with the options tried and rejected). Each change with its measured effect beside it in the deck. | not met: `.ci/run` in a clean clone of commit c031e7b took 202.7 CPU-minutes and 32.1 minutes on eight cores, and 234.4 and 36.1 in a later clean clone of ec980fa with the same figures (230 in the review's run of the landed tree), over the 160; with the kit's cells extracted (V1), 368.4 and 55.4 (commit 3088de9), 502.2 and 72.6 (7e5dd9a, the same figures), on slower days; README: by bench; signoff/pending: ci-time) |
| U3 the row mask slowed every read | No device of the weak write is on the read path: the row mask, STS and the test devices in the predecoders are gone; the ladder hangs behind one series NMOS a data line, and a PMOS holder's drain. The read bench now times every kind of timed read in both states of the control's toggle flop (read_post fails a run that does not). | read bench, signoff sim at tt and ss, with the present schedule on both trees (every kind of timed read in both states of the control's toggle flop), schematic with the slice extracted: access at tt 2.0915 ns against 2.0922 on commit 60ca989's netlists (the figure before the first test mode), at ss 3.3650 against 3.3680, 0.7 and 3.0 ps earlier; with device bypass in the read bench (U2) 2.09153 at tt (the deck alone) and 3.3647 at ss. 60ca989 with its own schedule gave 2.0922 and 3.3604: that schedule timed some kinds of read in one state of the toggle flop only, 7.6 ps faster at ss. Read energy at tt 4.5968 pJ against 4.6028 (pattern bench, signoff sim), within 10 fJ; the ladder's cost on the slice's block bench (slice_read.sp, extracted, tt) 0.07 fJ a read more than the first driver (894.97 to 895.04 fJ) |
| U4 the held-out random bench passes with TM low | Nothing to fix: TM now acts only on writes, through the write drivers. | recorded |
| U5 the weak write is partly a race | The undriven data line is held by a PMOS in umars_wdrv. benches/stress.py feeds the write drivers of slices 2 and 3 their WDEN about 300 ps late (a resistor and load in the bench's copy of umars_top; the product untouched), so each run weak-writes good cells on time and late (row stress_no_false_flip_late). The line does not settle within a 100 MHz write (docs/failures.md 64): a weak write is specified with CLK high 20 ns, and the bench runs it so. | whole sign-off run of .ci/run (commit 3088de9): no good cell flipped with WDEN on time or 261-295 ps later at any corner (WDEN rises 388-700 ps before the wordline on time, 127-405 ps late); the held bitline's lowest is 1163 mV at tt, 606 at ss, 1504 at ff, 1135 at sf, 1025 at fs, not VDD (signoff/pending: weak-write-held-line; a 2.0/0.15 holder gave 1.38 V at ss in a scratch run, docs/failures.md 66) |
| U6 four steps of 1.5 cannot reach every window | Eight steps from L 11.9 to 1.45 um, about 1.35 apart, spaced for the settled bands measured with the slice extracted (docs/failures.md 65); the sweep marks every step at every corner detect, hold or write-good. | detecting steps: tt 3-5, ss 0-2, ff 7, sf 2-5, fs 0-4 (docs/weak_sweep.md) |
| U7 a step named per corner cannot be set on a tester | docs/weak_sweep.md's and the datasheet's table by test condition: a step valid on every process at a condition (detects, writes none of 40 seeds, margin above zero by mean less four sigma), else the per-die search. | a valid step at every condition: 1.8 V 27 C steps 3-4; 1.62 V -40 C (ss and fs) steps 0-1; 1.98 V 125 C step 7; 1.62 V 125 C steps 2-4; the benches use 3, 1, 7 and 3; the per-die search also reaches a detecting step at every corner |
| U8 good cells with mismatch barely sampled | benches/weak_column.py: the cell on its column with 40 fixed seeds at the corner's step, settled; rows weak_seeds_written (none) and weak_seeds_4sigma (settled level less the seed's write trip, mean less four sigma, taken by the bench). | same run, one column with the slice extracted: 0 of 40 seeds written at every corner; level less trip, mean less four sigma 80.8 mV at tt, 32.8 at ss, 48.2 at ff, 91.7 at sf, 90.6 at fs (sigma 10.6-14.4 mV) |
| U9 the ladder's drains would cost a read | One series NMOS and one PMOS holder's drain on each data line, minimum size; the eight steps behind the series device. | slice block bench at tt, extracted: 0.07 fJ a read more than with the first driver; pattern bench at tt: 4.5968 pJ against 4.6028 before the first test mode (signoff sim) |


## Found after the review (V1)

| finding | what answers it | result |
|---|---|---|
| V1 the kit's cells had no junctions or wiring | Each extracted from its layout (signoff/kit_cells.toml); row model_committed runs the shipped tt file | model_committed 1.3% at tt, 16.3% before refitting; access 2.43 ns at tt (whole run; docs/failures.md 68) |
