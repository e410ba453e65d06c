* umars_rowdec: row decoder, 16 wordline drivers and the replica wordline's driver.
*
* Two umars_predec turn AR1:AR0 and AR3:AR2 into one-hot lines pl0..pl3 and ph0..ph3, all
* low while WLEN is low. Row r's umars_wldrv takes PA = pl(r mod 4) and PB = ph(r div 4).
* The replica wordline RWL has the same gates: a third umars_predec, its address tied to
* VSS and its enable on RWLEN, drives a 17th umars_wldrv with both inputs on its P0, so
* RWL rises and falls with a wordline. RWL's load is the replica column's, outside.
*
* Loads on the predecoded lines, so that each stage sees what it would drive:
* - each pl and ph line runs along the 16 rows of the decoder, 64 um of metal2 in the
*   row pitch of 4.0 um: 7.5 fF, by the 0.117 fF/um that Magic extracts for a bitline of
*   the array (tools/gen_array.py), and drives four umars_wldrv inputs;
* - the replica's lines pr0..pr3 get the same 7.5 fF, and the same four inputs each:
*   pr0 drives the 17th driver's two inputs and two idle drivers' inputs; pr1..pr3, which
*   stay low, drive four idle drivers' inputs each. An idle driver has its other input
*   at VSS and its output on a node of its own, so it never moves.
* Wire resistance (57 ohm for 64 um of metal2) is left out: with 25 fF it is 1.4 ps.

.subckt umars_rowdec AR0 AR1 AR2 AR3 WLEN RWLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+ WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VSS

* predecoders
xpl AR0 AR1 WLEN pl0 pl1 pl2 pl3 VDD VSS umars_predec
xph AR2 AR3 WLEN ph0 ph1 ph2 ph3 VDD VSS umars_predec

* predecoded lines' wire: 64 um of metal2 each
cpl0 pl0 VSS 7.5f
cpl1 pl1 VSS 7.5f
cpl2 pl2 VSS 7.5f
cpl3 pl3 VSS 7.5f
cph0 ph0 VSS 7.5f
cph1 ph1 VSS 7.5f
cph2 ph2 VSS 7.5f
cph3 ph3 VSS 7.5f

* wordline drivers, row r: PA = pl(r mod 4), PB = ph(r div 4)
xwd0 pl0 ph0 WL0 VDD VSS umars_wldrv
xwd1 pl1 ph0 WL1 VDD VSS umars_wldrv
xwd2 pl2 ph0 WL2 VDD VSS umars_wldrv
xwd3 pl3 ph0 WL3 VDD VSS umars_wldrv
xwd4 pl0 ph1 WL4 VDD VSS umars_wldrv
xwd5 pl1 ph1 WL5 VDD VSS umars_wldrv
xwd6 pl2 ph1 WL6 VDD VSS umars_wldrv
xwd7 pl3 ph1 WL7 VDD VSS umars_wldrv
xwd8 pl0 ph2 WL8 VDD VSS umars_wldrv
xwd9 pl1 ph2 WL9 VDD VSS umars_wldrv
xwd10 pl2 ph2 WL10 VDD VSS umars_wldrv
xwd11 pl3 ph2 WL11 VDD VSS umars_wldrv
xwd12 pl0 ph3 WL12 VDD VSS umars_wldrv
xwd13 pl1 ph3 WL13 VDD VSS umars_wldrv
xwd14 pl2 ph3 WL14 VDD VSS umars_wldrv
xwd15 pl3 ph3 WL15 VDD VSS umars_wldrv

* replica wordline: the same gates, enabled by RWLEN
xpr VSS VSS RWLEN pr0 pr1 pr2 pr3 VDD VSS umars_predec
cpr0 pr0 VSS 7.5f
cpr1 pr1 VSS 7.5f
cpr2 pr2 VSS 7.5f
cpr3 pr3 VSS 7.5f
xwdr pr0 pr0 RWL VDD VSS umars_wldrv
* idle drivers: the inputs that a real predecoded line would drive
xidr0a pr0 VSS idle0a VDD VSS umars_wldrv
xidr0b VSS pr0 idle0b VDD VSS umars_wldrv
xidr1a pr1 VSS idle1a VDD VSS umars_wldrv
xidr1b pr1 VSS idle1b VDD VSS umars_wldrv
xidr1c pr1 VSS idle1c VDD VSS umars_wldrv
xidr1d pr1 VSS idle1d VDD VSS umars_wldrv
xidr2a pr2 VSS idle2a VDD VSS umars_wldrv
xidr2b pr2 VSS idle2b VDD VSS umars_wldrv
xidr2c pr2 VSS idle2c VDD VSS umars_wldrv
xidr2d pr2 VSS idle2d VDD VSS umars_wldrv
xidr3a pr3 VSS idle3a VDD VSS umars_wldrv
xidr3b pr3 VSS idle3b VDD VSS umars_wldrv
xidr3c pr3 VSS idle3c VDD VSS umars_wldrv
xidr3d pr3 VSS idle3d VDD VSS umars_wldrv
.ends umars_rowdec
