UMARS pattern bench: 16 words written and read back, then their inverse, 64 cycles at 60% duty
* Whole macro on transistors (the logic as the kit's cells), from a supply ramp with CLK
* low. Inputs come from PWL sources with 100 ps edges behind 200 ohm (build/stim, made
* by benches/gen_stimuli.py from benches/schedule.py); each Q drives 20 fF. One source
* a supply group, all at {vdd}, so energy is read by group. The measurements are
* benches/pattern_post.py, reading pattern.dat.
.include spice/umars_top.spice
.include build/stim/pattern_stim.spice
vio vdd_io 0 PWL(0 0 0.2n 0 2.2n {vdd})
vctl vdd_ctl 0 PWL(0 0 0.2n 0 2.2n {vdd})
vdec vdd_dec 0 PWL(0 0 0.2n 0 2.2n {vdd})
varr vdd_arr 0 PWL(0 0 0.2n 0 2.2n {vdd})
vsl vdd_sl 0 PWL(0 0 0.2n 0 2.2n {vdd})
xtop clk cs we tm ts0 ts1 ts2 a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd_io vdd_ctl vdd_dec vdd_arr vdd_sl 0 umars_top
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
.save v(clk) v(q0) v(q1) v(q2) v(q3) i(vio) i(vctl) i(vdec) i(varr) i(vsl)
.save v(xtop.sel0) v(xtop.sel1) v(xtop.sel2) v(xtop.sel3) v(xtop.sae) v(xtop.pch_b)
.save v(xtop.dl0) v(xtop.dl1) v(xtop.dl2) v(xtop.dl3) v(xtop.dlb0) v(xtop.dlb1) v(xtop.dlb2) v(xtop.dlb3)
.save v(xtop.xarr.wlf_0) v(xtop.xarr.wlf_1) v(xtop.xarr.wlf_2) v(xtop.xarr.wlf_3) v(xtop.xarr.wlf_4) v(xtop.xarr.wlf_5) v(xtop.xarr.wlf_6) v(xtop.xarr.wlf_7)
.save v(xtop.xarr.wlf_8) v(xtop.xarr.wlf_9) v(xtop.xarr.wlf_10) v(xtop.xarr.wlf_11) v(xtop.xarr.wlf_12) v(xtop.xarr.wlf_13) v(xtop.xarr.wlf_14) v(xtop.xarr.wlf_15)
.tran 20p {tstop} 0 200p
.control
set num_threads=1
* bypass: a device whose terminal voltages moved less than the tolerances since the last
* iteration is not re-evaluated. It takes 30% off the CPU and adds 2.0 fJ to the read
* energy at tt (signoff sim at tt: 4.6096 -> 4.6116 pJ), far inside the energy row's
* rounding; bits and pulses are unchanged (tt and ss)
option bypass=1
run
let i_io = -i(vio)
let i_ctl = -i(vctl)
let i_dec = -i(vdec)
let i_arr = -i(varr)
let i_sl = -i(vsl)
let sel0 = v(xtop.sel0)
let sel1 = v(xtop.sel1)
let sel2 = v(xtop.sel2)
let sel3 = v(xtop.sel3)
let sae = v(xtop.sae)
let pch_b = v(xtop.pch_b)
let dl0 = v(xtop.dl0)
let dl1 = v(xtop.dl1)
let dl2 = v(xtop.dl2)
let dl3 = v(xtop.dl3)
let dlb0 = v(xtop.dlb0)
let dlb1 = v(xtop.dlb1)
let dlb2 = v(xtop.dlb2)
let dlb3 = v(xtop.dlb3)
let wl0 = v(xtop.xarr.wlf_0)
let wl1 = v(xtop.xarr.wlf_1)
let wl2 = v(xtop.xarr.wlf_2)
let wl3 = v(xtop.xarr.wlf_3)
let wl4 = v(xtop.xarr.wlf_4)
let wl5 = v(xtop.xarr.wlf_5)
let wl6 = v(xtop.xarr.wlf_6)
let wl7 = v(xtop.xarr.wlf_7)
let wl8 = v(xtop.xarr.wlf_8)
let wl9 = v(xtop.xarr.wlf_9)
let wl10 = v(xtop.xarr.wlf_10)
let wl11 = v(xtop.xarr.wlf_11)
let wl12 = v(xtop.xarr.wlf_12)
let wl13 = v(xtop.xarr.wlf_13)
let wl14 = v(xtop.xarr.wlf_14)
let wl15 = v(xtop.xarr.wlf_15)
set wr_singlescale
set wr_vecnames
wrdata pattern.dat clk q0 q1 q2 q3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sel0 sel1 sel2 sel3 sae pch_b dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3 i_io i_ctl i_dec i_arr i_sl
.endc
.end
