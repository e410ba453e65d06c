v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=BL}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=BLB}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=WL}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VSS}
T {umars_bitcell: 6T cell under logic rules. Q on the BL side; Q high = stored 1.} -600 -590 0 0 0.2 0.2 {}
T {Floor plan 3.0 x 4.0 um, rows mirrored: n band of four vertical strips M1 M3 M4 M2 (BL and BLB contacts} -600 -560 0 0 0.2 0.2 {}
T {shared with the next row), 0.52 um well spacing, p band M5 VDD M6 with horizontal channels.} -600 -530 0 0 0.2 0.2 {}
T {Sized together (benches/snm.sp, five corners): I_read 20-40 uA at tt, read SNM, write margin, WL load.} -600 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=BL}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=WL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {M1 access 0.42/1.0: min W; long enough, with M3, for I_read of 33 uA at tt; no longer, to keep the WL load near 2.7 fF a cell} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=BLB}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=QB}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=WL}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {M2 access 0.42/1.0: as M1, the cell is symmetric} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 20 430 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l11 lab=QB}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=VSS}
T {M3 pull-down 0.42/0.6: long, so I_read stays in budget with a short access; still over 1.5x the access: read SNM over 300 mV} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 20 630 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l15 lab=Q}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=VSS}
T {M4 pull-down 0.42/0.6: as M3; a weak pull-down also lowers the trip that a write must reach} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M5 W=0.42 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 20 830 0 0 {name=l18 lab=Q}
C {lab_pin.sym} -20 800 0 0 {name=l19 lab=QB}
C {lab_pin.sym} 20 800 0 0 {name=l20 lab=VDD}
T {M5 pull-up 0.42/0.25: weaker than the access at every corner: write margin 443 mV or more (fs hardest); holds at ff 125 C} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M6 W=0.42 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 970 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=l22 lab=QB}
C {lab_pin.sym} -20 1000 0 0 {name=l23 lab=Q}
C {lab_pin.sym} 20 1000 0 0 {name=l24 lab=VDD}
T {M6 pull-up 0.42/0.25: as M5; at 0.42/0.5 (with a 0.5 um pull-down) the ss read butterfly had a third stable point} 60 980 0 0 0.2 0.2 {}
