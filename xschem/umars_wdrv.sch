v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=WDEN}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=DL}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=DLB}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
T {umars_wdrv: while WDEN is high, pulls DL low for D = 0 or DLB low for D = 1, through the column mux;} -400 -360 0 0 0.25 0.25 {}
T {both pull-downs off while WDEN is low.} -400 -385 0 0 0.25 0.25 {}
T {Write driver: NMOS pull-downs gated by two NOR2} -60 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=WENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=WDEN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {M1 0.84/0.15: WDEN inverter: drives two NOR inputs} 110 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 110 0 1 {name=l5 lab=WENB}
C {lab_pin.sym} -20 140 0 0 {name=l6 lab=WDEN}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=VSS}
T {M2 0.42/0.15: WDEN inverter} 110 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 310 0 1 {name=l9 lab=DB}
C {lab_pin.sym} -20 280 0 0 {name=l10 lab=D}
C {lab_pin.sym} 20 250 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 280 0 1 {name=l12 lab=VDD}
T {M3 0.84/0.15: D inverter: D settles a cycle early, minimum-class} 110 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 390 0 1 {name=l13 lab=DB}
C {lab_pin.sym} -20 420 0 0 {name=l14 lab=D}
C {lab_pin.sym} 20 450 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 420 0 1 {name=l16 lab=VSS}
T {M4 0.42/0.15: D inverter} 110 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=M5 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 590 0 1 {name=l17 lab=PL}
C {lab_pin.sym} -20 560 0 0 {name=l18 lab=WENB}
C {lab_pin.sym} 20 530 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 560 0 1 {name=l20 lab=VDD}
T {M5 1.68/0.15: NOR2 (WENB, D) -> GL: two p in series, 4x minimum, so GL rises
about as fast as an inverter} 110 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M6 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 730 0 1 {name=l21 lab=GL}
C {lab_pin.sym} -20 700 0 0 {name=l22 lab=D}
C {lab_pin.sym} 20 670 0 1 {name=l23 lab=PL}
C {lab_pin.sym} 20 700 0 1 {name=l24 lab=VDD}
T {M6 1.68/0.15: NOR2 -> GL} 110 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 810 0 1 {name=l25 lab=GL}
C {lab_pin.sym} -20 840 0 0 {name=l26 lab=WENB}
C {lab_pin.sym} 20 870 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 840 0 1 {name=l28 lab=VSS}
T {M7 0.42/0.15: NOR2 -> GL: releases M13 when WDEN falls} 110 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 950 0 1 {name=l29 lab=GL}
C {lab_pin.sym} -20 980 0 0 {name=l30 lab=D}
C {lab_pin.sym} 20 1010 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 980 0 1 {name=l32 lab=VSS}
T {M8 0.42/0.15: NOR2 -> GL} 110 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=M9 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1150 0 1 {name=l33 lab=PR}
C {lab_pin.sym} -20 1120 0 0 {name=l34 lab=WENB}
C {lab_pin.sym} 20 1090 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 1120 0 1 {name=l36 lab=VDD}
T {M9 1.68/0.15: NOR2 (WENB, DB) -> GR: as M5} 110 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1260 0 0 {name=M10 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1290 0 1 {name=l37 lab=GR}
C {lab_pin.sym} -20 1260 0 0 {name=l38 lab=DB}
C {lab_pin.sym} 20 1230 0 1 {name=l39 lab=PR}
C {lab_pin.sym} 20 1260 0 1 {name=l40 lab=VDD}
T {M10 1.68/0.15: NOR2 -> GR} 110 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1370 0 1 {name=l41 lab=GR}
C {lab_pin.sym} -20 1400 0 0 {name=l42 lab=WENB}
C {lab_pin.sym} 20 1430 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l44 lab=VSS}
T {M11 0.42/0.15: NOR2 -> GR} 110 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1510 0 1 {name=l45 lab=GR}
C {lab_pin.sym} -20 1540 0 0 {name=l46 lab=DB}
C {lab_pin.sym} 20 1570 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 1540 0 1 {name=l48 lab=VSS}
T {M12 0.42/0.15: NOR2 -> GR} 110 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=M13 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1650 0 1 {name=l49 lab=DL}
C {lab_pin.sym} -20 1680 0 0 {name=l50 lab=GL}
C {lab_pin.sym} 20 1710 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 1680 0 1 {name=l52 lab=VSS}
T {M13 2.0/0.15: DL pull-down (D = 0): DL below 10% of VDD 0.26 ns and the bitline
0.4 ns after WDEN at fs (0.5 ns allowed)} 110 1655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=M14 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1790 0 1 {name=l53 lab=DLB}
C {lab_pin.sym} -20 1820 0 0 {name=l54 lab=GR}
C {lab_pin.sym} 20 1850 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 1820 0 1 {name=l56 lab=VSS}
T {M14 2.0/0.15: DLB pull-down (D = 1): as M13} 110 1795 0 0 0.2 0.2 {}
