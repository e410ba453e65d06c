* umars_slice: one bit of the UMARS word. Four columns (4 x 3.0 um = 12.0 um wide), each
* with its bitline precharge and its transmission-gate select onto the slice's data lines
* DL/DLB, and one sense amplifier on DL/DLB. The write driver sits beside the slice, on
* DL/DLB, and is not part of it.
*
* Wire loads are estimates until the slice is drawn (its extraction then replaces them).
* Source: the kit's Magic tech file ($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech,
* first extraction style): metal2 17.5 aF/um2 to substrate, 37.76 aF/um fringe per edge,
* 50 aF/um sidewall coupling per neighbour at 0.3 um. A 0.3 um metal2 line between two
* neighbours at 0.3 um is then 0.3*17.5 + 2*37.76 + 2*50 = 181 aF/um, rounded to
* 0.18 fF/um; every coupling is lumped to ground here.
*   DL, DLB:  12.0 um across the four mux columns + 8.0 um down to the sense amplifier
*             = 20 um -> 3.6 fF each
*   control lines (PCH_B, EQ_B, SEL0-3, SEL_B0-3, SAE): 12.0 um across the slice -> 2.2 fF
*             each, a slice's share of the line that runs across all four slices
*   SA_done:  12.0 um to the slice edge, towards the control block -> 2.2 fF
* Q and SA_done loads beyond the slice (20 fF output load, the control's input) belong to
* the next stage and are in the benches and in umars_top.

.subckt umars_slice BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 PCH_B EQ_B SEL0 SEL1 SEL2 SEL3
+ SEL_B0 SEL_B1 SEL_B2 SEL_B3 SAE DL DLB Q SA_done VDD VSS

* bitline precharge and equaliser, one per column
xpc0 BL0 BLB0 PCH_B EQ_B VDD umars_precharge
xpc1 BL1 BLB1 PCH_B EQ_B VDD umars_precharge
xpc2 BL2 BLB2 PCH_B EQ_B VDD umars_precharge
xpc3 BL3 BLB3 PCH_B EQ_B VDD umars_precharge

* 4:1 column select onto DL/DLB
xmx0 BL0 BLB0 DL DLB SEL0 SEL_B0 VDD VSS umars_colmux
xmx1 BL1 BLB1 DL DLB SEL1 SEL_B1 VDD VSS umars_colmux
xmx2 BL2 BLB2 DL DLB SEL2 SEL_B2 VDD VSS umars_colmux
xmx3 BL3 BLB3 DL DLB SEL3 SEL_B3 VDD VSS umars_colmux

* sense amplifier with data-line precharge, output latch and driver
xsa DL DLB SAE PCH_B Q SA_done VDD VSS umars_senseamp

* estimated wire loads (see the head of this file)
cw_dl DL VSS 3.6f
cw_dlb DLB VSS 3.6f
cw_pch PCH_B VSS 2.2f
cw_eq EQ_B VSS 2.2f
cw_sel0 SEL0 VSS 2.2f
cw_sel1 SEL1 VSS 2.2f
cw_sel2 SEL2 VSS 2.2f
cw_sel3 SEL3 VSS 2.2f
cw_selb0 SEL_B0 VSS 2.2f
cw_selb1 SEL_B1 VSS 2.2f
cw_selb2 SEL_B2 VSS 2.2f
cw_selb3 SEL_B3 VSS 2.2f
cw_sae SAE VSS 2.2f
cw_done SA_done VSS 2.2f
.ends umars_slice
