v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=BLB}
C {iopin.sym} -400 -300 0 0 {name=p3 lab=DL}
C {iopin.sym} -400 -270 0 0 {name=p4 lab=DLB}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=SEL}
C {ipin.sym} -400 -210 0 0 {name=p6 lab=SEL_B}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p8 lab=VSS}
T {umars_colmux: one column of the 4:1 select; SEL high and SEL_B low join BL/BLB to DL/DLB.} -400 -420 0 0 0.25 0.25 {}
T {Column select: a transmission gate on each line} -60 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1.0*0.29'" as="'1.0*0.29'" pd="'2*(1.0+0.29)'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SEL}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {M1 1.0/0.15: write path: with the 2.0 um write driver, BL below 10% of VDD 0.4
ns after WDEN at fs (0.5 ns allowed)} 110 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=M2 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1.0*0.29'" as="'1.0*0.29'" pd="'2*(1.0+0.29)'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=DL}
C {lab_pin.sym} -20 140 0 0 {name=l6 lab=SEL_B}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=BL}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=VDD}
T {M2 1.0/0.15: read path near VDD, where M1 is off; Ron x C_DL about 0.1 ns; its
Vt offset reaches the sense input at 0.05x} 110 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=M3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1.0*0.29'" as="'1.0*0.29'" pd="'2*(1.0+0.29)'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 250 0 1 {name=l9 lab=DLB}
C {lab_pin.sym} -20 280 0 0 {name=l10 lab=SEL}
C {lab_pin.sym} 20 310 0 1 {name=l11 lab=BLB}
C {lab_pin.sym} 20 280 0 1 {name=l12 lab=VSS}
T {M3 1.0/0.15: as M1, for BLB} 110 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=M4 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1.0*0.29'" as="'1.0*0.29'" pd="'2*(1.0+0.29)'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=DLB}
C {lab_pin.sym} -20 420 0 0 {name=l14 lab=SEL_B}
C {lab_pin.sym} 20 390 0 1 {name=l15 lab=BLB}
C {lab_pin.sym} 20 420 0 1 {name=l16 lab=VDD}
T {M4 1.0/0.15: as M2, for BLB} 110 395 0 0 0.2 0.2 {}
