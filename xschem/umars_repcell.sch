v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=RBL}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=RWL}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=VSS}
T {umars_repcell: the bitcell's read path, access in series with a pull-down whose gate is held at VDD,} -600 -560 0 0 0.2 0.2 {}
T {so that I_rep tracks I_read. Same devices and junctions as umars_bitcell; RWL sees one access gate.} -600 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=RBL}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=RWL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {M1 access 0.42/1.0: as the bitcell's M1; its drain on RBL has the bitcell's access drain junction} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=N1}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {M2 pull-down 0.42/0.6: as the bitcell's M3, gate at VDD as a reading cell's QB} 60 180 0 0 0.2 0.2 {}
