v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -570 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=WDEN}
C {ipin.sym} -400 -510 0 0 {name=p3 lab=TM}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=TW0}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=TW1}
C {ipin.sym} -400 -420 0 0 {name=p6 lab=TW2}
C {ipin.sym} -400 -390 0 0 {name=p7 lab=TW3}
C {ipin.sym} -400 -360 0 0 {name=p8 lab=TW4}
C {ipin.sym} -400 -330 0 0 {name=p9 lab=TW5}
C {ipin.sym} -400 -300 0 0 {name=p10 lab=TW6}
C {ipin.sym} -400 -270 0 0 {name=p11 lab=TW7}
C {iopin.sym} -400 -240 0 0 {name=p12 lab=DL}
C {iopin.sym} -400 -210 0 0 {name=p13 lab=DLB}
C {iopin.sym} -400 -180 0 0 {name=p14 lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p15 lab=VSS}
T {umars_wdrv: while WDEN is high, pulls DL low for D = 0 or DLB low for D = 1, through the column mux;} -400 -630 0 0 0.25 0.25 {}
T {with TM (sampled with D) the strong pull-down stays off: a weak step (one-hot TW) pulls that line and a PMOS holds the other at VDD.} -400 -655 0 0 0.25 0.25 {}
T {Write driver: strong NMOS pull-downs, and the weak-write ladder behind one series NMOS a line} -60 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=WDEN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=WENB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {M1 0.84/0.15: NAND2 (WDEN, TMB) -> WENB: drives two NOR inputs, as the inverter it replaces} 110 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 110 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 140 0 0 {name=l6 lab=TMB}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=WENB}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=VDD}
T {M2 0.42/0.15: NAND2 -> WENB: static input, minimum} 110 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 250 0 1 {name=l9 lab=WENB}
C {lab_pin.sym} -20 280 0 0 {name=l10 lab=WDEN}
C {lab_pin.sym} 20 310 0 1 {name=l11 lab=N1}
C {lab_pin.sym} 20 280 0 1 {name=l12 lab=VSS}
T {M3 0.84/0.15: NAND2 -> WENB: two in series at twice the 0.42 of the
inverter it replaces, so WENB falls as fast} 110 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 390 0 1 {name=l13 lab=N1}
C {lab_pin.sym} -20 420 0 0 {name=l14 lab=TMB}
C {lab_pin.sym} 20 450 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 420 0 1 {name=l16 lab=VSS}
T {M4 0.84/0.15: NAND2 -> WENB: as M3} 110 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 530 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 560 0 0 {name=l18 lab=TM}
C {lab_pin.sym} 20 590 0 1 {name=l19 lab=TMB}
C {lab_pin.sym} 20 560 0 1 {name=l20 lab=VDD}
T {M5 0.42/0.15: TM inverter: static, minimum} 110 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 670 0 1 {name=l21 lab=TMB}
C {lab_pin.sym} -20 700 0 0 {name=l22 lab=TM}
C {lab_pin.sym} 20 730 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l24 lab=VSS}
T {M6 0.42/0.15: TM inverter} 110 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 810 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 840 0 0 {name=l26 lab=D}
C {lab_pin.sym} 20 870 0 1 {name=l27 lab=DB}
C {lab_pin.sym} 20 840 0 1 {name=l28 lab=VDD}
T {M7 0.84/0.15: D inverter: D settles a cycle early, minimum-class} 110 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 950 0 1 {name=l29 lab=DB}
C {lab_pin.sym} -20 980 0 0 {name=l30 lab=D}
C {lab_pin.sym} 20 1010 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 980 0 1 {name=l32 lab=VSS}
T {M8 0.42/0.15: D inverter} 110 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=M9 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1090 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 1120 0 0 {name=l34 lab=WENB}
C {lab_pin.sym} 20 1150 0 1 {name=l35 lab=PL}
C {lab_pin.sym} 20 1120 0 1 {name=l36 lab=VDD}
T {M9 1.68/0.15: NOR2 (WENB, D) -> GL: two p in series, 4x minimum, so GL rises
about as fast as an inverter} 110 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1260 0 0 {name=M10 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1230 0 1 {name=l37 lab=PL}
C {lab_pin.sym} -20 1260 0 0 {name=l38 lab=D}
C {lab_pin.sym} 20 1290 0 1 {name=l39 lab=GL}
C {lab_pin.sym} 20 1260 0 1 {name=l40 lab=VDD}
T {M10 1.68/0.15: NOR2 -> GL} 110 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1370 0 1 {name=l41 lab=GL}
C {lab_pin.sym} -20 1400 0 0 {name=l42 lab=WENB}
C {lab_pin.sym} 20 1430 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l44 lab=VSS}
T {M11 0.42/0.15: NOR2 -> GL: releases M19 when WDEN falls} 110 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1510 0 1 {name=l45 lab=GL}
C {lab_pin.sym} -20 1540 0 0 {name=l46 lab=D}
C {lab_pin.sym} 20 1570 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 1540 0 1 {name=l48 lab=VSS}
T {M12 0.42/0.15: NOR2 -> GL} 110 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=M13 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1650 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 1680 0 0 {name=l50 lab=WENB}
C {lab_pin.sym} 20 1710 0 1 {name=l51 lab=PR}
C {lab_pin.sym} 20 1680 0 1 {name=l52 lab=VDD}
T {M13 1.68/0.15: NOR2 (WENB, DB) -> GR: as M9} 110 1655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=M14 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1.68*0.29'" as="'1.68*0.29'" pd="'2*(1.68+0.29)'" ps="'2*(1.68+0.29)'" nrd="'0.29/1.68'" nrs="'0.29/1.68'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1790 0 1 {name=l53 lab=PR}
C {lab_pin.sym} -20 1820 0 0 {name=l54 lab=DB}
C {lab_pin.sym} 20 1850 0 1 {name=l55 lab=GR}
C {lab_pin.sym} 20 1820 0 1 {name=l56 lab=VDD}
T {M14 1.68/0.15: NOR2 -> GR} 110 1795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1960 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1930 0 1 {name=l57 lab=GR}
C {lab_pin.sym} -20 1960 0 0 {name=l58 lab=WENB}
C {lab_pin.sym} 20 1990 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 20 1960 0 1 {name=l60 lab=VSS}
T {M15 0.42/0.15: NOR2 -> GR} 110 1935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2070 0 1 {name=l61 lab=GR}
C {lab_pin.sym} -20 2100 0 0 {name=l62 lab=DB}
C {lab_pin.sym} 20 2130 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 2100 0 1 {name=l64 lab=VSS}
T {M16 0.42/0.15: NOR2 -> GR} 110 2075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=M17 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2210 0 1 {name=l65 lab=DL}
C {lab_pin.sym} -20 2240 0 0 {name=l66 lab=GL}
C {lab_pin.sym} 20 2270 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 2240 0 1 {name=l68 lab=VSS}
T {M17 2.0/0.15: DL pull-down (D = 0): DL below 10% of VDD 0.26 ns and the bitline
0.4 ns after WDEN at fs (0.5 ns allowed)} 110 2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2380 0 0 {name=M18 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2350 0 1 {name=l69 lab=DLB}
C {lab_pin.sym} -20 2380 0 0 {name=l70 lab=GR}
C {lab_pin.sym} 20 2410 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 2380 0 1 {name=l72 lab=VSS}
T {M18 2.0/0.15: DLB pull-down (D = 1): as M17} 110 2355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2520 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2490 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -20 2520 0 0 {name=l74 lab=WDEN}
C {lab_pin.sym} 20 2550 0 1 {name=l75 lab=WWB}
C {lab_pin.sym} 20 2520 0 1 {name=l76 lab=VDD}
T {M19 0.42/0.15: NAND2 (WDEN, TM) -> WWB: weak write's enable; its timing is not
critical (the weak write settles to a DC level), so minimum} 110 2495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2660 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2630 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} -20 2660 0 0 {name=l78 lab=TM}
C {lab_pin.sym} 20 2690 0 1 {name=l79 lab=WWB}
C {lab_pin.sym} 20 2660 0 1 {name=l80 lab=VDD}
T {M20 0.42/0.15: NAND2 -> WWB} 110 2635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2770 0 1 {name=l81 lab=WWB}
C {lab_pin.sym} -20 2800 0 0 {name=l82 lab=WDEN}
C {lab_pin.sym} 20 2830 0 1 {name=l83 lab=N2}
C {lab_pin.sym} 20 2800 0 1 {name=l84 lab=VSS}
T {M21 0.42/0.15: NAND2 -> WWB} 110 2775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2940 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2910 0 1 {name=l85 lab=N2}
C {lab_pin.sym} -20 2940 0 0 {name=l86 lab=TM}
C {lab_pin.sym} 20 2970 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 20 2940 0 1 {name=l88 lab=VSS}
T {M22 0.42/0.15: NAND2 -> WWB} 110 2915 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3080 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3050 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} -20 3080 0 0 {name=l90 lab=WWB}
C {lab_pin.sym} 20 3110 0 1 {name=l91 lab=PGL}
C {lab_pin.sym} 20 3080 0 1 {name=l92 lab=VDD}
T {M23 0.42/0.15: NOR2 (WWB, D) -> GLW: minimum} 110 3055 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3220 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3190 0 1 {name=l93 lab=PGL}
C {lab_pin.sym} -20 3220 0 0 {name=l94 lab=D}
C {lab_pin.sym} 20 3250 0 1 {name=l95 lab=GLW}
C {lab_pin.sym} 20 3220 0 1 {name=l96 lab=VDD}
T {M24 0.42/0.15: NOR2 -> GLW} 110 3195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3360 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3330 0 1 {name=l97 lab=GLW}
C {lab_pin.sym} -20 3360 0 0 {name=l98 lab=WWB}
C {lab_pin.sym} 20 3390 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 3360 0 1 {name=l100 lab=VSS}
T {M25 0.42/0.15: NOR2 -> GLW} 110 3335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3500 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3470 0 1 {name=l101 lab=GLW}
C {lab_pin.sym} -20 3500 0 0 {name=l102 lab=D}
C {lab_pin.sym} 20 3530 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 20 3500 0 1 {name=l104 lab=VSS}
T {M26 0.42/0.15: NOR2 -> GLW} 110 3475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3640 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3610 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} -20 3640 0 0 {name=l106 lab=WWB}
C {lab_pin.sym} 20 3670 0 1 {name=l107 lab=PGR}
C {lab_pin.sym} 20 3640 0 1 {name=l108 lab=VDD}
T {M27 0.42/0.15: NOR2 (WWB, DB) -> GRW: minimum} 110 3615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3780 0 0 {name=M28 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3750 0 1 {name=l109 lab=PGR}
C {lab_pin.sym} -20 3780 0 0 {name=l110 lab=DB}
C {lab_pin.sym} 20 3810 0 1 {name=l111 lab=GRW}
C {lab_pin.sym} 20 3780 0 1 {name=l112 lab=VDD}
T {M28 0.42/0.15: NOR2 -> GRW} 110 3755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3920 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3890 0 1 {name=l113 lab=GRW}
C {lab_pin.sym} -20 3920 0 0 {name=l114 lab=WWB}
C {lab_pin.sym} 20 3950 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 20 3920 0 1 {name=l116 lab=VSS}
T {M29 0.42/0.15: NOR2 -> GRW} 110 3895 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4060 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 4030 0 1 {name=l117 lab=GRW}
C {lab_pin.sym} -20 4060 0 0 {name=l118 lab=DB}
C {lab_pin.sym} 20 4090 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 20 4060 0 1 {name=l120 lab=VSS}
T {M30 0.42/0.15: NOR2 -> GRW} 110 4035 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4200 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 4170 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} -20 4200 0 0 {name=l122 lab=GRW}
C {lab_pin.sym} 20 4230 0 1 {name=l123 lab=HLB}
C {lab_pin.sym} 20 4200 0 1 {name=l124 lab=VDD}
T {M31 0.42/0.15: GRW inverter -> HLB, the DL holder's gate: minimum} 110 4175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4340 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 4310 0 1 {name=l125 lab=HLB}
C {lab_pin.sym} -20 4340 0 0 {name=l126 lab=GRW}
C {lab_pin.sym} 20 4370 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 20 4340 0 1 {name=l128 lab=VSS}
T {M32 0.42/0.15: GRW inverter} 110 4315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4480 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 4450 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} -20 4480 0 0 {name=l130 lab=GLW}
C {lab_pin.sym} 20 4510 0 1 {name=l131 lab=HRB}
C {lab_pin.sym} 20 4480 0 1 {name=l132 lab=VDD}
T {M33 0.42/0.15: GLW inverter -> HRB, the DLB holder's gate: minimum} 110 4455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4620 0 0 {name=M34 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 4590 0 1 {name=l133 lab=HRB}
C {lab_pin.sym} -20 4620 0 0 {name=l134 lab=GLW}
C {lab_pin.sym} 20 4650 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 20 4620 0 1 {name=l136 lab=VSS}
T {M34 0.42/0.15: GLW inverter} 110 4595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4760 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 4730 0 1 {name=l137 lab=DL}
C {lab_pin.sym} -20 4760 0 0 {name=l138 lab=GLW}
C {lab_pin.sym} 20 4790 0 1 {name=l139 lab=LAD}
C {lab_pin.sym} 20 4760 0 1 {name=l140 lab=VSS}
T {M35 0.42/0.15: series NMOS, DL to the ladder (weak write of 0): minimum, so a read
sees one small drain on DL (U9); sets the steps with them} 110 4735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4900 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 4870 0 1 {name=l141 lab=DLB}
C {lab_pin.sym} -20 4900 0 0 {name=l142 lab=GRW}
C {lab_pin.sym} 20 4930 0 1 {name=l143 lab=LAD}
C {lab_pin.sym} 20 4900 0 1 {name=l144 lab=VSS}
T {M36 0.42/0.15: series NMOS, DLB to the ladder (weak write of 1): as M35} 110 4875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5040 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5010 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} -20 5040 0 0 {name=l146 lab=HLB}
C {lab_pin.sym} 20 5070 0 1 {name=l147 lab=DL}
C {lab_pin.sym} 20 5040 0 1 {name=l148 lab=VDD}
T {M37 0.42/0.15: holds DL, and through the mux BL, at VDD while the ladder pulls DLB (U5):
minimum, one small drain on DL} 110 5015 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5180 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5150 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} -20 5180 0 0 {name=l150 lab=HRB}
C {lab_pin.sym} 20 5210 0 1 {name=l151 lab=DLB}
C {lab_pin.sym} 20 5180 0 1 {name=l152 lab=VDD}
T {M38 0.42/0.15: holds DLB at VDD while the ladder pulls DL: as M37} 110 5155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5320 0 0 {name=M39 W=0.42 L=11.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5290 0 1 {name=l153 lab=LAD}
C {lab_pin.sym} -20 5320 0 0 {name=l154 lab=TW0}
C {lab_pin.sym} 20 5350 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 20 5320 0 1 {name=l156 lab=VSS}
T {M39 0.42/11.9: ladder step 0 (weakest): long channel, about 1.35 apart in L, so that
the settled detect band of every corner holds a step (failures 65)} 110 5295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5460 0 0 {name=M40 W=0.42 L=8.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5430 0 1 {name=l157 lab=LAD}
C {lab_pin.sym} -20 5460 0 0 {name=l158 lab=TW1}
C {lab_pin.sym} 20 5490 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 20 5460 0 1 {name=l160 lab=VSS}
T {M40 0.42/8.8: ladder step 1: long channel, about 1.35 apart in L, so that
the settled detect band of every corner holds a step (failures 65)} 110 5435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5600 0 0 {name=M41 W=0.42 L=6.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5570 0 1 {name=l161 lab=LAD}
C {lab_pin.sym} -20 5600 0 0 {name=l162 lab=TW2}
C {lab_pin.sym} 20 5630 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 20 5600 0 1 {name=l164 lab=VSS}
T {M41 0.42/6.5: ladder step 2: long channel, about 1.35 apart in L, so that
the settled detect band of every corner holds a step (failures 65)} 110 5575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5740 0 0 {name=M42 W=0.42 L=4.82 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5710 0 1 {name=l165 lab=LAD}
C {lab_pin.sym} -20 5740 0 0 {name=l166 lab=TW3}
C {lab_pin.sym} 20 5770 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 20 5740 0 1 {name=l168 lab=VSS}
T {M42 0.42/4.82: ladder step 3: long channel, about 1.35 apart in L, so that
the settled detect band of every corner holds a step (failures 65)} 110 5715 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5880 0 0 {name=M43 W=0.42 L=3.57 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5850 0 1 {name=l169 lab=LAD}
C {lab_pin.sym} -20 5880 0 0 {name=l170 lab=TW4}
C {lab_pin.sym} 20 5910 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 20 5880 0 1 {name=l172 lab=VSS}
T {M43 0.42/3.57: ladder step 4: long channel, about 1.35 apart in L, so that
the settled detect band of every corner holds a step (failures 65)} 110 5855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6020 0 0 {name=M44 W=0.42 L=2.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5990 0 1 {name=l173 lab=LAD}
C {lab_pin.sym} -20 6020 0 0 {name=l174 lab=TW5}
C {lab_pin.sym} 20 6050 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 20 6020 0 1 {name=l176 lab=VSS}
T {M44 0.42/2.64: ladder step 5: long channel, about 1.35 apart in L, so that
the settled detect band of every corner holds a step (failures 65)} 110 5995 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6160 0 0 {name=M45 W=0.42 L=1.96 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 6130 0 1 {name=l177 lab=LAD}
C {lab_pin.sym} -20 6160 0 0 {name=l178 lab=TW6}
C {lab_pin.sym} 20 6190 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 20 6160 0 1 {name=l180 lab=VSS}
T {M45 0.42/1.96: ladder step 6: long channel, about 1.35 apart in L, so that
the settled detect band of every corner holds a step (failures 65)} 110 6135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6300 0 0 {name=M46 W=0.42 L=1.45 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 6270 0 1 {name=l181 lab=LAD}
C {lab_pin.sym} -20 6300 0 0 {name=l182 lab=TW7}
C {lab_pin.sym} 20 6330 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 20 6300 0 1 {name=l184 lab=VSS}
T {M46 0.42/1.45: ladder step 7 (strongest): long channel, about 1.35 apart in L, so that
the settled detect band of every corner holds a step (failures 65)} 110 6275 0 0 0.2 0.2 {}
