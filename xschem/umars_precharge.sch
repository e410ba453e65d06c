v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=PCH_B}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=EQ_B}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=VDD}
T {umars_precharge: one column's bitline precharge (PCH_B) and equaliser (EQ_B), both on when low.} -400 -330 0 0 0.25 0.25 {}
T {Load: about 43 fF a bitline (16 cells, wire and the mux).} -400 -355 0 0 0.25 0.25 {}
T {Bitline precharge and equaliser, on when low} -60 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PCH_B}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {M1 0.42/0.15: BL pull-up: minimum: at ss, -40 C, 1.62 V a 0.39 V read swing is
within 10 mV of VDD 0.2 ns after PCH_B falls, and a written bitline from 0 V
1.8 ns after (mux on; 3 ns allowed); 0.6 took 1.2 ns for 43% more PCH_B load} 110 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=BLB}
C {lab_pin.sym} -20 140 0 0 {name=l6 lab=PCH_B}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=VDD}
T {M2 0.42/0.15: BLB pull-up: as M1} 110 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 310 0 1 {name=l9 lab=BL}
C {lab_pin.sym} -20 280 0 0 {name=l10 lab=EQ_B}
C {lab_pin.sym} 20 250 0 1 {name=l11 lab=BLB}
C {lab_pin.sym} 20 280 0 1 {name=l12 lab=VDD}
T {M3 0.42/0.15: equaliser: minimum width is enough (difference below 10 mV with
M1, M2); own gate EQ_B for the weak-cell test mode} 110 255 0 0 0.2 0.2 {}
