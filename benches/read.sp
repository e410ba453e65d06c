UMARS read bench: W1 R1 W0 R0 W1 R1 at the longest-path address at 40% duty, idle cycles, writes then reads at 60% duty
* Whole macro on transistors (the logic as the kit's cells), from a supply ramp with CLK
* low. Inputs come from PWL sources with 100 ps edges behind 200 ohm (build/stim, made
* by benches/gen_stimuli.py from benches/schedule.py); each Q drives 20 fF. One source
* a supply group, all at {vdd}, so energy is read by group. The measurements are
* benches/read_post.py, reading read.dat.
.include spice/umars_top.spice
.include build/stim/read_stim.spice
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
.save v(xtop.bl0) v(xtop.blb0) v(xtop.bl1) v(xtop.blb1) v(xtop.bl2) v(xtop.blb2) v(xtop.bl3) v(xtop.blb3) v(xtop.bl4) v(xtop.blb4) v(xtop.bl5) v(xtop.blb5) v(xtop.bl6) v(xtop.blb6) v(xtop.bl7) v(xtop.blb7)
.save v(xtop.bl8) v(xtop.blb8) v(xtop.bl9) v(xtop.blb9) v(xtop.bl10) v(xtop.blb10) v(xtop.bl11) v(xtop.blb11) v(xtop.bl12) v(xtop.blb12) v(xtop.bl13) v(xtop.blb13) v(xtop.bl14) v(xtop.blb14) v(xtop.bl15) v(xtop.blb15)
.save v(xtop.rbl) v(xtop.rwl_far) v(xtop.wlen) v(xtop.rwlen) v(xtop.wden) v(xtop.eq_b)
.tran 20p {tstop} 0 200p
.control
set num_threads=1
* bypass, as in the pattern bench: a device whose terminal voltages moved less than the
* tolerances since the last iteration is not re-evaluated. At tt it takes 26% off the CPU
* (468 -> 344 s) and moves access 2.09154 -> 2.09153 ns, dV_BL 258.02 -> 257.65 mV and
* the swing 842.05 -> 842.44 mV (the deck run alone in ngspice, three or four runs at once)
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
let bl0 = v(xtop.bl0)
let bl1 = v(xtop.bl1)
let bl2 = v(xtop.bl2)
let bl3 = v(xtop.bl3)
let bl4 = v(xtop.bl4)
let bl5 = v(xtop.bl5)
let bl6 = v(xtop.bl6)
let bl7 = v(xtop.bl7)
let bl8 = v(xtop.bl8)
let bl9 = v(xtop.bl9)
let bl10 = v(xtop.bl10)
let bl11 = v(xtop.bl11)
let bl12 = v(xtop.bl12)
let bl13 = v(xtop.bl13)
let bl14 = v(xtop.bl14)
let bl15 = v(xtop.bl15)
let blb0 = v(xtop.blb0)
let blb1 = v(xtop.blb1)
let blb2 = v(xtop.blb2)
let blb3 = v(xtop.blb3)
let blb4 = v(xtop.blb4)
let blb5 = v(xtop.blb5)
let blb6 = v(xtop.blb6)
let blb7 = v(xtop.blb7)
let blb8 = v(xtop.blb8)
let blb9 = v(xtop.blb9)
let blb10 = v(xtop.blb10)
let blb11 = v(xtop.blb11)
let blb12 = v(xtop.blb12)
let blb13 = v(xtop.blb13)
let blb14 = v(xtop.blb14)
let blb15 = v(xtop.blb15)
let rbl = v(xtop.rbl)
let rwl_far = v(xtop.rwl_far)
let wlen = v(xtop.wlen)
let wden = v(xtop.wden)
set wr_singlescale
set wr_vecnames
wrdata read.dat clk q0 q1 q2 q3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 sel0 sel1 sel2 sel3 sae pch_b dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3 i_io i_ctl i_dec i_arr i_sl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 rbl rwl_far wlen wden
.endc
.end
