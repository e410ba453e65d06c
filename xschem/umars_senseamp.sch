v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=DL}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=DLB}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=SAE}
C {ipin.sym} -400 -270 0 0 {name=p4 lab=PCH_B}
C {opin.sym} -400 -240 0 0 {name=p5 lab=Q}
C {opin.sym} -400 -210 0 0 {name=p6 lab=SA_done}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p8 lab=VSS}
T {umars_senseamp: latch-type sense amplifier (NMOS input pair on DL/DLB, tail on SAE).} -400 -420 0 0 0.25 0.25 {}
T {SAE low: OL, OR, XL, XR reset high; Q held by its keeper. SAE high: DL above DLB pulls OL low, Q = 1.} -400 -445 0 0 0.25 0.25 {}
T {SA_done high only when one output has fallen and the other stayed high (NX discharged by M28 or M29).} -400 -470 0 0 0.25 0.25 {}
T {Input pair: four fingers a side (ABBA over BAAB when drawn)} -60 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=XL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=DL}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {M1 2.0/0.5: input finger, 2.0/0.5: four a side (4 um2) put 3 mV of the offset
sigma here (kit Vt mismatch 3.4 mV.um, worse below L = 0.5); more area adds
about 2 fF/um2 to DL at the read bias} 110 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M2 W=2.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 110 0 1 {name=l5 lab=XL}
C {lab_pin.sym} -20 140 0 0 {name=l6 lab=DL}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 140 0 1 {name=l8 lab=VSS}
T {M2 2.0/0.5: input finger, DL side: repeated instance of M1 (own mismatch draw)} 110 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=M3 W=2.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 250 0 1 {name=l9 lab=XL}
C {lab_pin.sym} -20 280 0 0 {name=l10 lab=DL}
C {lab_pin.sym} 20 310 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 20 280 0 1 {name=l12 lab=VSS}
T {M3 2.0/0.5: input finger, DL side: repeated instance of M1 (own mismatch draw)} 110 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M4 W=2.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 390 0 1 {name=l13 lab=XL}
C {lab_pin.sym} -20 420 0 0 {name=l14 lab=DL}
C {lab_pin.sym} 20 450 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 20 420 0 1 {name=l16 lab=VSS}
T {M4 2.0/0.5: input finger, DL side: repeated instance of M1 (own mismatch draw)} 110 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=M5 W=2.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 530 0 1 {name=l17 lab=XR}
C {lab_pin.sym} -20 560 0 0 {name=l18 lab=DLB}
C {lab_pin.sym} 20 590 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 20 560 0 1 {name=l20 lab=VSS}
T {M5 2.0/0.5: input finger, DLB side: as M1} 110 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M6 W=2.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 670 0 1 {name=l21 lab=XR}
C {lab_pin.sym} -20 700 0 0 {name=l22 lab=DLB}
C {lab_pin.sym} 20 730 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 20 700 0 1 {name=l24 lab=VSS}
T {M6 2.0/0.5: input finger, DLB side: repeated instance of M5} 110 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=M7 W=2.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 810 0 1 {name=l25 lab=XR}
C {lab_pin.sym} -20 840 0 0 {name=l26 lab=DLB}
C {lab_pin.sym} 20 870 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 20 840 0 1 {name=l28 lab=VSS}
T {M7 2.0/0.5: input finger, DLB side: repeated instance of M5} 110 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=M8 W=2.0 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 950 0 1 {name=l29 lab=XR}
C {lab_pin.sym} -20 980 0 0 {name=l30 lab=DLB}
C {lab_pin.sym} 20 1010 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 20 980 0 1 {name=l32 lab=VSS}
T {M8 2.0/0.5: input finger, DLB side: repeated instance of M5} 110 955 0 0 0.2 0.2 {}
T {Latch, reset high while SAE is low} 1040 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M9 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'3.0*0.29'" as="'3.0*0.29'" pd="'2*(3.0+0.29)'" ps="'2*(3.0+0.29)'" nrd="'0.29/3.0'" nrs="'0.29/3.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -30 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} 1080 0 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} 1120 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l36 lab=VSS}
T {M9 3.0/0.15: tail finger: two of 3.0 discharge XL/XR fast; 8 um total gained
only 8 ps more and loads SAE} 1210 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 140 0 0 {name=M10 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'3.0*0.29'" as="'3.0*0.29'" pd="'2*(3.0+0.29)'" ps="'2*(3.0+0.29)'" nrd="'0.29/3.0'" nrs="'0.29/3.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 110 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} 1080 140 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} 1120 170 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1120 140 0 1 {name=l40 lab=VSS}
T {M10 3.0/0.15: tail finger: as M9} 1210 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 280 0 0 {name=M11 W=6.0 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'6.0*0.29'" as="'6.0*0.29'" pd="'2*(6.0+0.29)'" ps="'2*(6.0+0.29)'" nrd="'0.29/6.0'" nrs="'0.29/6.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 250 0 1 {name=l41 lab=OL}
C {lab_pin.sym} 1080 280 0 0 {name=l42 lab=OR}
C {lab_pin.sym} 1120 310 0 1 {name=l43 lab=XL}
C {lab_pin.sym} 1120 280 0 1 {name=l44 lab=VSS}
T {M11 6.0/0.2: cross-coupled n: its Vt offset reaches the input at 0.5-0.7x (the
input pair is in triode when it turns on, DL being near VDD); 6.0/0.2 holds it
near 3 mV; longer L raised that factor and slowed the latch} 1210 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 420 0 0 {name=M12 W=6.0 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'6.0*0.29'" as="'6.0*0.29'" pd="'2*(6.0+0.29)'" ps="'2*(6.0+0.29)'" nrd="'0.29/6.0'" nrs="'0.29/6.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 390 0 1 {name=l45 lab=OR}
C {lab_pin.sym} 1080 420 0 0 {name=l46 lab=OL}
C {lab_pin.sym} 1120 450 0 1 {name=l47 lab=XR}
C {lab_pin.sym} 1120 420 0 1 {name=l48 lab=VSS}
T {M12 6.0/0.2: cross-coupled n: as M11} 1210 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 560 0 0 {name=M13 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 590 0 1 {name=l49 lab=OL}
C {lab_pin.sym} 1080 560 0 0 {name=l50 lab=OR}
C {lab_pin.sym} 1120 530 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1120 560 0 1 {name=l52 lab=VDD}
T {M13 1.5/0.15: cross-coupled p: restores the winning side fast, which SA_done
waits for (0.42 wide gave 308 ps to SA_done, 1.5 gives 265 ps at tt); its offset
reaches the input at about 0.03x} 1210 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=M14 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 730 0 1 {name=l53 lab=OR}
C {lab_pin.sym} 1080 700 0 0 {name=l54 lab=OL}
C {lab_pin.sym} 1120 670 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1120 700 0 1 {name=l56 lab=VDD}
T {M14 1.5/0.15: cross-coupled p: as M13} 1210 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 840 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 870 0 1 {name=l57 lab=OL}
C {lab_pin.sym} 1080 840 0 0 {name=l58 lab=SAE}
C {lab_pin.sym} 1120 810 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1120 840 0 1 {name=l60 lab=VDD}
T {M15 0.84/0.15: reset OL high while SAE is low, well inside the precharge time at
ss} 1210 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 980 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 1010 0 1 {name=l61 lab=OR}
C {lab_pin.sym} 1080 980 0 0 {name=l62 lab=SAE}
C {lab_pin.sym} 1120 950 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1120 980 0 1 {name=l64 lab=VDD}
T {M16 0.84/0.15: reset OR: as M15} 1210 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1120 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 1150 0 1 {name=l65 lab=XL}
C {lab_pin.sym} 1080 1120 0 0 {name=l66 lab=SAE}
C {lab_pin.sym} 1120 1090 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1120 1120 0 1 {name=l68 lab=VDD}
T {M17 0.42/0.15: reset XL high: no memory of the last decision in the input-pair
drains; minimum width} 1210 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1260 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 1290 0 1 {name=l69 lab=XR}
C {lab_pin.sym} 1080 1260 0 0 {name=l70 lab=SAE}
C {lab_pin.sym} 1120 1230 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1120 1260 0 1 {name=l72 lab=VDD}
T {M18 0.42/0.15: reset XR: as M17} 1210 1235 0 0 0.2 0.2 {}
T {Data-line precharge and equaliser, on when PCH_B is low} 2140 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 30 0 1 {name=l73 lab=DL}
C {lab_pin.sym} 2180 0 0 0 {name=l74 lab=PCH_B}
C {lab_pin.sym} 2220 -30 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 2220 0 0 1 {name=l76 lab=VDD}
T {M19 0.42/0.15: DL precharge: minimum; DL also returns with its bitline through the
mux: at ss, -40 C, 1.62 V within 5 mV of DLB 0.75 ns after PCH_B falls from a read
and 1.2 ns from a write (3 ns allowed)} 2310 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 140 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 170 0 1 {name=l77 lab=DLB}
C {lab_pin.sym} 2180 140 0 0 {name=l78 lab=PCH_B}
C {lab_pin.sym} 2220 110 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 2220 140 0 1 {name=l80 lab=VDD}
T {M20 0.42/0.15: DLB precharge: as M19} 2310 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 280 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 310 0 1 {name=l81 lab=DL}
C {lab_pin.sym} 2180 280 0 0 {name=l82 lab=PCH_B}
C {lab_pin.sym} 2220 250 0 1 {name=l83 lab=DLB}
C {lab_pin.sym} 2220 280 0 1 {name=l84 lab=VDD}
T {M21 0.42/0.15: DL/DLB equaliser: equal start for each read; minimum} 2310 255 0 0 0.2 0.2 {}
T {Outputs: buffers, SA_done, Q driver and keeper} 3240 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=M22 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.6*0.29'" as="'0.6*0.29'" pd="'2*(0.6+0.29)'" ps="'2*(0.6+0.29)'" nrd="'0.29/0.6'" nrs="'0.29/0.6'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 30 0 1 {name=l85 lab=SL}
C {lab_pin.sym} 3280 0 0 0 {name=l86 lab=OL}
C {lab_pin.sym} 3320 -30 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 3320 0 0 1 {name=l88 lab=VDD}
T {M22 0.6/0.15: OL buffer: OL and OR see the same load whatever Q holds (a NAND
latch on OL/OR gave 22 mV of systematic offset); small, it drives only the SLB
inverter} 3410 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 140 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 110 0 1 {name=l89 lab=SL}
C {lab_pin.sym} 3280 140 0 0 {name=l90 lab=OL}
C {lab_pin.sym} 3320 170 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 3320 140 0 1 {name=l92 lab=VSS}
T {M23 0.42/0.15: OL buffer: with M22 a threshold near 0.8 V, well below the 1.2 V
that the side staying high dips to (SR stays under 20 mV)} 3410 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 280 0 0 {name=M24 W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.6*0.29'" as="'0.6*0.29'" pd="'2*(0.6+0.29)'" ps="'2*(0.6+0.29)'" nrd="'0.29/0.6'" nrs="'0.29/0.6'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 310 0 1 {name=l93 lab=SR}
C {lab_pin.sym} 3280 280 0 0 {name=l94 lab=OR}
C {lab_pin.sym} 3320 250 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 3320 280 0 1 {name=l96 lab=VDD}
T {M24 0.6/0.15: OR buffer: as M22; drives the Q pull-down M35} 3410 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 420 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 390 0 1 {name=l97 lab=SR}
C {lab_pin.sym} 3280 420 0 0 {name=l98 lab=OR}
C {lab_pin.sym} 3320 450 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 3320 420 0 1 {name=l100 lab=VSS}
T {M25 0.42/0.15: OR buffer: as M23} 3410 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 560 0 0 {name=M26 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1.0*0.29'" as="'1.0*0.29'" pd="'2*(1.0+0.29)'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 590 0 1 {name=l101 lab=SLB}
C {lab_pin.sym} 3280 560 0 0 {name=l102 lab=SL}
C {lab_pin.sym} 3320 530 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 3320 560 0 1 {name=l104 lab=VDD}
T {M26 1.0/0.15: SLB inverter: drives the 4 um Q pull-up M34 (low on a read of 1)
at a fanout of about 4} 3410 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 700 0 0 {name=M27 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 670 0 1 {name=l105 lab=SLB}
C {lab_pin.sym} 3280 700 0 0 {name=l106 lab=SL}
C {lab_pin.sym} 3320 730 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 3320 700 0 1 {name=l108 lab=VSS}
T {M27 0.5/0.15: SLB inverter} 3410 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 840 0 0 {name=M28 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 810 0 1 {name=l109 lab=NX}
C {lab_pin.sym} 3280 840 0 0 {name=l110 lab=OR}
C {lab_pin.sym} 3320 870 0 1 {name=l111 lab=OL}
C {lab_pin.sym} 3320 840 0 1 {name=l112 lab=VSS}
T {M28 1.5/0.15: done detector: gate on OR, source on OL, so it conducts only once
OR - OL exceeds a threshold (about 0.6 V) at any common level: a metastable
latch (both near 0.7 V) leaves it off, where a NAND of OL and OR fired; 1.5 wide
discharges NX at once} 3410 815 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 980 0 0 {name=M29 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 950 0 1 {name=l113 lab=NX}
C {lab_pin.sym} 3280 980 0 0 {name=l114 lab=OL}
C {lab_pin.sym} 3320 1010 0 1 {name=l115 lab=OR}
C {lab_pin.sym} 3320 980 0 1 {name=l116 lab=VSS}
T {M29 1.5/0.15: done detector, mirror of M28: loads OL and OR alike} 3410 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1120 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 1150 0 1 {name=l117 lab=NX}
C {lab_pin.sym} 3280 1120 0 0 {name=l118 lab=SAE}
C {lab_pin.sym} 3320 1090 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 3320 1120 0 1 {name=l120 lab=VDD}
T {M30 0.42/0.15: NX precharge while SAE is low: minimum} 3410 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1260 0 0 {name=M31 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 1290 0 1 {name=l121 lab=NX}
C {lab_pin.sym} 3280 1260 0 0 {name=l122 lab=SA_done}
C {lab_pin.sym} 3320 1230 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 3320 1260 0 1 {name=l124 lab=VDD}
T {M31 0.42/0.5: NX keeper: holds NX high against leakage while SAE is high; long,
so M28/M29 win at once} 3410 1235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1400 0 0 {name=M32 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 1430 0 1 {name=l125 lab=SA_done}
C {lab_pin.sym} 3280 1400 0 0 {name=l126 lab=NX}
C {lab_pin.sym} 3320 1370 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 3320 1400 0 1 {name=l128 lab=VDD}
T {M32 2.0/0.15: SA_done driver: into the control's input and 2.2 fF of wire} 3410 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1540 0 0 {name=M33 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1.0*0.29'" as="'1.0*0.29'" pd="'2*(1.0+0.29)'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 1510 0 1 {name=l129 lab=SA_done}
C {lab_pin.sym} 3280 1540 0 0 {name=l130 lab=NX}
C {lab_pin.sym} 3320 1570 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 3320 1540 0 1 {name=l132 lab=VSS}
T {M33 1.0/0.15: SA_done driver} 3410 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1680 0 0 {name=M34 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'4.0*0.29'" as="'4.0*0.29'" pd="'2*(4.0+0.29)'" ps="'2*(4.0+0.29)'" nrd="'0.29/4.0'" nrs="'0.29/4.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 1710 0 1 {name=l133 lab=Q}
C {lab_pin.sym} 3280 1680 0 0 {name=l134 lab=SLB}
C {lab_pin.sym} 3320 1650 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 3320 1680 0 1 {name=l136 lab=VDD}
T {M34 4.0/0.15: Q pull-up: on only on a read of 1; 20 fF to 50% 280 ps after SAE at
tt (budget 300); 8 um with larger buffers gave 250 ps for 16 fJ more a read} 3410 1655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1820 0 0 {name=M35 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1.0*0.29'" as="'1.0*0.29'" pd="'2*(1.0+0.29)'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 1790 0 1 {name=l137 lab=Q}
C {lab_pin.sym} 3280 1820 0 0 {name=l138 lab=SR}
C {lab_pin.sym} 3320 1850 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 3320 1820 0 1 {name=l140 lab=VSS}
T {M35 1.0/0.15: Q pull-down: on only on a read of 0; one stage shorter than the
pull-up, so half as wide is as fast (235 ps)} 3410 1795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1960 0 0 {name=M36 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 1990 0 1 {name=l141 lab=QK}
C {lab_pin.sym} 3280 1960 0 0 {name=l142 lab=Q}
C {lab_pin.sym} 3320 1930 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 3320 1960 0 1 {name=l144 lab=VDD}
T {M36 0.42/0.15: keeper sense inverter: minimum} 3410 1935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 2100 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 2070 0 1 {name=l145 lab=QK}
C {lab_pin.sym} 3280 2100 0 0 {name=l146 lab=Q}
C {lab_pin.sym} 3320 2130 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 3320 2100 0 1 {name=l148 lab=VSS}
T {M37 0.42/0.15: keeper sense inverter: minimum} 3410 2075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 2240 0 0 {name=M38 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 2270 0 1 {name=l149 lab=Q}
C {lab_pin.sym} 3280 2240 0 0 {name=l150 lab=QK}
C {lab_pin.sym} 3320 2210 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 3320 2240 0 1 {name=l152 lab=VDD}
T {M38 0.42/1.0: keeper: long and weak, holds Q between reads (both drivers off
while SAE is low); M34, M35 overpower it} 3410 2215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 2380 0 0 {name=M39 W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3320 2350 0 1 {name=l153 lab=Q}
C {lab_pin.sym} 3280 2380 0 0 {name=l154 lab=QK}
C {lab_pin.sym} 3320 2410 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 3320 2380 0 1 {name=l156 lab=VSS}
T {M39 0.42/1.0: keeper: as M38} 3410 2355 0 0 0.2 0.2 {}
