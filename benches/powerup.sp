UMARS power-up bench: the macro starts in a forced control state and must go idle, then write and read
* One macro a run, so that every whole-macro run holds the same memory; the sign-off runs it
* once for each forced state (the rows' at = {state = [0, 1]}). Inputs are those of
* benches/schedule.py's powerup_cycles (CLK low until 10 ns, then write and read two words).
* The run starts from an operating point with control states forced by .ic, the states that
* no ramp is sure to avoid:
*   state 0: an access under way (ACT set, DONE clear), RBL and both data lines of every
*            slice at 0 V, so the sense amplifiers can never resolve and SA_done stays low;
*   state 1: DONE set with RBL at 0 V, the data lines at VDD.
* With CLK low, the macro must turn precharge on by itself (the CLK-low guard of a stuck
* read in umars_ctrl) and then work. benches/powerup_post.py reads powerup.dat.
.include spice/umars_top.spice
.include build/stim/powerup_stim.spice
.param state=0
.param forced={state}
vio vdd_io 0 {vdd}
vctl vdd_ctl 0 {vdd}
vdec vdd_dec 0 {vdd}
varr vdd_arr 0 {vdd}
vsl vdd_sl 0 {vdd}
xa clk cs we tm ts0 ts1 ts2 a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 qa0 qa1 qa2 qa3 vdd_io vdd_ctl vdd_dec vdd_arr vdd_sl 0 umars_top
cqa0 qa0 0 20f
cqa1 qa1 0 20f
cqa2 qa2 0 20f
cqa3 qa3 0 20f
.ic v(xa.xctrl.act)={(1-forced)*vdd} v(xa.xctrl.actx)={forced*vdd} v(xa.xctrl.doneb)={(1-forced)*vdd}
+ v(xa.xctrl.t3)={forced*vdd} v(xa.rbl)=0
.ic v(xa.dl0)={forced*vdd} v(xa.dlb0)={forced*vdd} v(xa.dl1)={forced*vdd} v(xa.dlb1)={forced*vdd}
+ v(xa.dl2)={forced*vdd} v(xa.dlb2)={forced*vdd} v(xa.dl3)={forced*vdd} v(xa.dlb3)={forced*vdd}
.save v(clk) v(qa0) v(qa1) v(qa2) v(qa3) v(xa.pch_b)
* bypass: a device whose terminal voltages moved less than the tolerances since the last
* iteration is not re-evaluated; its figures are bits and the time to
* precharge (signoff sim at tt: 29% less CPU, pch_on_ns 0.3346 against 0.3347)
.option bypass=1
.tran 20p {tstop} 0 200p
.control
set num_threads=1
run
let pcha = v(xa.pch_b)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat clk qa0 qa1 qa2 qa3 pcha
.endc
.end
