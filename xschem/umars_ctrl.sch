v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -600 30 0 0 {name=p2 lab=CS_Q}
C {ipin.sym} -600 60 0 0 {name=p3 lab=WE_Q}
C {ipin.sym} -600 90 0 0 {name=p4 lab=RBL}
C {ipin.sym} -600 120 0 0 {name=p5 lab=RWL_FAR}
C {ipin.sym} -600 150 0 0 {name=p6 lab=SAD0}
C {ipin.sym} -600 180 0 0 {name=p7 lab=SAD1}
C {ipin.sym} -600 210 0 0 {name=p8 lab=SAD2}
C {ipin.sym} -600 240 0 0 {name=p9 lab=SAD3}
C {opin.sym} -600 270 0 0 {name=p10 lab=WLEN}
C {opin.sym} -600 300 0 0 {name=p11 lab=RWLEN}
C {opin.sym} -600 330 0 0 {name=p12 lab=PCH_B}
C {opin.sym} -600 360 0 0 {name=p13 lab=EQ_B}
C {opin.sym} -600 390 0 0 {name=p14 lab=SAE}
C {opin.sym} -600 420 0 0 {name=p15 lab=WDEN}
C {opin.sym} -600 510 0 0 {name=p18 lab=K}
C {iopin.sym} -600 450 0 0 {name=p16 lab=VDD}
C {iopin.sym} -600 480 0 0 {name=p17 lab=VSS}
T {umars_ctrl: the self-timed control of one access, in kit standard cells and four transistors of its own} 0 -300 0 0 0.4 0.4 {}
T {A cell with no drive named is the _1 size; it drives one to five gate inputs of this block, a few um away. Loads of the lines are today's, from umars_top and its blocks.} 0 -250 0 0 0.25 0.25 {}
T {matched address delay (R5, R6): a copy of the address flop toggles each cycle; a latch open while CLK is low holds its old state, so ARDY = TQ xor TL rises a flop and a gate after CLK rises and falls a latch and a gate after CLK falls} 0 -80 0 0 0.25 0.25 {}
C {sky130_stdcells/dfxtp_1.sym} 0 0 0 0 {name=xff VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -10 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -90 10 0 0 {name=l2 lab=TQB}
C {lab_pin.sym} 90 -10 0 0 {name=l3 lab=TQ}
T {xff dfxtp_1: copy of the address flop} 100 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 900 0 0 0 {name=xtinv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 860 0 0 0 {name=l4 lab=TQ}
C {lab_pin.sym} 940 0 0 0 {name=l5 lab=TQB}
T {xtinv inv_1: toggle} 1000 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/dlxtn_1.sym} 1800 0 0 0 {name=xlat VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1710 -10 0 0 {name=l6 lab=TQ}
C {lab_pin.sym} 1710 10 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 1890 -10 0 0 {name=l8 lab=TL}
T {xlat dlxtn_1: old state, open while CLK is low} 1900 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 2700 0 0 0 {name=xxor VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2640 -20 0 0 {name=l9 lab=TQ}
C {lab_pin.sym} 2640 20 0 0 {name=l10 lab=TL}
C {lab_pin.sym} 2760 0 0 0 {name=l11 lab=ARDY}
C {sky130_stdcells/inv_1.sym} 3600 0 0 0 {name=xld0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3560 0 0 0 {name=l12 lab=ARDY}
C {lab_pin.sym} 3640 0 0 0 {name=l13 lab=LD0}
T {xld0 inv_1: load on ARDY as a select line's first gates, so that ARDY settles no sooner than SEL} 3700 -10 0 0 0.2 0.2 {}
T {start and access latch (R4): SB = !(ARDY & CS_Q & !DONE & !R); ACT, a NAND pair, reset-dominant. R: the trip on reads (R1), CLK low on writes, the guard; CLK low never cuts a read (R8)} 0 220 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 0 300 0 0 {name=xcb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 300 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 40 300 0 0 {name=l15 lab=CLKB}
T {xcb inv_1: ends a write at CLK low, arms the guard} 100 290 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 900 300 0 0 {name=xweb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 860 300 0 0 {name=l16 lab=WE_Q}
C {lab_pin.sym} 940 300 0 0 {name=l17 lab=WEB}
C {sky130_stdcells/nand4_1.sym} 1800 300 0 0 {name=xs VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1740 240 0 0 {name=l18 lab=ARDY}
C {lab_pin.sym} 1740 280 0 0 {name=l19 lab=CS_Q}
C {lab_pin.sym} 1740 320 0 0 {name=l20 lab=DONEB}
C {lab_pin.sym} 1740 360 0 0 {name=l21 lab=RB}
C {lab_pin.sym} 1860 300 0 0 {name=l22 lab=SB}
C {sky130_stdcells/nand2_1.sym} 2700 300 0 0 {name=xact VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2640 280 0 0 {name=l23 lab=SB}
C {lab_pin.sym} 2640 320 0 0 {name=l24 lab=ACTX}
C {lab_pin.sym} 2760 300 0 0 {name=l25 lab=ACT}
C {sky130_stdcells/nand2_1.sym} 3600 300 0 0 {name=xactx VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3540 280 0 0 {name=l26 lab=RB}
C {lab_pin.sym} 3540 320 0 0 {name=l27 lab=ACT}
C {lab_pin.sym} 3660 300 0 0 {name=l28 lab=ACTX}
C {sky130_stdcells/nand2_1.sym} 0 600 0 0 {name=xm1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 580 0 0 {name=l29 lab=TRIPD}
C {lab_pin.sym} -60 620 0 0 {name=l30 lab=WEB}
C {lab_pin.sym} 60 600 0 0 {name=l31 lab=M1}
T {xm1 nand2_1: read ends at the trip} 100 590 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 900 600 0 0 {name=xm2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 580 0 0 {name=l32 lab=CLKB}
C {lab_pin.sym} 840 620 0 0 {name=l33 lab=WE_Q}
C {lab_pin.sym} 960 600 0 0 {name=l34 lab=M2}
T {xm2 nand2_1: write ends at CLK low} 1000 590 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 1800 600 0 0 {name=xr VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1740 560 0 0 {name=l35 lab=M1}
C {lab_pin.sym} 1740 600 0 0 {name=l36 lab=M2}
C {lab_pin.sym} 1740 640 0 0 {name=l37 lab=GB}
C {lab_pin.sym} 1860 600 0 0 {name=l38 lab=R}
C {sky130_stdcells/inv_1.sym} 2700 600 0 0 {name=xrb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2660 600 0 0 {name=l39 lab=R}
C {lab_pin.sym} 2740 600 0 0 {name=l40 lab=RB}
T {RBL detector: an inverter of its own with its threshold above VDD/2 (a wide pull-up on a narrow pull-down), its input the only gate on RBL, TRIP drives the three gates of the loop, TRIPD (two inverters on) the slower ends} 0 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MDP W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'4.5*0.29'" as="'4.5*0.29'" pd="'2*(4.5+0.29)'" ps="'2*(4.5+0.29)'" nrd="'0.29/4.5'" nrs="'0.29/4.5'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 930 0 0 {name=l41 lab=TRIP}
C {lab_pin.sym} 20 870 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l43 lab=RBL}
C {lab_pin.sym} 20 900 0 0 {name=l44 lab=VDD}
T {MDP 4.5/0.15: detector pull-up, wide: with MDN a threshold above VDD/2 (0.92 V at 3.0/0.15, dc run of the pair); lifts TRIP into its loads (about 30 fF) within a few tens of ps. 4.5 for 3.0 took 13 ps off RBL at 50% to the far end's fall and raised the lowest RBL from -0.18 to -0.14 V (scratch read runs at tt). A low-threshold 2.0/0.35 pfet held the threshold at 0.58 VDD at every corner but lifted TRIP 35 ps later} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MDN W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.6*0.29'" as="'0.6*0.29'" pd="'2*(0.6+0.29)'" ps="'2*(0.6+0.29)'" nrd="'0.29/0.6'" nrs="'0.29/0.6'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 870 0 0 {name=l45 lab=TRIP}
C {lab_pin.sym} 920 930 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 880 900 0 0 {name=l47 lab=RBL}
C {lab_pin.sym} 920 900 0 0 {name=l48 lab=VSS}
T {MDN 0.6/0.15: detector pull-down, narrow: sets the threshold above VDD/2 and pulls TRIP down as RBL is restored, which DONE waits for; RBL carries this detector and the kill detector (MKNR, MKPR)} 960 880 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1800 900 0 0 {name=xtd VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1760 900 0 0 {name=l49 lab=TRIP}
C {lab_pin.sym} 1840 900 0 0 {name=l50 lab=TRIPN}
C {sky130_stdcells/inv_1.sym} 2700 900 0 0 {name=xtd2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2660 900 0 0 {name=l51 lab=TRIPN}
C {lab_pin.sym} 2740 900 0 0 {name=l52 lab=TRIPD}
T {xtd2 inv_1: TRIP for the ends that are not in the loop: reset, end, done clear, guard} 2800 890 0 0 0.2 0.2 {}
T {Enables. WLEN = ACT & !(TRIP & read): on a read the trip ends the wordline in one gate (R1); on a write WLEN follows ACT. RWLEN = ACT & !TRIP ends the replica wordline at the trip on reads and writes (R12)} 0 1120 0 0 0.25 0.25 {}
C {sky130_stdcells/a21oi_4.sym} 0 1200 0 0 {name=xwlen VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -80 1160 0 0 {name=l53 lab=TRIP}
C {lab_pin.sym} -80 1200 0 0 {name=l54 lab=WEB}
C {lab_pin.sym} -80 1240 0 0 {name=l55 lab=ACTX}
C {lab_pin.sym} 80 1200 0 0 {name=l56 lab=WLEN}
T {xwlen a21oi_4: drives WLEN: the enables of the two predecoders (2 x 8 um of gate, about 25 fF) and 20 um of wire (3 fF)} 100 1190 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2700 1200 0 0 {name=xrwlen VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2640 1180 0 0 {name=l57 lab=ACTX}
C {lab_pin.sym} 2640 1220 0 0 {name=l58 lab=TRIP}
C {lab_pin.sym} 2760 1200 0 0 {name=l59 lab=RWLEN}
T {xrwlen nor2_1: drives the replica wordline's first stage (about 1.5 fF) and 20 um of wire (3 fF)} 2800 1190 0 0 0.2 0.2 {}
T {Write tail, switched on writes only: WT0 = !(ACT & WE_Q), WT1 one delay cell later; WDEN = !WT0 | !WT1 starts with WLEN and ends one delay cell (about twice the row decoder's fall) after CLK low ends ACT; TAILB = !WDEN keeps precharge off until then (R7)} 0 1420 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 0 1500 0 0 {name=xwt0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1480 0 0 {name=l60 lab=ACT}
C {lab_pin.sym} -60 1520 0 0 {name=l61 lab=WE_Q}
C {lab_pin.sym} 60 1500 0 0 {name=l62 lab=WT0}
C {sky130_stdcells/dlygate4sd3_1.sym} 900 1500 0 0 {name=xwt1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 860 1500 0 0 {name=l63 lab=WT0}
C {lab_pin.sym} 940 1500 0 0 {name=l64 lab=WT1}
C {sky130_stdcells/nand2_2.sym} 1800 1500 0 0 {name=xwden VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1740 1480 0 0 {name=l65 lab=WT0}
C {lab_pin.sym} 1740 1520 0 0 {name=l66 lab=WT1}
C {lab_pin.sym} 1860 1500 0 0 {name=l67 lab=WDEN}
T {xwden nand2_2: drives four write drivers' enables (4 x 2.52 um, about 16 fF, the strong and the weak enables' NAND2) and 50 um of wire (7.5 fF)} 1900 1490 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2700 1500 0 0 {name=xtl VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2660 1500 0 0 {name=l68 lab=WDEN}
C {lab_pin.sym} 2740 1500 0 0 {name=l69 lab=TAILB}
T {End: END = TRIP & ((tail over & RWL's far end low & (write | all four SA_done)) | guard): precharge restarts only after RWL's far end is low and every latch has resolved (R7)} 0 1720 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 0 1800 0 0 {name=xrwl VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1800 0 0 {name=l70 lab=RWL_FAR}
C {lab_pin.sym} 40 1800 0 0 {name=l71 lab=RWLLOW}
C {sky130_stdcells/nand4_1.sym} 900 1800 0 0 {name=xsa VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 1740 0 0 {name=l72 lab=SAD0}
C {lab_pin.sym} 840 1780 0 0 {name=l73 lab=SAD1}
C {lab_pin.sym} 840 1820 0 0 {name=l74 lab=SAD2}
C {lab_pin.sym} 840 1860 0 0 {name=l75 lab=SAD3}
C {lab_pin.sym} 960 1800 0 0 {name=l76 lab=SADALLB}
C {sky130_stdcells/nand2_1.sym} 1800 1800 0 0 {name=xok VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1740 1780 0 0 {name=l77 lab=WEB}
C {lab_pin.sym} 1740 1820 0 0 {name=l78 lab=SADALLB}
C {lab_pin.sym} 1860 1800 0 0 {name=l79 lab=OKS}
C {sky130_stdcells/nand3_1.sym} 2700 1800 0 0 {name=xe1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2640 1760 0 0 {name=l80 lab=TAILB}
C {lab_pin.sym} 2640 1800 0 0 {name=l81 lab=RWLLOW}
C {lab_pin.sym} 2640 1840 0 0 {name=l82 lab=OKS}
C {lab_pin.sym} 2760 1800 0 0 {name=l83 lab=E1}
C {sky130_stdcells/nand2_1.sym} 3600 1800 0 0 {name=xem VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3540 1780 0 0 {name=l84 lab=E1}
C {lab_pin.sym} 3540 1820 0 0 {name=l85 lab=GB}
C {lab_pin.sym} 3660 1800 0 0 {name=l86 lab=EM}
C {sky130_stdcells/nand2_1.sym} 0 2100 0 0 {name=xen VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 2080 0 0 {name=l87 lab=TRIPD}
C {lab_pin.sym} -60 2120 0 0 {name=l88 lab=EM}
C {lab_pin.sym} 60 2100 0 0 {name=l89 lab=ENDB}
C {sky130_stdcells/inv_1.sym} 900 2100 0 0 {name=xeni VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 860 2100 0 0 {name=l90 lab=ENDB}
C {lab_pin.sym} 940 2100 0 0 {name=l91 lab=END}
T {DONE (a NOR pair), set at END, cleared once ARDY is low and RBL is restored: cleared only after ARDY has fallen, so no second start in the cycle (R4)} 0 2250 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_1.sym} 0 2400 0 0 {name=xrd VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 2380 0 0 {name=l92 lab=ARDY}
C {lab_pin.sym} -60 2420 0 0 {name=l93 lab=TRIP}
C {lab_pin.sym} 60 2400 0 0 {name=l94 lab=RD}
C {sky130_stdcells/nor2_1.sym} 900 2400 0 0 {name=xt3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 2380 0 0 {name=l95 lab=RD}
C {lab_pin.sym} 840 2420 0 0 {name=l96 lab=DONEB}
C {lab_pin.sym} 960 2400 0 0 {name=l97 lab=T3}
C {sky130_stdcells/nor2_1.sym} 1800 2400 0 0 {name=xdn VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1740 2380 0 0 {name=l98 lab=END}
C {lab_pin.sym} 1740 2420 0 0 {name=l99 lab=T3}
C {lab_pin.sym} 1860 2400 0 0 {name=l100 lab=DONEB}
T {SAE = TRIP & RDEN, RDEN = read & !DONE (T3 is DONE but while it clears, when TRIP is low already): two gates from the detector} 0 2620 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_1.sym} 0 2700 0 0 {name=xrden VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 2680 0 0 {name=l101 lab=WE_Q}
C {lab_pin.sym} -60 2720 0 0 {name=l102 lab=T3}
C {lab_pin.sym} 60 2700 0 0 {name=l103 lab=RDEN}
T {xrden nor2_1: read and not done, ready before the trip} 100 2690 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_4.sym} 900 2700 0 0 {name=xsae1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 2680 0 0 {name=l104 lab=TRIP}
C {lab_pin.sym} 840 2720 0 0 {name=l105 lab=RDEN}
C {lab_pin.sym} 960 2700 0 0 {name=l106 lab=SAEB}
C {sky130_stdcells/inv_8.sym} 1800 2700 0 0 {name=xsae2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1760 2700 0 0 {name=l107 lab=SAEB}
C {lab_pin.sym} 1840 2700 0 0 {name=l108 lab=SAE}
T {xsae1 nand2_4: drives xsae2's 13 um of gate; TRIP to SAE at 50% was 200 ps with a nand2_2 (scratch read run at tt)} 1000 2760 0 0 0.2 0.2 {}
T {xsae2 inv_8: drives four sense-amplifier tails (about 14 fF each) and the line across the slices (about 9 fF): about 65 fF} 1900 2690 0 0 0.2 0.2 {}
T {Precharge off while ACT, or TRIP & !DONE, or the write tail (R7)} 0 2920 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 0 3000 0 0 {name=xp1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 2980 0 0 {name=l109 lab=TRIPD}
C {lab_pin.sym} -60 3020 0 0 {name=l110 lab=DONEB}
C {lab_pin.sym} 60 3000 0 0 {name=l111 lab=P1}
C {sky130_stdcells/nand3_1.sym} 900 3000 0 0 {name=xp2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 2960 0 0 {name=l112 lab=ACTX}
C {lab_pin.sym} 840 3000 0 0 {name=l113 lab=P1}
C {lab_pin.sym} 840 3040 0 0 {name=l114 lab=TAILB}
C {lab_pin.sym} 960 3000 0 0 {name=l115 lab=POFF}
C {sky130_stdcells/inv_2.sym} 1800 3000 0 0 {name=xp3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1760 3000 0 0 {name=l116 lab=POFF}
C {lab_pin.sym} 1840 3000 0 0 {name=l117 lab=POFFB}
T {xp3 inv_2: drives the two line drivers (about 14 fF)} 1900 2990 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_4.sym} 2700 3000 0 0 {name=xp4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2660 3000 0 0 {name=l118 lab=POFFB}
C {lab_pin.sym} 2740 3000 0 0 {name=l119 lab=PCH_B}
T {xp4 inv_4: drives 34 bitline precharge gates, 4 data-line precharge groups and the line (about 55 fF); its fall restores the bitlines, not on the access path} 2800 2990 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 3600 3000 0 0 {name=xq4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 3560 3000 0 0 {name=l120 lab=POFFB}
C {lab_pin.sym} 3640 3000 0 0 {name=l121 lab=EQ_B}
T {xq4 inv_2: drives 17 equaliser gates and the line (about 20 fF)} 3700 2990 0 0 0.2 0.2 {}
T {Guard: a read stuck with CLK low (a power-up state whose latches never resolve) is ended when CLK has been low, the trip seen and DONE clear for about 2 ns; the slow node moves only in that state, so a normal cycle pays nothing for it} 0 3220 0 0 0.25 0.25 {}
C {sky130_stdcells/nand4_1.sym} 0 3300 0 0 {name=xg0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 3240 0 0 {name=l122 lab=CLKB}
C {lab_pin.sym} -60 3280 0 0 {name=l123 lab=TRIPD}
C {lab_pin.sym} -60 3320 0 0 {name=l124 lab=DONEB}
C {lab_pin.sym} -60 3360 0 0 {name=l125 lab=WEB}
C {lab_pin.sym} 60 3300 0 0 {name=l126 lab=G0}
C {sky130_fd_pr/pfet_01v8.sym} 900 3300 0 0 {name=MGP W=0.42 L=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 3330 0 0 {name=l127 lab=G1}
C {lab_pin.sym} 920 3270 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 880 3300 0 0 {name=l129 lab=G0}
C {lab_pin.sym} 920 3300 0 0 {name=l130 lab=VDD}
T {MGP 0.42/4.0: slow pull-up: charges G1 in about 2 ns at tt} 960 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 3300 0 0 {name=MGN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 3270 0 0 {name=l131 lab=G1}
C {lab_pin.sym} 1370 3330 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 1330 3300 0 0 {name=l133 lab=G0}
C {lab_pin.sym} 1370 3300 0 0 {name=l134 lab=VSS}
T {MGN 0.42/0.15: resets G1 at once} 1410 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3300 0 0 {name=MGC W=1.0 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'1.0*0.29'" as="'1.0*0.29'" pd="'2*(1.0+0.29)'" ps="'2*(1.0+0.29)'" nrd="'0.29/1.0'" nrs="'0.29/1.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 3270 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1820 3330 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 1780 3300 0 0 {name=l137 lab=G1}
C {lab_pin.sym} 1820 3300 0 0 {name=l138 lab=VSS}
T {MGC 1.0/1.0: gate capacitance on G1 (about 9 fF)} 1860 3280 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2700 3300 0 0 {name=xg2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2660 3300 0 0 {name=l139 lab=G1}
C {lab_pin.sym} 2740 3300 0 0 {name=l140 lab=GB}
T {Kill: K = NOR(RBL, WE_Q), a second detector on RBL that ends a read's wordline in the high predecoder (umars_predec, MKS and MKK) one stage after the trip; writes keep their wordline to CLK low} 0 4850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5000 0 0 {name=MKPW W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'3.0*0.29'" as="'3.0*0.29'" pd="'2*(3.0+0.29)'" ps="'2*(3.0+0.29)'" nrd="'0.29/3.0'" nrs="'0.29/3.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 5030 0 0 {name=lMKPW_d lab=KM}
C {lab_pin.sym} 20 4970 0 0 {name=lMKPW_s lab=VDD}
C {lab_pin.sym} -20 5000 0 0 {name=lMKPW_g lab=WE_Q}
C {lab_pin.sym} 20 5000 0 0 {name=lMKPW_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 5000 0 0 {name=MKPR W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'3.0*0.29'" as="'3.0*0.29'" pd="'2*(3.0+0.29)'" ps="'2*(3.0+0.29)'" nrd="'0.29/3.0'" nrs="'0.29/3.0'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 5030 0 0 {name=lMKPR_d lab=K}
C {lab_pin.sym} 320 4970 0 0 {name=lMKPR_s lab=KM}
C {lab_pin.sym} 280 5000 0 0 {name=lMKPR_g lab=RBL}
C {lab_pin.sym} 320 5000 0 0 {name=lMKPR_b lab=VDD}
T {MKPW, MKPR 3.0/0.15: series pull-up, with MKNR a threshold near VDD/2; lifts K (about 16 fF: MKS, four MKK, 20 um of wire) in about 40 ps} 0 5060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 5000 0 0 {name=MKNR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 4970 0 0 {name=lMKNR_d lab=K}
C {lab_pin.sym} 920 5030 0 0 {name=lMKNR_s lab=VSS}
C {lab_pin.sym} 880 5000 0 0 {name=lMKNR_g lab=RBL}
C {lab_pin.sym} 920 5000 0 0 {name=lMKNR_b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 5000 0 0 {name=MKNW W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'0.42*0.29'" as="'0.42*0.29'" pd="'2*(0.42+0.29)'" ps="'2*(0.42+0.29)'" nrd="'0.29/0.42'" nrs="'0.29/0.42'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 4970 0 0 {name=lMKNW_d lab=K}
C {lab_pin.sym} 1220 5030 0 0 {name=lMKNW_s lab=VSS}
C {lab_pin.sym} 1180 5000 0 0 {name=lMKNW_g lab=WE_Q}
C {lab_pin.sym} 1220 5000 0 0 {name=lMKNW_b lab=VSS}
T {MKNR, MKNW 0.42/0.15: pull-downs at the least width: K falls as RBL is restored, or stays low on a write} 900 5060 0 0 0.2 0.2 {}
