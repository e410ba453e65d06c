v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {umars_ctrl: the self-timed control of one access. Kit standard cells (sky130_fd_sc_hd), one supply.} 0 -260 0 0 0.4 0.4 {}
T {Sizes: a cell with no drive named in the rows below is the _1 size: it drives one to five gate inputs of this block, a few um away.} 0 -230 0 0 0.25 0.25 {}
T {Row 1, matched address delay (R5, R6): a copy of the address flop (dfxtp_1, as the logic's flops) toggles every cycle;
a latch open while CLK is low keeps its old state, so ARDY = TQ xor TL rises one flop delay plus one gate after CLK rises,
as the one-hot select does (a flop and a decode gate), and falls with CLK. One inv_4 input (about 9 fF) loads ARDY as the
mux gates and wire load SEL, so ARDY settles with SEL (the first-cut margin, measured in the read bench). Three gates follow before WLEN rises
(the start NAND4, the ACT latch, the WLEN driver) and four more before a wordline does: the margin of R6.} 0 -200 0 0 0.25 0.25 {}
T {Row 2: RBL detector inv_2 (two fingers: a sharp TRIP from a slow replica ramp) for SAE, the ACT reset and the end logic.
Start: SB = !(ARDY & CS_Q & !DONE & !R), one NAND4, taken only once ARDY says that CS_Q and WE_Q have settled (a flop delay).} 0 220 0 0 0.25 0.25 {}
T {Row 3: ACT, the access latch (a NAND pair), reset-dominant since !R also blocks the set: reset by TRIP on reads (R1), by CLK
low (ARDY low) on writes, and by a long CLK low (CLKLD) whatever the state, so no power-up state can hold it. CLK low alone
never cuts a read (R8).} 0 520 0 0 0.25 0.25 {}
T {Row 4: RWLENB = !(ACT & RBL high), a nand2_2 on RBL itself: it ends the replica wordline on reads and writes alike (R12),
through inv_2 into one predecoder. WLEN = !(RWLENB & !(ACT & WE_Q)), a nand2_4 that drives both predecoders' enables (eight
NAND3 inputs and wire): on a read the detector ends the wordline in two gates (R1); on a write WLEN follows ACT. WDEN = WE_Q & (ACT | ACTD1) starts
with WLEN and ends one delay cell after the wordline is told to fall; inv_4 drives four write drivers' gates.} 0 820 0 0 0.25 0.25 {}
T {Row 5: TAIL, ACT stretched by two delay cells (about 0.75 ns at tt, twice the row decoder's fall), keeps precharge off
until every wordline is down (R7) on writes, where the replica wordline has ended already.} 0 1120 0 0 0.25 0.25 {}
T {Row 6: END = TRIP & ((TAIL over & RWL far end low & (write | all four SA_done)) | CLKLD): precharge restarts only
after RWL's far end is low and every latch has resolved (R7); a CLK low longer than any read's remainder ends a read
whose data lines never resolve (a power-up state with precharge off).} 0 1420 0 0 0.25 0.25 {}
T {Row 7: DONE, set-dominant, set at END and cleared by CLK low once RBL is high again: one access a cycle (R4).
SAE = TRIP & read & !DONE: nand3_2 and an inv_8 for four sense-amplifier tails (about 50 fF) and the wire across the slices.} 0 1720 0 0 0.25 0.25 {}
T {Row 8: precharge off while TAIL or (TRIP & !DONE). PCH_B: inv_8 for 34 precharge PMOS gates and their wire;
EQ_B, kept apart for the later test mode, inv_4 for 17 equalisers.} 0 2020 0 0 0.25 0.25 {}
T {Row 9: CLKLD, CLK low for four delay cells (about 1.5 ns at tt), longer than what any read has left at CLK fall.} 0 2320 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 30 0 0 {name=p2 lab=CS_Q}
C {ipin.sym} -400 60 0 0 {name=p3 lab=WE_Q}
C {ipin.sym} -400 90 0 0 {name=p4 lab=RBL}
C {ipin.sym} -400 120 0 0 {name=p5 lab=RWL_FAR}
C {ipin.sym} -400 150 0 0 {name=p6 lab=SAD0}
C {ipin.sym} -400 180 0 0 {name=p7 lab=SAD1}
C {ipin.sym} -400 210 0 0 {name=p8 lab=SAD2}
C {ipin.sym} -400 240 0 0 {name=p9 lab=SAD3}
C {opin.sym} -400 300 0 0 {name=p10 lab=WLEN}
C {opin.sym} -400 330 0 0 {name=p11 lab=RWLEN}
C {opin.sym} -400 360 0 0 {name=p12 lab=PCH_B}
C {opin.sym} -400 390 0 0 {name=p13 lab=EQ_B}
C {opin.sym} -400 420 0 0 {name=p14 lab=SAE}
C {opin.sym} -400 450 0 0 {name=p15 lab=WDEN}
C {iopin.sym} -400 510 0 0 {name=p16 lab=VDD}
C {iopin.sym} -400 540 0 0 {name=p17 lab=VSS}
C {sky130_stdcells/dfxtp_1.sym} 0 0 0 0 {name=xff VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -10 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -90 10 0 0 {name=l2 lab=TQB}
C {lab_pin.sym} 90 -10 0 0 {name=l3 lab=TQ}
C {sky130_stdcells/inv_1.sym} 300 0 0 0 {name=xtinv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 0 0 0 {name=l4 lab=TQ}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=TQB}
C {sky130_stdcells/dlxtn_1.sym} 600 0 0 0 {name=xlat VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 -10 0 0 {name=l6 lab=TQ}
C {lab_pin.sym} 510 10 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} 690 -10 0 0 {name=l8 lab=TL}
C {sky130_stdcells/xor2_1.sym} 900 0 0 0 {name=xxor VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 -20 0 0 {name=l9 lab=TQ}
C {lab_pin.sym} 840 20 0 0 {name=l10 lab=TL}
C {lab_pin.sym} 960 0 0 0 {name=l11 lab=ARDY}
C {sky130_stdcells/inv_1.sym} 1200 0 0 0 {name=xad1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 0 0 0 {name=l12 lab=ARDY}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=ARDYB}
C {sky130_stdcells/inv_4.sym} 1500 0 0 0 {name=xld0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 0 0 0 {name=l14 lab=ARDY}
C {lab_pin.sym} 1540 0 0 0 {name=l15 lab=LD0}
C {sky130_stdcells/inv_2.sym} 0 300 0 0 {name=xdet VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 300 0 0 {name=l16 lab=RBL}
C {lab_pin.sym} 40 300 0 0 {name=l17 lab=TRIP}
C {sky130_stdcells/inv_1.sym} 600 300 0 0 {name=xweb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 300 0 0 {name=l20 lab=WE_Q}
C {lab_pin.sym} 640 300 0 0 {name=l21 lab=WEB}
C {sky130_stdcells/nand4_1.sym} 900 300 0 0 {name=xs VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 240 0 0 {name=l22 lab=ARDY}
C {lab_pin.sym} 840 280 0 0 {name=l23 lab=CS_Q}
C {lab_pin.sym} 840 320 0 0 {name=l24 lab=DONEB}
C {lab_pin.sym} 840 360 0 0 {name=l25 lab=RB}
C {lab_pin.sym} 960 300 0 0 {name=l26 lab=SB}
C {sky130_stdcells/inv_1.sym} 1500 300 0 0 {name=xrwl VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 300 0 0 {name=l28 lab=RWL_FAR}
C {lab_pin.sym} 1540 300 0 0 {name=l29 lab=RWLLOW}
C {sky130_stdcells/nand2_1.sym} 0 600 0 0 {name=xm1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 580 0 0 {name=l30 lab=TRIP}
C {lab_pin.sym} -60 620 0 0 {name=l31 lab=WEB}
C {lab_pin.sym} 60 600 0 0 {name=l32 lab=M1}
C {sky130_stdcells/nand2_1.sym} 300 600 0 0 {name=xm2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 580 0 0 {name=l33 lab=ARDYB}
C {lab_pin.sym} 240 620 0 0 {name=l34 lab=WE_Q}
C {lab_pin.sym} 360 600 0 0 {name=l35 lab=M2}
C {sky130_stdcells/nand3_1.sym} 600 600 0 0 {name=xr VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 560 0 0 {name=l36 lab=M1}
C {lab_pin.sym} 540 600 0 0 {name=l37 lab=M2}
C {lab_pin.sym} 540 640 0 0 {name=l38 lab=CLKLDB}
C {lab_pin.sym} 660 600 0 0 {name=l39 lab=R}
C {sky130_stdcells/inv_1.sym} 900 600 0 0 {name=xrb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 860 600 0 0 {name=l40 lab=R}
C {lab_pin.sym} 940 600 0 0 {name=l41 lab=RB}
C {sky130_stdcells/nand2_1.sym} 1200 600 0 0 {name=xact VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 580 0 0 {name=l43 lab=SB}
C {lab_pin.sym} 1140 620 0 0 {name=l44 lab=ACTX}
C {lab_pin.sym} 1260 600 0 0 {name=l45 lab=ACT}
C {sky130_stdcells/nand2_1.sym} 1500 600 0 0 {name=xactx VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 580 0 0 {name=l42 lab=RB}
C {lab_pin.sym} 1440 620 0 0 {name=l133 lab=ACT}
C {lab_pin.sym} 1560 600 0 0 {name=l134 lab=ACTX}
C {sky130_stdcells/nand2_1.sym} 0 900 0 0 {name=xwr VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 880 0 0 {name=l46 lab=ACT}
C {lab_pin.sym} -60 920 0 0 {name=l47 lab=WE_Q}
C {lab_pin.sym} 60 900 0 0 {name=l135 lab=WRB}
C {sky130_stdcells/nand2_4.sym} 300 900 0 0 {name=xwl1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 880 0 0 {name=l48 lab=RWLENB}
C {lab_pin.sym} 240 920 0 0 {name=l49 lab=WRB}
C {lab_pin.sym} 360 900 0 0 {name=l50 lab=WLEN}
C {sky130_stdcells/nand2_2.sym} 600 900 0 0 {name=xrw1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 880 0 0 {name=l51 lab=ACT}
C {lab_pin.sym} 540 920 0 0 {name=l52 lab=RBL}
C {lab_pin.sym} 660 900 0 0 {name=l53 lab=RWLENB}
C {sky130_stdcells/inv_2.sym} 900 900 0 0 {name=xrw2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 860 900 0 0 {name=l54 lab=RWLENB}
C {lab_pin.sym} 940 900 0 0 {name=l55 lab=RWLEN}
C {sky130_stdcells/o21ai_1.sym} 1200 900 0 0 {name=xwd1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1120 860 0 0 {name=l56 lab=ACT}
C {lab_pin.sym} 1120 900 0 0 {name=l57 lab=ACTD1}
C {lab_pin.sym} 1120 940 0 0 {name=l58 lab=WE_Q}
C {lab_pin.sym} 1280 900 0 0 {name=l59 lab=WDENB}
C {sky130_stdcells/inv_4.sym} 1500 900 0 0 {name=xwd2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 900 0 0 {name=l60 lab=WDENB}
C {lab_pin.sym} 1540 900 0 0 {name=l61 lab=WDEN}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 1200 0 0 {name=xd1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1200 0 0 {name=l62 lab=ACT}
C {lab_pin.sym} 40 1200 0 0 {name=l63 lab=ACTD1}
C {sky130_stdcells/dlygate4sd3_1.sym} 300 1200 0 0 {name=xd2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 1200 0 0 {name=l64 lab=ACTD1}
C {lab_pin.sym} 340 1200 0 0 {name=l65 lab=ACTD2}
C {sky130_stdcells/nor2_1.sym} 600 1200 0 0 {name=xtl VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 1180 0 0 {name=l66 lab=ACT}
C {lab_pin.sym} 540 1220 0 0 {name=l67 lab=ACTD2}
C {lab_pin.sym} 660 1200 0 0 {name=l68 lab=TAILB}
C {sky130_stdcells/nand4_1.sym} 0 1500 0 0 {name=xsa VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1440 0 0 {name=l69 lab=SAD0}
C {lab_pin.sym} -60 1480 0 0 {name=l70 lab=SAD1}
C {lab_pin.sym} -60 1520 0 0 {name=l71 lab=SAD2}
C {lab_pin.sym} -60 1560 0 0 {name=l72 lab=SAD3}
C {lab_pin.sym} 60 1500 0 0 {name=l73 lab=SADALLB}
C {sky130_stdcells/nand2_1.sym} 300 1500 0 0 {name=xok VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 1480 0 0 {name=l74 lab=WEB}
C {lab_pin.sym} 240 1520 0 0 {name=l75 lab=SADALLB}
C {lab_pin.sym} 360 1500 0 0 {name=l76 lab=OKS}
C {sky130_stdcells/nand3_1.sym} 600 1500 0 0 {name=xe1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 1460 0 0 {name=l77 lab=TAILB}
C {lab_pin.sym} 540 1500 0 0 {name=l78 lab=RWLLOW}
C {lab_pin.sym} 540 1540 0 0 {name=l79 lab=OKS}
C {lab_pin.sym} 660 1500 0 0 {name=l80 lab=E1}
C {sky130_stdcells/nand2_1.sym} 900 1500 0 0 {name=xem VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 1480 0 0 {name=l81 lab=E1}
C {lab_pin.sym} 840 1520 0 0 {name=l82 lab=CLKLDB}
C {lab_pin.sym} 960 1500 0 0 {name=l83 lab=EM}
C {sky130_stdcells/nand2_1.sym} 1200 1500 0 0 {name=xen VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 1480 0 0 {name=l84 lab=TRIP}
C {lab_pin.sym} 1140 1520 0 0 {name=l85 lab=EM}
C {lab_pin.sym} 1260 1500 0 0 {name=l86 lab=ENDB}
C {sky130_stdcells/inv_1.sym} 1500 1500 0 0 {name=xeni VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 1500 0 0 {name=l87 lab=ENDB}
C {lab_pin.sym} 1540 1500 0 0 {name=l88 lab=END}
C {sky130_stdcells/nor2_1.sym} 0 1800 0 0 {name=xrd VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1780 0 0 {name=l89 lab=CLK}
C {lab_pin.sym} -60 1820 0 0 {name=l90 lab=TRIP}
C {lab_pin.sym} 60 1800 0 0 {name=l91 lab=RD}
C {sky130_stdcells/nor2_1.sym} 300 1800 0 0 {name=xt3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 1780 0 0 {name=l92 lab=RD}
C {lab_pin.sym} 240 1820 0 0 {name=l93 lab=DONEB}
C {lab_pin.sym} 360 1800 0 0 {name=l94 lab=T3}
C {sky130_stdcells/nor2_1.sym} 600 1800 0 0 {name=xdn VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 1780 0 0 {name=l95 lab=END}
C {lab_pin.sym} 540 1820 0 0 {name=l96 lab=T3}
C {lab_pin.sym} 660 1800 0 0 {name=l97 lab=DONEB}
C {sky130_stdcells/nand3_2.sym} 900 1800 0 0 {name=xsae1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 840 1760 0 0 {name=l98 lab=TRIP}
C {lab_pin.sym} 840 1800 0 0 {name=l99 lab=WEB}
C {lab_pin.sym} 840 1840 0 0 {name=l100 lab=DONEB}
C {lab_pin.sym} 960 1800 0 0 {name=l101 lab=SAEB}
C {sky130_stdcells/inv_8.sym} 1200 1800 0 0 {name=xsae2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 1800 0 0 {name=l102 lab=SAEB}
C {lab_pin.sym} 1240 1800 0 0 {name=l103 lab=SAE}
C {sky130_stdcells/nand2_1.sym} 0 2100 0 0 {name=xp1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 2080 0 0 {name=l104 lab=TRIP}
C {lab_pin.sym} -60 2120 0 0 {name=l105 lab=DONEB}
C {lab_pin.sym} 60 2100 0 0 {name=l106 lab=P1}
C {sky130_stdcells/nand2_1.sym} 300 2100 0 0 {name=xp2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 2080 0 0 {name=l107 lab=TAILB}
C {lab_pin.sym} 240 2120 0 0 {name=l108 lab=P1}
C {lab_pin.sym} 360 2100 0 0 {name=l109 lab=POFF}
C {sky130_stdcells/inv_2.sym} 600 2100 0 0 {name=xp3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 2100 0 0 {name=l110 lab=POFF}
C {lab_pin.sym} 640 2100 0 0 {name=l111 lab=POFFB}
C {sky130_stdcells/inv_8.sym} 900 2100 0 0 {name=xp4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 860 2100 0 0 {name=l112 lab=POFFB}
C {lab_pin.sym} 940 2100 0 0 {name=l113 lab=PCH_B}
C {sky130_stdcells/inv_1.sym} 1200 2100 0 0 {name=xq3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 2100 0 0 {name=l114 lab=POFF}
C {lab_pin.sym} 1240 2100 0 0 {name=l115 lab=EQFB}
C {sky130_stdcells/inv_4.sym} 1500 2100 0 0 {name=xq4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1460 2100 0 0 {name=l116 lab=EQFB}
C {lab_pin.sym} 1540 2100 0 0 {name=l117 lab=EQ_B}
C {sky130_stdcells/inv_1.sym} 0 2400 0 0 {name=xcb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 2400 0 0 {name=l118 lab=CLK}
C {lab_pin.sym} 40 2400 0 0 {name=l119 lab=CLKB}
C {sky130_stdcells/dlygate4sd3_1.sym} 300 2400 0 0 {name=xc1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 260 2400 0 0 {name=l120 lab=CLKB}
C {lab_pin.sym} 340 2400 0 0 {name=l121 lab=CB1}
C {sky130_stdcells/dlygate4sd3_1.sym} 600 2400 0 0 {name=xc2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 2400 0 0 {name=l122 lab=CB1}
C {lab_pin.sym} 640 2400 0 0 {name=l123 lab=CB2}
C {sky130_stdcells/dlygate4sd3_1.sym} 900 2400 0 0 {name=xc3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 860 2400 0 0 {name=l124 lab=CB2}
C {lab_pin.sym} 940 2400 0 0 {name=l125 lab=CB3}
C {sky130_stdcells/dlygate4sd3_1.sym} 1200 2400 0 0 {name=xc4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 2400 0 0 {name=l126 lab=CB3}
C {lab_pin.sym} 1240 2400 0 0 {name=l127 lab=CB4}
C {sky130_stdcells/nand2_1.sym} 1500 2400 0 0 {name=xcl VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 2380 0 0 {name=l128 lab=CLKB}
C {lab_pin.sym} 1440 2420 0 0 {name=l129 lab=CB4}
C {lab_pin.sym} 1560 2400 0 0 {name=l130 lab=CLKLDB}
