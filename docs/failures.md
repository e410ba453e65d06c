# Design failures

Each failure met while building UMARS, with its cause and its fix. Figures name the run
that showed them; until 67 the kit's standard cells in them are the kit's plain netlists
(68).

## Logic (umars_io)
1. **The synthesised decode used low-power isolation cells.** abc mapped the column
   decode onto `lpflow_isobufsrc_1` and `lpflow_inputiso1p_1`, which the stock flow's
   sky130hd platform does not allow. Fix: `-dont_use` on `lpflow_*` and `probe*` in both
   `dfflibmap` and `abc` (synth/umars_io.tcl).
2. **The netlist's port order was not the RTL's.** read_slang writes ports in its own
   order, and `splitnets -ports` scrambled them further, so the SPICE subcircuit would
   have wired A to CLK. Fix: no `splitnets`; tools/v2spice.py takes the port order from
   the Makefile (`--ports`) and checks it against the module's ports.
3. **SEL is the slowest logic output**: 0.50 ns at tt and 0.91 ns at ss from CLK, at
   10 fF (hand run of the synthesised netlist). Resizing in synthesis changed nothing, and
   swapping the select flops to dfxtp_4 gave 0.46 ns. Kept; the control's matched delay
   (ARDY, in umars_ctrl) carries a copy of the select's load so that it waits for SEL.

## Netlisting
4. **xschem wrote the leaf as a commented top level.** `--tcl 'set top_is_subckt 1'`
   runs after the netlist mode is fixed. Fix: `--preinit 'set top_is_subckt 1'` (Makefile).

## Bitcell and row decoder
5. **A third stable point in the cold read butterfly** (snm bench at ss and fs, with a 0.42/0.15
   pull-down): the pull-down and the access device were both near threshold at the trip,
   so the loop gain there fell below one. Fix: the pull-up 0.42/0.25 and pull-down
   0.42/0.6; the snm bench takes the outer two lobes.
6. **4.4 fF a cell on the wordline** with a 0.42/1.5 access device (scratch runs of the cell). Fix: 0.42/1.0 with
   a 0.42/0.6 pull-down, which keeps I_read near 33 uA at tt (2.7 fF a cell).
7. **A slow predecoder edge at ff, 125 C**: a 3.5 um EN pull-up fighting the NAND3 stack
   took 110 ps, and the wordline fall 261 ps (scratch run of the row decoder with the
   array). Fix then: a 5 um pull-up (169 ps). The decoder was later sized for energy
   (failure 17: a 2 um EN pull-up); its ff fall is now 205 ps from WLEN to the far end of
   WL15 (read bench at ff, signoff run).
8. **The first snm bench relied on measures that fail in normal runs**, which voids a
   sign-off run. Fix: crossings and lobes by vector maths in `.control`, no `meas`.
9. **The hold butterfly's stable points sat at the ends of the sweep.** Fix: sweep to
   plus and minus 1.2 VDD.

## Slice (precharge, mux, sense amplifier, write driver)
10. **A systematic offset of 22 mV** with nominal devices: the output latch (a NAND pair)
    sat directly on the amplifier's outputs, so each side's load depended on the stored Q.
    Fix: identical buffers on both outputs, the Q drivers fed from them, a weak keeper on
    Q. The residual is below 0.1 mV (offset bench, tt, nominal).
11. **Offset sigma too high**: 13.4 mV over 8 seeds (inputs 1.5/0.4, cross-coupled NMOS
    2.0/0.15), then 7.07 mV over 40 (1.5/0.5 and 3.0/0.35). With DL near VDD the input pair
    is already in triode when the cross-coupled NMOS turn on, so their threshold mismatch
    reaches the input at 0.5 to 0.7 times. Fix: inputs 4 x 2.0/0.5 and cross-coupled NMOS
    6.0/0.2: 5.35 mV over 40 seeds at tt (offset bench, `signoff sim ... --samples 40`).
12. **SA_done rose before the latch had decided**: a NAND of the two outputs, and later a
    gate on the buffered outputs, switched at the latch's undecided level (both outputs at
    0.6-0.8 V). Under R7 that would restart precharge under an undecided latch. Fix: a
    detector that conducts only when the outputs differ by about 0.6 V at any common level.
    It costs speed: SAE to SA_done 265 ps at tt against a 150 ps target (offset bench,
    nominal devices, signoff run).
13. **The offset search hung on a trial at exactly 0 V**: with nominal devices the latch is
    balanced and never resolves in a noiseless simulator. Fix: an off-centre search range
    (-100 to +103.1 mV, then halvings); a trial still unresolved is decided by the sign of
    the outputs and counted; both ends of the range must resolve, or the run fails.
