v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=PA}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=PB}
C {opin.sym} -600 -340 0 0 {name=p3 lab=WL}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VSS}
T {umars_wldrv: NAND2 of the two predecoded lines and an inverter: WL high only when PA and PB are high.} -600 -560 0 0 0.2 0.2 {}
T {Load: one wordline, 16 cells (two access gates each, about 2.7 fF a cell) and its wire, about 52 fF.} -600 -530 0 0 0.2 0.2 {}
T {Sized for energy with speed enough: its inputs and its own gates switch on every access, and the wordline load (52 fF) is set by the cells.} -600 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ND}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {M1 NAND pull-up 1.5/0.15: pulls ND (6 um of driver gate, about 9 fF) up when the lines fall, on the path from the trip to the wordline's fall} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=ND}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=PB}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VDD}
T {M2 NAND pull-up 1.5/0.15: as M1 (both lines fall together with EN)} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 W=1.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1*1.4*0.29'" as="'1*1.4*0.29'" pd="'2*1*(1.4+0.29)'" ps="'2*1*(1.4+0.29)'" nrd="'0.29/1.4'" nrs="'0.29/1.4'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=ND}
C {lab_pin.sym} 20 430 0 0 {name=l10 lab=NS}
C {lab_pin.sym} -20 400 0 0 {name=l11 lab=PA}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=VSS}
T {M3 NAND pull-down 1.4/0.15: stack of two, about the pull-up's strength; drives M5 and M6} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 W=1.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1*1.4*0.29'" as="'1*1.4*0.29'" pd="'2*1*(1.4+0.29)'" ps="'2*1*(1.4+0.29)'" nrd="'0.29/1.4'" nrs="'0.29/1.4'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=NS}
C {lab_pin.sym} 20 630 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l15 lab=PB}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=VSS}
T {M4 NAND pull-down 1.4/0.15: as M3} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M5 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1*2*0.29'" as="'2*2*0.29'" pd="'2*1*(2+0.29)'" ps="'2*2*(2+0.29)'" nrd="'0.29/4'" nrs="'0.29/4'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 20 830 0 0 {name=l18 lab=WL}
C {lab_pin.sym} -20 800 0 0 {name=l19 lab=ND}
C {lab_pin.sym} 20 800 0 0 {name=l20 lab=VDD}
T {M5 driver pull-up 4.0/0.15, 2 fingers: drives 52 fF; with the predecoder, WLEN to the far end of WL15 at 50% takes 360 ps rising and 267 ps falling at tt, 539/373 ps at ss (read bench, signoff sim, schematic); fingers of 2.0 um fit the 4.0 um row} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1*2*0.29'" as="'1*2*0.29'" pd="'2*1*(2+0.29)'" ps="'2*1*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 970 0 0 {name=l21 lab=WL}
C {lab_pin.sym} 20 1030 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l23 lab=ND}
C {lab_pin.sym} 20 1000 0 0 {name=l24 lab=VSS}
T {M6 driver pull-down 2.0/0.15: the fall a little faster than the rise (figures beside M5): the replica cuts the wordline} 60 980 0 0 0.2 0.2 {}
