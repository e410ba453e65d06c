* umars_rowdec: row decoder, 16 wordline drivers and the replica wordline's driver.
*
* Two umars_predec turn AR1:AR0 and AR3:AR2 into one-hot lines pl0..pl3 and ph0..ph3, all
* low while WLEN is low. On a read the kill K, high at the trip, pulls the ph lines low at
* once, so the wordline ends two stages after the trip (ph line, row driver's NAND2 and
* inverter); WLEN falls behind it and resets the predecoders. Row r's umars_wldrv takes PA = pl(r mod 4) and PB = ph(r div 4).
* The replica wordline RWL drives only the N_rep replica cells' gates (umars_replica), so
* its driver is four inverters scaled to that load, as many stages as WLEN to a wordline
* (predecoder NAND3 and inverter, driver NAND2 and inverter), so that RWL rises and falls
* about with a wordline's far end. A full dummy row would buy no tracking: a wordline's RC
* is about 2 ps.
*
* Loads on the predecoded lines, so that each stage sees what it would drive:
* each pl and ph line runs along the 16 rows of the decoder, 64 um of metal2 in the
* row pitch of 4.0 um: 7.5 fF, by the 0.117 fF/um that Magic extracts for a bitline of
* the array (tools/gen_array.py), and drives four umars_wldrv inputs.
* Wire resistance (57 ohm for 64 um of metal2) is left out: with 25 fF it is 1.4 ps.

.subckt umars_rowdec AR0 AR1 AR2 AR3 WLEN RWLEN K WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+ WL10 WL11 WL12 WL13 WL14 WL15 RWL VDD VSS

* predecoders; the kill K (umars_ctrl) acts on the high lines only: one line of the two
* ends the wordline, and the high predecoder's line is the one that is on in a read
xpl AR0 AR1 WLEN pl0 pl1 pl2 pl3 VSS VDD VSS umars_predec
xph AR2 AR3 WLEN ph0 ph1 ph2 ph3 K VDD VSS umars_predec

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

* replica wordline driver: RWLEN to RWL, four inverters, each with its strong side on RWL's
* fall: RWL ends fast at the trip (R12), so that RBL stops early, and rises slowly, so
* that it rises about with a real wordline's far end.
* r1: as the predecoder's NAND3; pull-up strong
xmr1p rr1 RWLEN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='0.84*0.29' as='0.84*0.29'
+ pd='2*(0.84+0.29)' ps='2*(0.84+0.29)' nrd='0.29/0.84' nrs='0.29/0.84' sa=0 sb=0 sd=0 mult=1 m=1
xmr1n rr1 RWLEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29'
+ pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
* r2: as the predecoder's line inverter; pull-down strong
xmr2p rr2 rr1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29'
+ pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
xmr2n rr2 rr1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad='0.84*0.29' as='0.84*0.29'
+ pd='2*(0.84+0.29)' ps='2*(0.84+0.29)' nrd='0.29/0.84' nrs='0.29/0.84' sa=0 sb=0 sd=0 mult=1 m=1
* r3: as the driver's NAND2; pull-up strong; rr3 drives the last stage (about 3.5 fF)
xmr3p rr3 rr2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad='1.0*0.29' as='1.0*0.29'
+ pd='2*(1.0+0.29)' ps='2*(1.0+0.29)' nrd='0.29/1.0' nrs='0.29/1.0' sa=0 sb=0 sd=0 mult=1 m=1
xmr3n rr3 rr2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29'
+ pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
* r4: into RWL: four replica gates, 32 um of wire and RWL_FAR's run to the control
* (about 16 fF); pull-down strong
xmr4p RWL rr3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad='1.5*0.29' as='1.5*0.29'
+ pd='2*(1.5+0.29)' ps='2*(1.5+0.29)' nrd='0.29/1.5' nrs='0.29/1.5' sa=0 sb=0 sd=0 mult=1 m=1
xmr4n RWL rr3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad='1.5*0.29' as='1.5*0.29'
+ pd='2*(1.5+0.29)' ps='2*(1.5+0.29)' nrd='0.29/1.5' nrs='0.29/1.5' sa=0 sb=0 sd=0 mult=1 m=1
* the stage wires of the chain, a few um each
crr1 rr1 VSS 0.5f
crr2 rr2 VSS 1.5f
crr3 rr3 VSS 0.5f
.ends umars_rowdec