14. **ngspice bookkeeping in the offset search**: vectors made after a `tran` are lost at
    the next one, `meas val=` rejects `const.x`, and an `if` on a vector missing after a
    failed measure is silently false. Fix: loop state kept in the const plot, and every
    check sets a flag only when its figures are present and right.

## Control and the whole macro
15. **The wordline stayed on about 1.0 ns** (first integration, read bench at tt: swing
    1.44 V, dV_BL 630 mV, access 2.34 ns). The replica was slow with N_rep = 4, and the
    wordline was ended through the detector inverter and three more gates. Fix, first
    step: N_rep = 8, RBL itself drives the NAND2 that ends WLEN, and a shorter start path
    (a NAND4 into a NAND latch). Read bench at tt after it: wordline on 0.79 ns, swing
    1.23 V, dV_BL 501 mV, access 2.16 ns. R1's 0.3 V target is still far: the loop from
    the replica's trip to the wordline's fall is about 0.5 ns of gates (two in the
    control, four in the decoder).
16. **The replica's dummy row drew a read current from every cell**: its bitlines were
    tied to VDD, so each of the 16 dummy cells sank I_read while RWL was high, 0.69 pJ a
    read in VDD_ARR (pattern bench at tt). Fix: each dummy cell's bitlines are stubs of its
    own, which no precharge drives: 0.12 pJ a read (walk bench at tt, split supplies).
17. **Read energy 5.7 pJ against the 1.5 pJ limit** (pattern bench at tt, first
    integration). Split by block (walk bench at tt, the control and the replica on their
    own supplies): control 1.78 pJ, row decoder 1.38 pJ, slices 2.08 pJ. Second attempt:
    the predecoder and wordline driver sized for energy (their drivers had been sized for
    speed, 8 and 10 um), the replica's dummy row fixed (failure 16): 5.0 pJ (walk bench at
    tt: control 1.64, row decoder 0.91, slices 2.05, replica 0.12, logic 0.28), and 4.93 pJ
    in the sign-off run's pattern bench at tt. Unmet and listed in signoff/pending; the next steps are the control's loads (PCH_B, SAE, EQ_B,
    WLEN and its kit cells), the sense amplifier's size and the bitline swing.
