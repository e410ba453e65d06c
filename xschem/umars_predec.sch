v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=A0}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=A1}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=EN}
C {opin.sym} -600 -310 0 0 {name=p4 lab=P0}
C {opin.sym} -600 -280 0 0 {name=p5 lab=P1}
C {opin.sym} -600 -250 0 0 {name=p6 lab=P2}
C {opin.sym} -600 -220 0 0 {name=p7 lab=P3}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=VSS}
T {umars_predec: static CMOS 2-to-4 predecoder gated by EN. Pk = EN and (A1A0 = k): all low while EN is low.} -600 -620 0 0 0.2 0.2 {}
T {Per output a NAND3 (EN at the top of the stack: it arrives last) and an inverter that drives one predecoded} -600 -590 0 0 0.2 0.2 {}
T {line: four umars_wldrv inputs (1.0 um pfet + 1.4 um nfet each, about 15 fF) and 64 um of metal2, about 7.5 fF.} -600 -560 0 0 0.2 0.2 {}
T {Each EN input is 2 um of pfet and 1.2 um of nfet: 4 of them load EN, about 20 fF. The address pins settle before EN rises.} -600 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MA0P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=A0B}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=A0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MA0P 1.0/0.15: A0's complement, drives two NAND3 inputs; off the EN path, settles before EN} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MA0N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=A0B}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=A0}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {MA0N 0.5/0.15: as MA0P, half its width for equal edges} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MA1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1*0.29'" as="'1*0.29'" pd="'2*(1+0.29)'" ps="'2*(1+0.29)'" nrd="'0.29/1'" nrs="'0.29/1'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l10 lab=A1B}
C {lab_pin.sym} -20 400 0 0 {name=l11 lab=A1}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=VDD}
T {MA1P 1.0/0.15: A1's complement, as MA0P} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MA1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.5*0.29'" as="'0.5*0.29'" pd="'2*(0.5+0.29)'" ps="'2*(0.5+0.29)'" nrd="'0.29/0.5'" nrs="'0.29/0.5'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=A1B}
C {lab_pin.sym} 20 630 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l15 lab=A1}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=VSS}
T {MA1N 0.5/0.15: as MA0N} 60 580 0 0 0.2 0.2 {}
T {output P0: A1A0 = 00, inputs A1B A0B} 1100 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MK0PE W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1*2*0.29'" as="'1*2*0.29'" pd="'2*1*(2+0.29)'" ps="'2*1*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=NK0}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=EN}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
T {EN pull-up 2.0/0.15: lifts NK (4.5 um of inverter gate) as EN falls; sized with the stack for energy, every access moves it} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MK0PA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1220 230 0 0 {name=l22 lab=NK0}
C {lab_pin.sym} 1180 200 0 0 {name=l23 lab=A0B}
C {lab_pin.sym} 1220 200 0 0 {name=l24 lab=VDD}
T {address pull-up 0.42/0.15: min; moves only while EN is low, when MK0PE holds NK high} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MK0PB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 370 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1220 430 0 0 {name=l26 lab=NK0}
C {lab_pin.sym} 1180 400 0 0 {name=l27 lab=A1B}
C {lab_pin.sym} 1220 400 0 0 {name=l28 lab=VDD}
T {address pull-up 0.42/0.15: as MK0PA} 1260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MK0NE W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1*1.2*0.29'" as="'1*1.2*0.29'" pd="'2*1*(1.2+0.29)'" ps="'2*1*(1.2+0.29)'" nrd="'0.29/1.2'" nrs="'0.29/1.2'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 570 0 0 {name=l29 lab=NK0}
C {lab_pin.sym} 1220 630 0 0 {name=l30 lab=NK0A}
C {lab_pin.sym} 1180 600 0 0 {name=l31 lab=EN}
C {lab_pin.sym} 1220 600 0 0 {name=l32 lab=VSS}
T {stack of three 1.2/0.15: NK falls into the inverter's 4.5 um of gate} 1260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MK0NA W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1*1.2*0.29'" as="'1*1.2*0.29'" pd="'2*1*(1.2+0.29)'" ps="'2*1*(1.2+0.29)'" nrd="'0.29/1.2'" nrs="'0.29/1.2'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 770 0 0 {name=l33 lab=NK0A}
C {lab_pin.sym} 1220 830 0 0 {name=l34 lab=NK0B}
C {lab_pin.sym} 1180 800 0 0 {name=l35 lab=A0B}
C {lab_pin.sym} 1220 800 0 0 {name=l36 lab=VSS}
T {as MK0NE} 1260 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MK0NB W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1*1.2*0.29'" as="'1*1.2*0.29'" pd="'2*1*(1.2+0.29)'" ps="'2*1*(1.2+0.29)'" nrd="'0.29/1.2'" nrs="'0.29/1.2'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 970 0 0 {name=l37 lab=NK0B}
C {lab_pin.sym} 1220 1030 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1180 1000 0 0 {name=l39 lab=A1B}
C {lab_pin.sym} 1220 1000 0 0 {name=l40 lab=VSS}
T {as MK0NE} 1260 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MK0OP W=3 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1*1.5*0.29'" as="'2*1.5*0.29'" pd="'2*1*(1.5+0.29)'" ps="'2*2*(1.5+0.29)'" nrd="'0.29/3'" nrs="'0.29/3'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1220 1230 0 0 {name=l42 lab=P0}
C {lab_pin.sym} 1180 1200 0 0 {name=l43 lab=NK0}
C {lab_pin.sym} 1220 1200 0 0 {name=l44 lab=VDD}
T {line driver pull-up 3.0/0.15, 2 fingers: the line (about 22 fF); the whole path's delays are beside umars_wldrv's M5} 1260 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MK0ON W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1*1.5*0.29'" as="'1*1.5*0.29'" pd="'2*1*(1.5+0.29)'" ps="'2*1*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1370 0 0 {name=l45 lab=P0}
C {lab_pin.sym} 1220 1430 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1180 1400 0 0 {name=l47 lab=NK0}
C {lab_pin.sym} 1220 1400 0 0 {name=l48 lab=VSS}
T {line driver pull-down 1.5/0.15: half the pull-up, for about equal edges} 1260 1380 0 0 0.2 0.2 {}
T {output P1: A1A0 = 01, inputs A1B A0} 2300 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MK1PE W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1*2*0.29'" as="'1*2*0.29'" pd="'2*1*(2+0.29)'" ps="'2*1*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -30 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 2420 30 0 0 {name=l50 lab=NK1}
C {lab_pin.sym} 2380 0 0 0 {name=l51 lab=EN}
C {lab_pin.sym} 2420 0 0 0 {name=l52 lab=VDD}
T {as MK0PE} 2460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MK1PA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 170 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 2420 230 0 0 {name=l54 lab=NK1}
C {lab_pin.sym} 2380 200 0 0 {name=l55 lab=A0}
C {lab_pin.sym} 2420 200 0 0 {name=l56 lab=VDD}
T {as MK0PA} 2460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=MK1PB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 370 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 2420 430 0 0 {name=l58 lab=NK1}
C {lab_pin.sym} 2380 400 0 0 {name=l59 lab=A1B}
C {lab_pin.sym} 2420 400 0 0 {name=l60 lab=VDD}
T {as MK0PA} 2460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MK1NE W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1*1.2*0.29'" as="'1*1.2*0.29'" pd="'2*1*(1.2+0.29)'" ps="'2*1*(1.2+0.29)'" nrd="'0.29/1.2'" nrs="'0.29/1.2'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 570 0 0 {name=l61 lab=NK1}
C {lab_pin.sym} 2420 630 0 0 {name=l62 lab=NK1A}
C {lab_pin.sym} 2380 600 0 0 {name=l63 lab=EN}
C {lab_pin.sym} 2420 600 0 0 {name=l64 lab=VSS}
T {as MK0NE} 2460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MK1NA W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1*1.2*0.29'" as="'1*1.2*0.29'" pd="'2*1*(1.2+0.29)'" ps="'2*1*(1.2+0.29)'" nrd="'0.29/1.2'" nrs="'0.29/1.2'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 770 0 0 {name=l65 lab=NK1A}
C {lab_pin.sym} 2420 830 0 0 {name=l66 lab=NK1B}
C {lab_pin.sym} 2380 800 0 0 {name=l67 lab=A0}
C {lab_pin.sym} 2420 800 0 0 {name=l68 lab=VSS}
T {as MK0NE} 2460 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=MK1NB W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1*1.2*0.29'" as="'1*1.2*0.29'" pd="'2*1*(1.2+0.29)'" ps="'2*1*(1.2+0.29)'" nrd="'0.29/1.2'" nrs="'0.29/1.2'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 970 0 0 {name=l69 lab=NK1B}
C {lab_pin.sym} 2420 1030 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 2380 1000 0 0 {name=l71 lab=A1B}
C {lab_pin.sym} 2420 1000 0 0 {name=l72 lab=VSS}
T {as MK0NE} 2460 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MK1OP W=3 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1*1.5*0.29'" as="'2*1.5*0.29'" pd="'2*1*(1.5+0.29)'" ps="'2*2*(1.5+0.29)'" nrd="'0.29/3'" nrs="'0.29/3'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1170 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 2420 1230 0 0 {name=l74 lab=P1}
C {lab_pin.sym} 2380 1200 0 0 {name=l75 lab=NK1}
C {lab_pin.sym} 2420 1200 0 0 {name=l76 lab=VDD}
T {as MK0OP} 2460 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1400 0 0 {name=MK1ON W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1*1.5*0.29'" as="'1*1.5*0.29'" pd="'2*1*(1.5+0.29)'" ps="'2*1*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1370 0 0 {name=l77 lab=P1}
C {lab_pin.sym} 2420 1430 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 2380 1400 0 0 {name=l79 lab=NK1}
C {lab_pin.sym} 2420 1400 0 0 {name=l80 lab=VSS}
T {as MK0ON} 2460 1380 0 0 0.2 0.2 {}
T {output P2: A1A0 = 10, inputs A1 A0B} 3500 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MK2PE W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1*2*0.29'" as="'1*2*0.29'" pd="'2*1*(2+0.29)'" ps="'2*1*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 -30 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 3620 30 0 0 {name=l82 lab=NK2}
C {lab_pin.sym} 3580 0 0 0 {name=l83 lab=EN}
C {lab_pin.sym} 3620 0 0 0 {name=l84 lab=VDD}
T {as MK0PE} 3660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 200 0 0 {name=MK2PA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 170 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 3620 230 0 0 {name=l86 lab=NK2}
C {lab_pin.sym} 3580 200 0 0 {name=l87 lab=A0B}
C {lab_pin.sym} 3620 200 0 0 {name=l88 lab=VDD}
T {as MK0PA} 3660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 400 0 0 {name=MK2PB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 370 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 3620 430 0 0 {name=l90 lab=NK2}
C {lab_pin.sym} 3580 400 0 0 {name=l91 lab=A1}
C {lab_pin.sym} 3620 400 0 0 {name=l92 lab=VDD}
T {as MK0PA} 3660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=MK2NE W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1*1.2*0.29'" as="'1*1.2*0.29'" pd="'2*1*(1.2+0.29)'" ps="'2*1*(1.2+0.29)'" nrd="'0.29/1.2'" nrs="'0.29/1.2'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 570 0 0 {name=l93 lab=NK2}
C {lab_pin.sym} 3620 630 0 0 {name=l94 lab=NK2A}
C {lab_pin.sym} 3580 600 0 0 {name=l95 lab=EN}
C {lab_pin.sym} 3620 600 0 0 {name=l96 lab=VSS}
T {as MK0NE} 3660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 800 0 0 {name=MK2NA W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1*1.2*0.29'" as="'1*1.2*0.29'" pd="'2*1*(1.2+0.29)'" ps="'2*1*(1.2+0.29)'" nrd="'0.29/1.2'" nrs="'0.29/1.2'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 770 0 0 {name=l97 lab=NK2A}
C {lab_pin.sym} 3620 830 0 0 {name=l98 lab=NK2B}
C {lab_pin.sym} 3580 800 0 0 {name=l99 lab=A0B}
C {lab_pin.sym} 3620 800 0 0 {name=l100 lab=VSS}
T {as MK0NE} 3660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1000 0 0 {name=MK2NB W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1*1.2*0.29'" as="'1*1.2*0.29'" pd="'2*1*(1.2+0.29)'" ps="'2*1*(1.2+0.29)'" nrd="'0.29/1.2'" nrs="'0.29/1.2'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 970 0 0 {name=l101 lab=NK2B}
C {lab_pin.sym} 3620 1030 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 3580 1000 0 0 {name=l103 lab=A1}
C {lab_pin.sym} 3620 1000 0 0 {name=l104 lab=VSS}
T {as MK0NE} 3660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1200 0 0 {name=MK2OP W=3 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1*1.5*0.29'" as="'2*1.5*0.29'" pd="'2*1*(1.5+0.29)'" ps="'2*2*(1.5+0.29)'" nrd="'0.29/3'" nrs="'0.29/3'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 1170 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 3620 1230 0 0 {name=l106 lab=P2}
C {lab_pin.sym} 3580 1200 0 0 {name=l107 lab=NK2}
C {lab_pin.sym} 3620 1200 0 0 {name=l108 lab=VDD}
T {as MK0OP} 3660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1400 0 0 {name=MK2ON W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1*1.5*0.29'" as="'1*1.5*0.29'" pd="'2*1*(1.5+0.29)'" ps="'2*1*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 1370 0 0 {name=l109 lab=P2}
C {lab_pin.sym} 3620 1430 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 3580 1400 0 0 {name=l111 lab=NK2}
C {lab_pin.sym} 3620 1400 0 0 {name=l112 lab=VSS}
T {as MK0ON} 3660 1380 0 0 0.2 0.2 {}
T {output P3: A1A0 = 11, inputs A1 A0} 4700 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=MK3PE W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1*2*0.29'" as="'1*2*0.29'" pd="'2*1*(2+0.29)'" ps="'2*1*(2+0.29)'" nrd="'0.29/2'" nrs="'0.29/2'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4820 -30 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 4820 30 0 0 {name=l114 lab=NK3}
C {lab_pin.sym} 4780 0 0 0 {name=l115 lab=EN}
C {lab_pin.sym} 4820 0 0 0 {name=l116 lab=VDD}
T {as MK0PE} 4860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 200 0 0 {name=MK3PA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4820 170 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 4820 230 0 0 {name=l118 lab=NK3}
C {lab_pin.sym} 4780 200 0 0 {name=l119 lab=A0}
C {lab_pin.sym} 4820 200 0 0 {name=l120 lab=VDD}
T {as MK0PA} 4860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 400 0 0 {name=MK3PB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4820 370 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 4820 430 0 0 {name=l122 lab=NK3}
C {lab_pin.sym} 4780 400 0 0 {name=l123 lab=A1}
C {lab_pin.sym} 4820 400 0 0 {name=l124 lab=VDD}
T {as MK0PA} 4860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 600 0 0 {name=MK3NE W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1*1.2*0.29'" as="'1*1.2*0.29'" pd="'2*1*(1.2+0.29)'" ps="'2*1*(1.2+0.29)'" nrd="'0.29/1.2'" nrs="'0.29/1.2'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4820 570 0 0 {name=l125 lab=NK3}
C {lab_pin.sym} 4820 630 0 0 {name=l126 lab=NK3A}
C {lab_pin.sym} 4780 600 0 0 {name=l127 lab=EN}
C {lab_pin.sym} 4820 600 0 0 {name=l128 lab=VSS}
T {as MK0NE} 4860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 800 0 0 {name=MK3NA W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1*1.2*0.29'" as="'1*1.2*0.29'" pd="'2*1*(1.2+0.29)'" ps="'2*1*(1.2+0.29)'" nrd="'0.29/1.2'" nrs="'0.29/1.2'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4820 770 0 0 {name=l129 lab=NK3A}
C {lab_pin.sym} 4820 830 0 0 {name=l130 lab=NK3B}
C {lab_pin.sym} 4780 800 0 0 {name=l131 lab=A0}
C {lab_pin.sym} 4820 800 0 0 {name=l132 lab=VSS}
T {as MK0NE} 4860 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1000 0 0 {name=MK3NB W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1*1.2*0.29'" as="'1*1.2*0.29'" pd="'2*1*(1.2+0.29)'" ps="'2*1*(1.2+0.29)'" nrd="'0.29/1.2'" nrs="'0.29/1.2'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4820 970 0 0 {name=l133 lab=NK3B}
C {lab_pin.sym} 4820 1030 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 4780 1000 0 0 {name=l135 lab=A1}
C {lab_pin.sym} 4820 1000 0 0 {name=l136 lab=VSS}
T {as MK0NE} 4860 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1200 0 0 {name=MK3OP W=3 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1*1.5*0.29'" as="'2*1.5*0.29'" pd="'2*1*(1.5+0.29)'" ps="'2*2*(1.5+0.29)'" nrd="'0.29/3'" nrs="'0.29/3'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4820 1170 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 4820 1230 0 0 {name=l138 lab=P3}
C {lab_pin.sym} 4780 1200 0 0 {name=l139 lab=NK3}
C {lab_pin.sym} 4820 1200 0 0 {name=l140 lab=VDD}
T {as MK0OP} 4860 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1400 0 0 {name=MK3ON W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1*1.5*0.29'" as="'1*1.5*0.29'" pd="'2*1*(1.5+0.29)'" ps="'2*1*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4820 1370 0 0 {name=l141 lab=P3}
C {lab_pin.sym} 4820 1430 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 4780 1400 0 0 {name=l143 lab=NK3}
C {lab_pin.sym} 4820 1400 0 0 {name=l144 lab=VSS}
T {as MK0ON} 4860 1380 0 0 0.2 0.2 {}
