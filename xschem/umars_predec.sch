v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=A0}
C {ipin.sym} -600 30 0 0 {name=p2 lab=A1}
C {ipin.sym} -600 60 0 0 {name=p3 lab=EN}
C {opin.sym} -600 90 0 0 {name=p4 lab=P0}
C {opin.sym} -600 120 0 0 {name=p5 lab=P1}
C {opin.sym} -600 150 0 0 {name=p6 lab=P2}
C {opin.sym} -600 180 0 0 {name=p7 lab=P3}
C {ipin.sym} -600 270 0 0 {name=p10 lab=K}
C {iopin.sym} -600 210 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 240 0 0 {name=p9 lab=VSS}
T {umars_predec: 2-to-4 predecoder gated by EN (WLEN): Pk high only when EN is high and A1A0 = k, so idle lines are all low (R6)} 0 -300 0 0 0.4 0.4 {}
T {Each line: a NAND3 of EN and the two address bits (complements from the input inverters), then an inverter onto the predecoded line.} 0 -250 0 0 0.25 0.25 {}
T {Load of a line: 64 um of metal2 along the decoder (7.5 fF) and four wordline-driver inputs (4 x 2.9 um of gate, about 19 fF): about 26 fF.} 0 -220 0 0 0.25 0.25 {}
T {The four NAND3 stacks share one EN foot device: only one stack conducts at a time, and EN then loads WLEN with one nfet and four small pfets, not four of each.} 0 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MA0P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=A0B}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=A0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MA0P 0.84/0.15: input inverter: drives two NAND3 inputs (about 4 fF)} 60 -20 0 0 0.2 0.2 {}
T {MA0N, MA1N 0.42/0.15: input inverters' pull-downs, half the pull-ups for an even edge} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MA0N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=A0B}
C {lab_pin.sym} 20 130 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l7 lab=A0}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MA1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.84*0.29'" as="'0.84*0.29'" pd="'2*(0.84+0.29)'" ps="'2*(0.84+0.29)'" nrd="'0.29/0.84'" nrs="'0.29/0.84'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 30 0 0 {name=l9 lab=A1B}
C {lab_pin.sym} 920 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l11 lab=A1}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=VDD}
T {MA1P 0.84/0.15: input inverter, as MA0P} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MA1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 70 0 0 {name=l13 lab=A1B}
C {lab_pin.sym} 920 130 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 880 100 0 0 {name=l15 lab=A1}
C {lab_pin.sym} 920 100 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MFN W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 lab=FOOT}
C {lab_pin.sym} 1820 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l19 lab=EN}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=VSS}
T {MFN 2.0/0.15: shared EN foot: the bottom of the selected stack (three in series), so twice a stack device} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MK0PE W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 430 0 0 {name=l21 lab=NK0}
C {lab_pin.sym} 20 370 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l23 lab=EN}
C {lab_pin.sym} 20 400 0 0 {name=l24 lab=VDD}
T {MK0PE 1.5/0.15: EN pull-up: lifts NK (about 8 fF) when WLEN falls; on the path from the trip to the wordline's fall} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MK0PA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 430 0 0 {name=l25 lab=NK0}
C {lab_pin.sym} 920 370 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l27 lab=A0B}
C {lab_pin.sym} 920 400 0 0 {name=l28 lab=VDD}
T {MK0PA 0.42/0.15: address pull-up, minimum: it only holds an unselected NK high} 960 380 0 0 0.2 0.2 {}
T {MK0PB 0.42/0.15 as MK0PA; MK0NB 1.0/0.15 as MK0NA (the stack's other address device). Lines 1-3 (MK1*, MK2*, MK3*) repeat line 0's sizes and reasons} 960 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MK0PB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 430 0 0 {name=l29 lab=NK0}
C {lab_pin.sym} 1820 370 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1780 400 0 0 {name=l31 lab=A1B}
C {lab_pin.sym} 1820 400 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MK0NA W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1.0*0.29'" as="'1.0*0.29'" pd="'2*(1.0+0.29)'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 520 0 0 {name=l33 lab=NK0}
C {lab_pin.sym} 20 580 0 0 {name=l34 lab=NK0A}
C {lab_pin.sym} -20 550 0 0 {name=l35 lab=A0B}
C {lab_pin.sym} 20 550 0 0 {name=l36 lab=VSS}
T {MK0NA 1.0/0.15: stack with MFN: NK falls in about 40 ps when EN rises} 60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 550 0 0 {name=MK0NB W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1.0*0.29'" as="'1.0*0.29'" pd="'2*(1.0+0.29)'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 520 0 0 {name=l37 lab=NK0A}
C {lab_pin.sym} 920 580 0 0 {name=l38 lab=FOOT}
C {lab_pin.sym} 880 550 0 0 {name=l39 lab=A1B}
C {lab_pin.sym} 920 550 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MK0OP W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 730 0 0 {name=l41 lab=P0}
C {lab_pin.sym} 20 670 0 0 {name=l42 lab=VP}
C {lab_pin.sym} -20 700 0 0 {name=l43 lab=NK0}
C {lab_pin.sym} 20 700 0 0 {name=l44 lab=VDD}
T {MK0OP 2.0/0.15: line pull-up: the line's rise (about 26 fF), through MKS} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MK0ON W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 670 0 0 {name=l45 lab=P0}
C {lab_pin.sym} 920 730 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 880 700 0 0 {name=l47 lab=NK0}
C {lab_pin.sym} 920 700 0 0 {name=l48 lab=VSS}
T {MK0ON 2.0/0.15: line pull-down, twice the pull-up's strength: the line's fall is on the path from the trip to the wordline's fall} 960 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MK1PE W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 930 0 0 {name=l49 lab=NK1}
C {lab_pin.sym} 20 870 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l51 lab=EN}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=MK1PA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 930 0 0 {name=l53 lab=NK1}
C {lab_pin.sym} 920 870 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 880 900 0 0 {name=l55 lab=A0}
C {lab_pin.sym} 920 900 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MK1PB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 930 0 0 {name=l57 lab=NK1}
C {lab_pin.sym} 1820 870 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1780 900 0 0 {name=l59 lab=A1B}
C {lab_pin.sym} 1820 900 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=MK1NA W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1.0*0.29'" as="'1.0*0.29'" pd="'2*(1.0+0.29)'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1020 0 0 {name=l61 lab=NK1}
C {lab_pin.sym} 20 1080 0 0 {name=l62 lab=NK1A}
C {lab_pin.sym} -20 1050 0 0 {name=l63 lab=A0}
C {lab_pin.sym} 20 1050 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1050 0 0 {name=MK1NB W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1.0*0.29'" as="'1.0*0.29'" pd="'2*(1.0+0.29)'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1020 0 0 {name=l65 lab=NK1A}
C {lab_pin.sym} 920 1080 0 0 {name=l66 lab=FOOT}
C {lab_pin.sym} 880 1050 0 0 {name=l67 lab=A1B}
C {lab_pin.sym} 920 1050 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MK1OP W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1230 0 0 {name=l69 lab=P1}
C {lab_pin.sym} 20 1170 0 0 {name=l70 lab=VP}
C {lab_pin.sym} -20 1200 0 0 {name=l71 lab=NK1}
C {lab_pin.sym} 20 1200 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MK1ON W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1170 0 0 {name=l73 lab=P1}
C {lab_pin.sym} 920 1230 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 880 1200 0 0 {name=l75 lab=NK1}
C {lab_pin.sym} 920 1200 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MK2PE W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1430 0 0 {name=l77 lab=NK2}
C {lab_pin.sym} 20 1370 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l79 lab=EN}
C {lab_pin.sym} 20 1400 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=MK2PA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1430 0 0 {name=l81 lab=NK2}
C {lab_pin.sym} 920 1370 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 880 1400 0 0 {name=l83 lab=A0B}
C {lab_pin.sym} 920 1400 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=MK2PB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1430 0 0 {name=l85 lab=NK2}
C {lab_pin.sym} 1820 1370 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 1780 1400 0 0 {name=l87 lab=A1}
C {lab_pin.sym} 1820 1400 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1550 0 0 {name=MK2NA W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1.0*0.29'" as="'1.0*0.29'" pd="'2*(1.0+0.29)'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1520 0 0 {name=l89 lab=NK2}
C {lab_pin.sym} 20 1580 0 0 {name=l90 lab=NK2A}
C {lab_pin.sym} -20 1550 0 0 {name=l91 lab=A0B}
C {lab_pin.sym} 20 1550 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1550 0 0 {name=MK2NB W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1.0*0.29'" as="'1.0*0.29'" pd="'2*(1.0+0.29)'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1520 0 0 {name=l93 lab=NK2A}
C {lab_pin.sym} 920 1580 0 0 {name=l94 lab=FOOT}
C {lab_pin.sym} 880 1550 0 0 {name=l95 lab=A1}
C {lab_pin.sym} 920 1550 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=MK2OP W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1730 0 0 {name=l97 lab=P2}
C {lab_pin.sym} 20 1670 0 0 {name=l98 lab=VP}
C {lab_pin.sym} -20 1700 0 0 {name=l99 lab=NK2}
C {lab_pin.sym} 20 1700 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1700 0 0 {name=MK2ON W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1670 0 0 {name=l101 lab=P2}
C {lab_pin.sym} 920 1730 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 880 1700 0 0 {name=l103 lab=NK2}
C {lab_pin.sym} 920 1700 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=MK3PE W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'1.5*0.29'" as="'1.5*0.29'" pd="'2*(1.5+0.29)'" ps="'2*(1.5+0.29)'" nrd="'0.29/1.5'" nrs="'0.29/1.5'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1930 0 0 {name=l105 lab=NK3}
C {lab_pin.sym} 20 1870 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} -20 1900 0 0 {name=l107 lab=EN}
C {lab_pin.sym} 20 1900 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 1900 0 0 {name=MK3PA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1930 0 0 {name=l109 lab=NK3}
C {lab_pin.sym} 920 1870 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 880 1900 0 0 {name=l111 lab=A0}
C {lab_pin.sym} 920 1900 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1900 0 0 {name=MK3PB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1930 0 0 {name=l113 lab=NK3}
C {lab_pin.sym} 1820 1870 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 1780 1900 0 0 {name=l115 lab=A1}
C {lab_pin.sym} 1820 1900 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2050 0 0 {name=MK3NA W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1.0*0.29'" as="'1.0*0.29'" pd="'2*(1.0+0.29)'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2020 0 0 {name=l117 lab=NK3}
C {lab_pin.sym} 20 2080 0 0 {name=l118 lab=NK3A}
C {lab_pin.sym} -20 2050 0 0 {name=l119 lab=A0}
C {lab_pin.sym} 20 2050 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 2050 0 0 {name=MK3NB W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1.0*0.29'" as="'1.0*0.29'" pd="'2*(1.0+0.29)'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 2020 0 0 {name=l121 lab=NK3A}
C {lab_pin.sym} 920 2080 0 0 {name=l122 lab=FOOT}
C {lab_pin.sym} 880 2050 0 0 {name=l123 lab=A1}
C {lab_pin.sym} 920 2050 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MK3OP W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2230 0 0 {name=l125 lab=P3}
C {lab_pin.sym} 20 2170 0 0 {name=l126 lab=VP}
C {lab_pin.sym} -20 2200 0 0 {name=l127 lab=NK3}
C {lab_pin.sym} 20 2200 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 2200 0 0 {name=MK3ON W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'2.0*0.29'" as="'2.0*0.29'" pd="'2*(2.0+0.29)'" ps="'2*(2.0+0.29)'" nrd="'0.29/2.0'" nrs="'0.29/2.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 2170 0 0 {name=l129 lab=P3}
C {lab_pin.sym} 920 2230 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 880 2200 0 0 {name=l131 lab=NK3}
C {lab_pin.sym} 920 2200 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=MKS W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'4.0*0.29'" as="'4.0*0.29'" pd="'2*(4.0+0.29)'" ps="'2*(4.0+0.29)'" nrd="'0.29/4.0'" nrs="'0.29/4.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2730 0 0 {name=lMKS_d lab=VP}
C {lab_pin.sym} 20 2670 0 0 {name=lMKS_s lab=VDD}
C {lab_pin.sym} -20 2700 0 0 {name=lMKS_g lab=K}
C {lab_pin.sym} 20 2700 0 0 {name=lMKS_b lab=VDD}
T {MKS 4.0/0.15: kill switch: the four line pull-ups' common source, opened by K at the trip; twice the pull-up's width, so a line rises about 30% slower than from VDD} 60 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2700 0 0 {name=MKK0 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1.2*0.29'" as="'1.2*0.29'" pd="'2*(1.2+0.29)'" ps="'2*(1.2+0.29)'" nrd="'0.29/1.2'" nrs="'0.29/1.2'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 2670 0 0 {name=lMKK0_d lab=P0}
C {lab_pin.sym} 920 2730 0 0 {name=lMKK0_s lab=VSS}
C {lab_pin.sym} 880 2700 0 0 {name=lMKK0_g lab=K}
C {lab_pin.sym} 920 2700 0 0 {name=lMKK0_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2700 0 0 {name=MKK1 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1.2*0.29'" as="'1.2*0.29'" pd="'2*(1.2+0.29)'" ps="'2*(1.2+0.29)'" nrd="'0.29/1.2'" nrs="'0.29/1.2'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 2670 0 0 {name=lMKK1_d lab=P1}
C {lab_pin.sym} 1220 2730 0 0 {name=lMKK1_s lab=VSS}
C {lab_pin.sym} 1180 2700 0 0 {name=lMKK1_g lab=K}
C {lab_pin.sym} 1220 2700 0 0 {name=lMKK1_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2700 0 0 {name=MKK2 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1.2*0.29'" as="'1.2*0.29'" pd="'2*(1.2+0.29)'" ps="'2*(1.2+0.29)'" nrd="'0.29/1.2'" nrs="'0.29/1.2'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 2670 0 0 {name=lMKK2_d lab=P2}
C {lab_pin.sym} 1520 2730 0 0 {name=lMKK2_s lab=VSS}
C {lab_pin.sym} 1480 2700 0 0 {name=lMKK2_g lab=K}
C {lab_pin.sym} 1520 2700 0 0 {name=lMKK2_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2700 0 0 {name=MKK3 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1.2*0.29'" as="'1.2*0.29'" pd="'2*(1.2+0.29)'" ps="'2*(1.2+0.29)'" nrd="'0.29/1.2'" nrs="'0.29/1.2'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 2670 0 0 {name=lMKK3_d lab=P3}
C {lab_pin.sym} 1820 2730 0 0 {name=lMKK3_s lab=VSS}
C {lab_pin.sym} 1780 2700 0 0 {name=lMKK3_g lab=K}
C {lab_pin.sym} 1820 2700 0 0 {name=lMKK3_b lab=VSS}
T {MKK0-3 1.2/0.15: kill pull-downs: K ends a read's line at the trip in one stage (26 fF in about 40 ps), not through EN and the NAND3; with MKS open they fight nothing. Tied off (K at VSS) in the low predecoder.} 900 2800 0 0 0.2 0.2 {}