18. **A longer transient step made the whole-macro runs slower**: `.tran 100p` and
    `.tran 250p`, which lift ngspice's largest internal step, ran a 45 ns window of the walk bench (scratch runs at tt) for over
    7.5 minutes against 2.4 minutes with `.tran 20p`. Kept 20 ps; the KLU solver
    (`klu` in the configuration's options) took the window from 3.2 to 2.4 minutes.
    Later, the print step kept at 20 ps and only the largest step raised to 200 ps
    (`.tran 20p {tstop} 0 200p`) took the whole walk bench at tt from 6.6 to 3.9 minutes of
    wall time on a loaded machine (four runs at once: 200 ps, 500 ps, and 200 ps with
    looser vntol and abstol all took 3.9 minutes), with every figure within 0.5% and the
    same errors, rows and pulses (`signoff sim` of four copies of the walk deck at tt, first
    circuit). The whole-macro decks now use it.

## Slice sized for energy
19. **The input pair's kickback sets the sense amplifier's energy.** On a block bench of
    one slice at tt (43 fF lumped bitlines, control lines through 1 kohm, supplies split by
    part; a scratch bench), both data lines fell from 1.83 to about 1.32 V when SAE fired,
    and the selected bitlines by 0.37 and 0.56 V through the mux: each side's 34 fF of
    input gate takes its charge from DL/DLB and the bitlines, and every read returns it
    through the XL/XR reset (138 fJ a slice) and the precharge. Halving the input pair
    (4 x 1.0/0.5, cross-coupled NMOS 3.0) saves about 106 fJ a slice, but sigma rose to
    8.65 mV over 18 seeds (offset bench at tt). Not fixed: the input area is what sigma
    needs. The next step is structural: turn the selected column's mux off as SAE rises,
    so that only the data line takes the kickback (about 80 fJ a slice by a charge-sharing
    estimate, not simulated).
20. **Mismatch seeds are not tied to devices.** A change of one width redraws every
    device: the per-seed offsets of two netlists that differ in M11/M12 only correlate at
    r = -0.03 (offset bench at tt, 40 seeds each). A 40-seed sigma therefore compares two
    designs only within its own spread, about +/-11%. Fix: the devices that set the offset
    were kept, and the final netlist confirmed on the 40 fixed seeds (sigma 5.32 mV, mean
    +0.21 mV, `signoff sim signoff/umars.toml offset --corner tt --samples 40`).
21. **An ideal source's integral of V x I undercounts a PMOS gate line**: the gate takes
    most of its charge while it is low. PCH_B read 6.7 fJ that way against 32.4 fJ as
    VDD x the charge drawn (block bench at tt). Fix: line energies are counted as VDD x
    charge, as a CMOS driver draws them.
22. **Sizes tried and dropped** (block bench and offset bench at tt, schematic): the
    cross-coupled NMOS at 3.0/0.2 (sigma 6.66 mV over 40 seeds, SAE to SA_done 239 ps,
    -34 fJ); the tail at 2 x 1.0 (329 ps, -25 fJ) or 2 x 2.0 with a smaller done detector
    (305 ps); a smaller done detector or SA_done driver (288-303 ps). Kept: tail 2 x 3.0,
    detector and driver as they were; the data-line precharge and equaliser, the output
    buffers and the Q driver halved, the bitline precharge pull-ups 0.6 to 0.42 um: 616 to
    578 fJ a slice a read (block bench at tt), 4.93 to 4.81 pJ a read for the macro
    (pattern bench at tt, `signoff sim`, the first control).

## Slice layout
23. **A Tcl proc named `snap` replaced Magic's own command** in the layout script. Fix:
    renamed.
24. **n-tap strips ran to the cell edge**, breaking the nwell's enclosure of the tap (48
    errors, diff/tap.10, Magic's full rules). Fix: the strips stop 0.2 um inside each edge.
25. **Metal2 drops of two nets that overlap fully are a short, not a DRC error**: the first
    plan had four (OL/OR, Q/SLB, QK/SLB), which only LVS would have shown. Fix: the script
    checks every pair of metal2 shapes of different nets and stops on a clash.
26. **LVS counted 24 nfets against 22**: dummies that share the input pair's diffusion
    (gate on VSS, drain and source on XL/XR) are devices; only a device whose drain, gate
    and source are one net is dropped. Fix: each dummy on its own diffusion at the row end,
    all three terminals on VSS.
27. **The kit's generator alternates gate contacts top and bottom when nf > 1 and L is
    under 0.26 um.** Fix: short devices drawn with nf = 1; XM11, XM12 and XM34 as two
    parallel halves each, which LVS merges.
28. **`<` and `>` in an ngspice `.control` `let` are redirections.** Fix: `if` blocks in
    the slice bench.
29. **The slice bench's data-line measure caught an SAE glitch during the supply ramp.**
    Fix: the measure starts at 3 ns.
30. **The first cut carried 235.6 fF of wiring against 33.6 fF of estimated loads**
    (`signoff run signoff/slice.toml`, extracted: DL/DLB 19.6/19.3 fF, SAE 18.8, OL/OR 25
    each, Q 17.9; 961 um2, 12.0 x 79.8 um). Each net had a metal3 track in every band it
    touched, joined by long metal4 verticals. Two tries at moving rows and spreading the
    verticals gave 254.9 and 239.6 fF. Fix: the slice redrawn compact, devices of a net
    side by side on shared diffusion, the latch wired in li and metal1, each line that
    crosses the slice on one full-width track: 96.4 fF of wiring, DL/DLB 9.6/9.3 fF, SAE
    6.7, PCH_B 5.0, 439 um2 (12.0 x 36.6 um), SAE to Q 382 ps at tt against 278 on the
    schematic (slice bench, `signoff run signoff/slice.toml`). Still above the targets set
    for it (60 fF in all, DL/DLB 6, SAE 5): the crossing tracks take about 25 fF, and the
    latch's nets run 6-14 um of metal2 past the tail and the pair.
31. **Generated devices were missing from the GDS**: the script saves each generated
    device to read its geometry back, and Magic could not find the saved cell when placing
    it (Magic's LU.2 check flagged the missing nfets). Fix: the save folder on Magic's
    search path (`addpath`).
32. **The select nfets had no substrate tie in reach**: Magic's latch-up rule measures tie
    reach outside the nwell, and the full-width nwell band cut that pwell off from the
    VSS ties. Fix: a p-tie between column 0's select nfets, strapped to the VSS track.
33. **li spacing at the data-line precharge** (0.06 um from a contact). Fix: the column
    precharge's VDD straps drop to the VDD track in metal2.
34. **The generated pfet's nwell reaches 0.31 um past the diffusion** on the side without
    a gate contact, breaking nwell spacing at the select rows. Fix: the row is placed with
    that reach.
35. **The symmetric devices read a 31.8 mV offset once extracted** (offset bench at tt,
    nominal devices, extracted slice; the schematic reads -0.06 mV), and SAE to SA_done
    320 ps against 263: the compact cut's wiring was lopsided, XL 5.49 fF against XR 4.76,
    with 1.29 fF of SAE coupling on XL's lane alone. With every wiring capacitor removed
    from the extracted netlist the offset was -0.06 mV again. The latch moves about 35-40 mV
    per fF of SAE kick into DL or DLB. Fix: SAE brought down on both sides of the pair, NX
    down the axis in metal3, DL/DLB lanes mirrored, the SAE track over the latch pfets'
    mirrored straps; a stub on DLB's side first overshot (+3.36 mV) and was split by a
    0.46 um gap. Offset +1.57 mV nominal, sigma 4.35 mV and mean +2.24 mV over 40 seeds,
    SAE to SA_done 310 ps (offset bench at tt, extracted slice, `signoff sim`); pairs within
    0.04 fF but SL/SR (0.69 fF apart, which moves the offset by 0.1 mV); wiring 100.3 fF.
36. **Metal2 spacing and a cut SAE lane** while mirroring: the DL/DLB lanes ran into the
    precharge's VDD drops, and a lane started 0.05 um short of its raised via stack (DRC and
    LVS both caught it). Fix: lanes stepped out only below the VDD track, and started at
    the stack.

## Control and read loop, sized for energy
37. **The detector tripped late**: with RBL falling 5-7 mV/ps and TRIP loaded by 23 fF,
    TRIP rose only once RBL was near 0.5-0.6 V, though its dc threshold is 0.92 V (scratch
    read runs at tt). Fix: a wide standard pfet 3.0/0.15 in the detector, the slow loads
    moved to a buffered TRIPD; a low-threshold pfet held the threshold better but was 35 ps
    slower.
38. **The replica wordline led the real wordline's far end by 130-200 ps** once the dummy
    row was gone (t_rep 15 ps with a plain four-inverter driver). Fix: each stage of RWL's
    driver strong toward RWL's fall and weak toward its rise; RWL now rises within 25 ps of
    the far end and ends fast, and lowest RBL went from -0.37 to -0.31 V.
39. **A write's end missed S9 at ss**: DONE cleared 0.78 ns before the next edge after a
    60%-duty write (scratch six-cycle read at ss), from RBL's slow restore through a
    bitline-sized precharge, TRIP's fall and two more gates. Fix: RBL's own 1.2 um pull-up,
    a stronger detector pull-down, DONE cleared from TRIP: 1.14 ns to spare.
40. **A race in the done latch**: DONE was cleared by CLK low one to three gates before
    ARDY fell, which could let a second access start in the same cycle. Fix: DONE cleared
    only after ARDY falls.
41. **A scratch deck stopped at ss on a kit delay cell's pfet** ("Pclm not positive"):
    signoff's runs set ng_nomodcheck, the scratch decks did not. A scratch-deck fault only.
42. **The drawn slice broke the replica**: the replica column instantiated the slice's
    children (precharge, mux), which are simulated only inside the slice's extraction once
    it is drawn, so the read bench stopped at netlist time ("unknown subckt"). Fix: those
    loads on RBL are devices of the replica's own, of the same sizes.
43. **A kill line alone gained about 22 ps, not 300.** A second RBL detector drives K into
    the high predecoder (its line pull-ups cut off, its lines pulled low), so a read's
    wordline ends two stages after the trip. RBL at 50% to the far end's fall went only
    from 456 to 424 ps (scratch copy of the read deck, tt): both detectors switch only as
    RBL nears 0.5 V, since RBL falls at about 4.5 mV/ps, and each later stage has an 80-120
    ps edge (K into 16 fF, the line falling, the row driver's NAND, the 51 fF wordline
    through a 2.0 um nfet). Partly mended: a stronger RWL rise (t_rep 212 to 143 ps), a
    wider detector pull-up, nand2_4 before the SAE driver. Open: faster edges on the kill
    path (a kill in the row driver's output stage, a lightly loaded skewed detector).
44. **Eight replica cells cut t_rep by 3% only**, since RBL waits for RWL's slow rise, and
    took the lowest RBL from -0.17 to -0.42 V through their gates' coupling at RWL's fall
    (scratch runs at tt). Kept four; RWL's pull-up made stronger instead.

## Read energy, third attempt
45. **Read energy 4.46 pJ against 1.5** (pattern bench at tt, whole sign-off run, the
    slice extracted). Third attempt: the slice's circuits sized for energy (4.81 pJ, item
    22), the replica's dummy row and its copy of the decoder removed and the control's
    delay cells cut (4.07 pJ, schematic slice, `signoff sim` at tt), then the slice drawn
    (100 fF of wiring) and the kill line added (4.34 pJ in `signoff sim`, 4.46 in the whole
    run). Unmet and listed in signoff/pending, with the table measured by group and its
    analysis in docs/energy.md: the floors of the structure already add up to more than the
    limit.

## Logic through the stock flow and its bench
46. **The stock flow's umars_io missed its output budget by 1.88 ns at the slow corner**
    (flow run with the platform's defaults, ss_n40C_1v60 Liberty, 5% derate): the clock tree
    builder added two delay buffers to balance the clock gate's branch and the flow put a
    buffer on every port, so SEL_B left at 2.88 ns after CLK. Fix (flow/config.mk): no port
    buffers (the ports are nets inside the macro) and `-no_insertion_delay` (the gated data
    flops and the flops clocked every cycle share no path): 0.07 ns of setup slack at slow.
    What is left is the builder's least tree, a root and one level of clkbuf_8 (0.55 ns at
    slow): no setting of the stock builder gives fewer.
47. **The clock tree's dummy load stopped tools/v2spice.py**: the flow's final netlist holds
    a clkbuf_8 (`clkload0`) whose output is left open. Fix: `--open-outputs` accepts a cell
    whose every output is open, gives those outputs nodes of their own and names the cell
    in the header; an open input, or one open output of two, still fails.
48. **The logic bench's first draft held every access for two clock edges**: it checked Q
    just before the next rise and then waited for the following fall, so each read and
    write was sampled twice and half of the cycles it counted were repeats. Fix
    (benches/logic_tb.sv, logic_reset_tb.sv): the last checks just before CLK falls, where
    the next access's inputs are set; each bench stops with an error at a cycle limit.
49. **Hold repair put a delay gate on every input, and the tree a dummy load on its clock**
    (the flow's first netlist: 16 dlygate4sd3_1 and a fifth clkbuf_8 toggling every cycle).
    With the inputs' hold taken as 0 ns after CLK, the tree's own delay was repaired by
    delay gates on A, CS, WE and D, which switch with every input change. Fix: the macro
    states an input hold of 0.8 ns after the CLK rise (flow/umars_io.sdc, the datasheet),
    which covers the tree at slow; `-dont_use_dummy_load`. Four delay gates are left, on D,
    whose gated clock is later; 0.28 ns of hold slack at slow (flow run in `make all`).
50. **The offset bench's slow-trial branch set its decision by a redirect**: `let const.dec
    = vor > vol` wrote to a file named `vol` in ngspice's control language (item 28 again),
    so a trial still regenerating at the sampling time would have counted as its latch
    output's voltage. The model bench's first offset search had the same line, and every
    sample came out at an end of the range, which is how it was seen. Fix: `gt` in both.
51. **The stock clock tree doubled umars_io's share of a read's energy**: 0.26 pJ with the
    Yosys netlist, 0.55 pJ with the flow's (whole sign-off run, pattern bench at tt), from
    six clkbuf_8 (a root and two leaves on CLK and on the gated clock), each driving a few
    flops. Fix: the tree built of clkbuf_2 (flow/config.mk): 0.40 pJ (`signoff sim` pattern
    at tt), setup slack 0.05 ns at slow. The Makefile also remade the macro's SPICE of
    umars_io from a stale netlist after a new flow run (its netlist had a rule with no
    recipe); the SPICE now depends on the run itself.
52. **The whole sign-off run reached about 183 CPU-minutes** (`.ci/run` in a clean clone:
    185 CPU-minutes in all, of which the build and the unit tests took 2), over the 180
    of the CI budget, once the model bench (about 4 a corner) and its planted fault (the
    bench again at every corner) came in. Fix, by precision that no figure needs, with no
    row, cycle, corner or seed dropped: the offset bench's search to 0.40 mV (9 halvings,
    was 12 to 0.05 mV), the model bench's offset search to 1.9 mV (6 halvings), the SNM
    butterflies swept in 3.6 mV steps of u (read SNM at tt unchanged to 0.01 mV).

## Weak-cell test mode
53. **The stock flow stopped at clock-tree synthesis on the first umars_io with TM.** STS,
    the data clock's pulse gated by TM, was timed as an output, and its fall, which follows
    CLK's fall, missed the 2.45 ns output budget by 4.37 ns at slow; repair_timing then
    crashed on it (`[CRITICAL ODB-0445]`, build/flow/flow.log). Fix (flow/umars_io.sdc): TM
    is a false path (a static pin), STS's fall and M are not timed as outputs; their timing
    is the stress cycle's, shown on transistors by the stress bench.
54. **TM's third input slowed the select lines past the flow's output budget.** Synthesis
    made SEL_B of or3b_1 (1.18 ns into 20 fF at slow): setup slack -0.39 ns at slow against
    +0.05 before (`make flow`, flow.txt). Kit gates written in the RTL, or3b_4 and nor3b_4,
    still gave -0.32 ns: an OR3's falling output goes through its internal NOR3's three
    series pfets. Fix (rtl/umars_io.sv): SEL of and3_4 and SEL_B of nand3_4, on the select
    flops' outputs and their inverses and TM's inverse: +0.075 ns at slow. A version with
    the kit's two-output flops (dfxbp) for the select met timing as well (+0.03 ns), but
    the kit's unit-delay flop model then put SEL 1 ns after CLK in Icarus, later than the
    model's t_clk2wl at ff (978 ps): 9642 failures of the logic bench with the ff
    parameters; with inferred flops, 0.
55. **The first stress barely lifted the wordlines.** One delay cell (dlygate4sd3_1, about
    0.42 ns) ended the access latch before the masked lines had risen (scratch whole-macro
    stress deck at tt). Fix: a longer timer of clkdlybuf cells.
56. **dlygate4sd3_1 is faster at ss than at tt** (316 against 403 ps): its 0.42/0.5 hvt
    pfets fall in a model bin of the kit's ss corner with negative Dsub and Pclm. Fix: no
    dlygate4sd3 in the stress timer (the write tail's xwt1 still uses one; its slack is
    measured by pch_after_write at every corner).
57. **The row mask reached the predecoders only 62 ps before WLEN at tt,** out of the gated
    data flops, so a narrowing mask could leave an unselected row rising. Fix: the stress
    window opens from STS through the access latch's guard input, about 0.7 ns after STS,
    while M settles about 0.2 ns after it.
58. **A 0.84 ns stress window at ss flipped a written word and drove the bitlines to
    -0.52 V** (scratch whole-macro stress deck). Fix: the timer one cell shorter (ss window
    at most 0.65 ns for a full mask); the undershoot when the wordlines fall remains
    (-0.3 to -0.5 V, stress bench: no cell flips from it).
59. **The replica wordline's TM gate as two 0.84 nfets cost 4.3 fJ a read** (block bench at
    tt). Fix: RWLEN's nfet 0.6 over a static 2.0 nfet on TMB: 2.3 fJ, RWL's rise unchanged.
60. **The mask's parallel nfets in every predecoder stack cost 13.3 fJ a read** (block bench
    at tt): four junctions on the shared foot and two on each middle node swing in every
    read. Not fixed in the macro: a tree of the address devices with the mask as pass
    devices between the lines' nodes prices at 3.5 fJ for the mask and 12.4 fJ less than the
    predecoder before the mask (block bench at tt), but its masked lines rise slower in a
    stress (four lines of one predecoder at 0.77 V after 1 ns at ss); it is recorded in
    docs/energy.md as a step of the fourth energy attempt.
61. **The half-SNM weak cell is not detected at tt, ff, sf or fs** (stress bench, signoff sim
    at each corner): the majority's line crosses the weak cell's write trip (699 mV at tt,
    541 for a good cell) only about 190 ps before the wordlines fall, and the wordlines of
    a group rise up to 174 ps apart, the weak cells' rows last. A timer one cell longer with
    n = 16, k = 14 (n = 4, k = 3 at ss; scratch) detected both at ss and none elsewhere. On the array alone with
    0.5 ns wordline pulses the threshold moves with k at tt (n = 16, k = 14: 270-450 kohm)
    with no good cell flipped. Not fixed: the window must track the cells rather than the
    delay cells; open in signoff/pending.
62. **At ss the weak cell chosen at tt has no read SNM** (its butterfly has one stable point,
    Q = QB): the snm bench prints 0 with a note. A stress leaves it between its states, and
    the ordinary read resolves it back; the sweep tells such a cell apart from a flipped one.
63. **The first test mode was taken out** (review U1): its timed ratio stress could not be
    programmed. At k = 7 the majority's line falls at about 5.5 V/ns at tt, through the whole
    band between a good cell's write trip and the weak cell's in about 30 ps, so the level
    that the minority cells saw was set by when the delay-timed window ended, not by k; the
    whole sign-off run detected 0 of 2 weak cells at every corner and its sweep was flat at
    tt, sf and ff. The row mask, STS, the stress window and its timer, the mask devices in
    the predecoders, and TM in umars_io and umars_ctrl went with it; each block is back in
    its form of commit 60ca989, and the weak write acts in the write drivers alone.
64. **The weak write does not settle to a DC level within a write's window.** The plan had
    the line settle in under 1 ns, so that only the ladder's step would set the outcome.
    On one column (the bitcell, precharge, mux and umars_wdrv netlists, 16 cells on the
    line, 30 fF on each bitline and 10 fF on each data line, nominal devices; the step as
    one long-channel NMOS of W 0.42 um and length L behind the driver's series device), the
    lengths that flip the half-SNM weak cell and hold a good one, with the wordline up
    4 ns, 5 ns and 40 ns, are: tt 1.36-1.85, 1.59-2.33, 2.0-4.0 um; ss 1.26-4.66,
    1.71-8.6 and over, 4.66 and over; ff 0.58-1.0, 0.58-1.08, 0.63-1.08; sf 1.47-1.85,
    1.85-2.52, 3.7 and over; fs 0.74-1.17, 0.93-1.59, 1.17-4.3. The line falls from VDD on a
    current of a few tens of uA and the cell then flips slowly near its trip, so a window
    a nanosecond longer moves the band by about a third in L (at ss and sf far more), and a
    few hundred ps by under a tenth. Fix: a weak write is given CLK high for 20 ns or more
    (a test clock of 25 MHz or less in the weak-write cycles; every other cycle as before),
    long enough for the line to settle (with the wordline up 19 ns the bands agree with
    40 ns but at the bands' edges), and the ladder re-spaced for the settled bands (65).

## Weak-cell test mode: the weak write
65. **Settled, the weak write writes good cells at every step at tt, ss and fs, and at
    every step but 0 at sf** (one-column bench, benches/weak_column.py: a cell on the
    slice's column 0 with 15 more on its bitlines, the slice extracted, umars_wdrv
    schematic; `make sweep`, docs/weak_sweep.md). With the wordline up 20 ns, nominal
    devices, the good cell is written at every step at tt, ss and fs; at sf step 0 holds it
    (bitline settled at 509 mV against a 492 mV trip) but 4 of 40 seeds are written; only
    ff has steps that detect the bench's weak cell and hold all 40 seeds (2 and 3: mean
    less four sigma of the margin 66 and 20 mV). At the steps first chosen (tt 2, ss 3,
    ff 6, sf 2, fs 5) the 40 seeds of `signoff sim ... weak_column` were all written at
    every corner. Cause: the pulled line does not settle in the check's 3 ns; it falls
    fast to near the good cell's trip, then slowly (the data line carries the sense
    amplifier's input pair), and the cell's low node, lifted through its access device
    from the held line, tips it a few ns later: at tt, step 0, the good cell is still
    storing at 5.5 ns (bitline 535 mV) and written by 10 ns. The one-column check of the
    review read the levels at 3 ns with 10 fF on DL. In a scratch whole-macro run at tt,
    step 2 (the present umars_io and control with TM tied low at them, TM and a decoded
    TS fed to the drivers), both weak cells and all six good cells of their words flipped
    within the 100 MHz, 60% duty window. A scratch scan on the same column, one NMOS of W
    0.42 um in step 0's place, settled, nominal: the good cell holds from L 3 um at tt
    (level less trip 44 mV; 96 at 4, 161 at 6), 5 at ss (10 mV; 68 at 8, 91 at 10), 3 at
    fs (3 mV; 43 at 4, 144 at 10) and 2.31 at sf (63 mV at 3, 111 at 4), while the bench's
    weak cell still flips up to 6 um at tt and sf and 10 at fs and ss; the seeds' sigma
    of that margin is 13-16 mV, so four sigma needs about 60 mV: about L 4-6 at tt, 8-10
    at ss, 5-10 at fs, 3-6 at sf and 1.3-1.6 at ff. Steps 5-7 write good cells at every
    corner. Fix: the ladder re-spaced for these bands, eight steps from L 11.9 to 1.45 um,
    about 1.35 apart (umars_wdrv; the stress bench's runs at each corner below).
66. **The holder keeps the held line well below VDD** (same runs): against the selected
    cell's read current through the column mux, the 0.42/0.15 PMOS on the data line holds
    the bitline at 1.21-1.36 V at tt, 1.08-1.26 V at fs, 1.17-1.24 V at sf, 1.52-1.60 V at
    ff and 0.63-0.67 V at ss (scratch scan above, the good cell holding), where review U5
    asks VDD. A lower held line weakens the write, so the steps' thresholds hang on the
    holder at each corner as well. The holder, not the mux, sets the level: in a scratch
    stress run at ss with both holders 2.0/0.15 the held line's lowest is 1.38 V against
    0.61 (nominal; 1.36-1.38 with the 3 seeds), both weak cells still detected and no good
    cell flipped at step 1. Not fixed: a 2.0 um drain on each data line adds about 2 fF
    that a read swings by 0.5-0.65 V, about 17 fJ a read over eight lines (estimated from
    the junction, not simulated), past the 10 fJ that the weak write may cost a read, and
    a stronger held line moves every step's threshold, so the sweep, the steps and the
    seeds' bench would all be rerun; the steps are chosen with the held line as it is, and
    the stress bench prints its lowest level (signoff/pending: weak-write-held-line).

## CI's cost
67. **`.ci/run` stays over 160 CPU-minutes** (review U2): `.ci/run` in a clean clone of commit c031e7b took 202.7 CPU-minutes
    and 32.1 minutes on eight cores (234.4 and 36.1 in a later clean clone of ec980fa, every
    figure the same), against 230 in the review's run of the landed tree (U2). Tried on the read
    bench's deck at tt (the deck alone in ngspice with `rusage`, three or four runs at
    once): device bypass, 468 -> 344 CPU-seconds with access within 0.01 ps and dV_BL
    within 0.4 mV, taken in the read and stress benches (the stress bench at ss, nominal:
    3.8 -> 2.6 CPU-minutes, every figure within 0.3 mV; the run without bypass saved eight
    more vectors, the data lines); trapezoidal integration in place
    of Gear, 326 CPU-seconds but access 2.0915 -> 2.2017 ns, rejected; trtol 10, 304
    CPU-seconds but access 13.8 ps later, rejected; chgtol 1e-13, 223 CPU-seconds but Q1
    never fell in a timed read, rejected; abstol 1e-10 with vntol 1e-5, slower. The
    replica's planted fault moved from the margin row (the model bench at five corners) to
    a row on the snm bench (replica_tracking: the replica cell's current over a read
    cell's, 2.99 with the fault). Analysis, from the same runs: a whole-macro run's
    analysis is device evaluation (transient load 359 of 468 CPU-seconds, factor and solve
    58), over 3454 devices (the array 1536, umars_io 952, control 269); 27,100 Newton
    iterations for 4,400 accepted timepoints and 935 rejected; parsing takes 11 s. The
    deck on commit 60ca989's netlists takes 410 CPU-seconds for the same iteration count:
    the weak write's drivers and umars_io's 9 more flops and 14 more hold buffers cost
    about 15% an iteration. The same deck took 327 CPU-seconds in a run with one to three
    others beside it and 410 with five: the eight simulations at once that the Makefile
    runs cost more CPU each. Left: fewer devices a run (umars_io's step decoded after three
    flops in place of eight, about 230 devices) or fewer whole-macro cycles, which no row
    may lose (signoff/pending: ci-time).

## The kit's standard cells
68. **The model was 16% fast once the kit's cells carried their junctions and wiring**
    (row model_committed). The kit cells inside umars_io and umars_ctrl were simulated
    from the kit's plain netlists, whose devices give no ad, as, pd or ps (the kit's models
    take zero) and none of the cells' own wiring, in every whole-macro bench and in the
    model's block runs; the model bench fitted t_clk2wl and t_det on the same light
    netlists, so it agreed within 2.4% and the gap did not show. Each of the 30 kit cells
    now has a [[cell]] entry with parasitics = "c" (signoff/kit_cells.toml), so signoff
    extracts it from the kit's layout. umars_ctrl had been a listed cell, and a listed
    parent's kit cells come from the plain netlist whatever their entries say: with
    umars_io's cells alone extracted the read bench gave 2.248 ns at tt, with the
    control's too 2.435 (signoff sim read at tt, scratch configuration, then commit
    892921f); so the control is now included by umars_top.spice as the levels above are.
    Before the refit, on commit 892921f (model bench, signoff sim at each corner), the
    committed files' model missed the transistors' short read by 16.28% at tt (2.0094 ns
    against 2.4003), 20.45 at ss, 13.46 at ff, 16.24 at sf and 18.86 at fs; t_clk2wl at
    tt 1229.8 ps in the stale file against 1557.7 fitted. Fix: the model and stress
    benches take the kit cells from the sign-off netlist and stop on one that it lacks or
    whose devices lack junction areas; the five files fitted again (make model-params),
    after which the bench names its file only once every run has come out, since
    signoff sim now exits 1 on the stale file's missed row. The same circuit, measured
    more fully, is slower: the read bench's access at tt 2.0915 -> 2.4348 ns, at ss
    3.3650 -> 3.9742 (26 ps inside the 4.0 ns row), and precharge is back 1.052 ns before
    the next edge after a 60%-duty write at ss, against 1.87 (signoff sim read on commit
    892921f; the figures before are review U3's and the whole run of c031e7b). In the whole run of .ci/run in a clean clone of 3088de9 every row but the
    read energy holds: read energy 5.23 pJ at tt against 4.60, umars_io 0.40 -> 0.71 pJ
    and the control 1.46 -> 1.77; access 2.43 ns at tt and 3.97 at ss; model_committed
    1.3% at tt. The power-up bench's forced state 0 now turns precharge on 1.82 ns after
    the start at tt and 2.26 at fs (0.33 and 0.40 before; row at most 9 ns): not looked
    into further. The crossings were run again (make crossings, docs/crossings.md):
    every signoff crossing holds, but the slow corner on the kit's own ngspice library
    now misses access (4.674 ns) and precharge after a write (0.03 ns before the next
    edge), with no bit wrong; listed, not mended, since mending it changes the circuit
    (signoff/pending: crossing-kitlib-ss). A whole-macro run costs about 13% more CPU
    (pattern bench at tt, 1409 against 1248 CPU-seconds for commit 2ea8e03, four runs at
    once; read bench at tt 426 against 387, two at once), and that run took 368.4
    CPU-minutes and 55.4 minutes on a day when the machine ran slower; a clean clone of
    7e5dd9a, every figure the same, took 502.2 and 72.6 (README; signoff/pending: ci-time).

