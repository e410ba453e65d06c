UMARS power-up bench: two macros start in forced control states and must go idle, then write and read
* Two copies of the whole macro share the inputs of benches/schedule.py's powerup_cycles
* (CLK low until 10 ns, then write and read two words). Each starts from an operating
* point with control states forced by .ic, the states that no ramp is sure to avoid:
*   xa: an access under way (ACT set, DONE clear), RBL and both data lines of every slice
*       at 0 V, so the sense amplifiers can never resolve and SA_done stays low;
*   xb: DONE set with RBL at 0 V.
* With CLK low, each must turn precharge on by itself (the CLK-low guard of a stuck read in
* umars_ctrl) and then work. benches/powerup_post.py reads powerup.dat.
.include spice/umars_top.spice
.include build/stim/powerup_stim.spice
vio vdd_io 0 {vdd}
vctl vdd_ctl 0 {vdd}
vdec vdd_dec 0 {vdd}
varr vdd_arr 0 {vdd}
vsl vdd_sl 0 {vdd}
xa clk cs we tm a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 qa0 qa1 qa2 qa3 vdd_io vdd_ctl vdd_dec vdd_arr vdd_sl 0 umars_top
xb clk cs we tm a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 qb0 qb1 qb2 qb3 vdd_io vdd_ctl vdd_dec vdd_arr vdd_sl 0 umars_top
cqa0 qa0 0 20f
cqa1 qa1 0 20f
cqa2 qa2 0 20f
cqa3 qa3 0 20f
cqb0 qb0 0 20f
cqb1 qb1 0 20f
cqb2 qb2 0 20f
cqb3 qb3 0 20f
.ic v(xa.xctrl.act)={vdd} v(xa.xctrl.actx)=0 v(xa.xctrl.doneb)={vdd} v(xa.xctrl.t3)=0 v(xa.rbl)=0
.ic v(xa.dl0)=0 v(xa.dlb0)=0 v(xa.dl1)=0 v(xa.dlb1)=0 v(xa.dl2)=0 v(xa.dlb2)=0 v(xa.dl3)=0 v(xa.dlb3)=0
.ic v(xb.xctrl.act)=0 v(xb.xctrl.actx)={vdd} v(xb.xctrl.doneb)=0 v(xb.xctrl.t3)={vdd} v(xb.rbl)=0
.save v(clk) v(qa0) v(qa1) v(qa2) v(qa3) v(qb0) v(qb1) v(qb2) v(qb3) v(xa.pch_b) v(xb.pch_b)
.tran 20p {tstop} 0 200p
.control
set num_threads=1
run
let pcha = v(xa.pch_b)
let pchb = v(xb.pch_b)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat clk qa0 qa1 qa2 qa3 qb0 qb1 qb2 qb3 pcha pchb
.endc
.end
