UMARS slice read bench: three 100 mV reads through three column selects
* Each read: precharge 0-2.0 ns; bitlines move 2.2 ns; SAE 4.0-7.0 ns; judged at 6.9 ns.
* read 1 selects column 0 (reads 1), read 2 column 3 (reads 0), read 3 column 1 (reads 1);
* every unselected column holds the opposite data, so a wrong select reads wrong.
* Prints errors (Q or SA_done wrong, count), t_q_ps (SAE to Q at 50%, worst edge) and
* dvdl_mv (DL - DLB as SAE starts, at 10% of VDD, in read 1).

.param dv=0.1
.param vcm_drop=0.05
.param rsrc=10k

vdd_dut vdd 0 pwl(0 0 1n {vdd})
vdd_drv vdrv 0 pwl(0 0 1n {vdd})

* an ideal step through two kit inverters
.subckt bench_drv in out vp vn
xp1 mid in vp vp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xn1 mid in vn vn sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xp2 out mid vp vp sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xn2 out mid vn vn sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends bench_drv

* precharge low 0-2.0 ns of each read
vpch pch_i 0 pwl(0 0 2.0n 0 2.1n {vdd} 7.5n {vdd} 7.6n 0 12.0n 0 12.1n {vdd} 17.5n {vdd} 17.6n 0
+ 22.0n 0 22.1n {vdd} 27.5n {vdd} 27.6n 0)
xbpch pch_i pch_b vdrv 0 bench_drv
xbeq pch_i eq_b vdrv 0 bench_drv
* sense enable high 4.0-7.0 ns of each read
vsae sae_i 0 pwl(0 0 4.0n 0 4.1n {vdd} 7.0n {vdd} 7.1n 0 14.0n 0 14.1n {vdd} 17.0n {vdd} 17.1n 0
+ 24.0n 0 24.1n {vdd} 27.0n {vdd} 27.1n 0)
xbsae sae_i sae vdrv 0 bench_drv
* selects change at 9.8 ns and 19.8 ns, under precharge
vs0 s0_i 0 pwl(0 0 1n {vdd} 9.8n {vdd} 9.9n 0)
vs3 s3_i 0 pwl(0 0 9.8n 0 9.9n {vdd} 19.8n {vdd} 19.9n 0)
vs1 s1_i 0 pwl(0 0 19.8n 0 19.9n {vdd})
vs2 s2_i 0 0
vsb0 sb0_i 0 pwl(0 0 9.8n 0 9.9n {vdd})
vsb3 sb3_i 0 pwl(0 0 1n {vdd} 9.8n {vdd} 9.9n 0 19.8n 0 19.9n {vdd})
vsb1 sb1_i 0 pwl(0 0 1n {vdd} 19.8n {vdd} 19.9n 0)
vsb2 sb2_i 0 pwl(0 0 1n {vdd})
xbs0 s0_i sel0 vdrv 0 bench_drv
xbs1 s1_i sel1 vdrv 0 bench_drv
xbs2 s2_i sel2 vdrv 0 bench_drv
xbs3 s3_i sel3 vdrv 0 bench_drv
xbsb0 sb0_i selb0 vdrv 0 bench_drv
xbsb1 sb1_i selb1 vdrv 0 bench_drv
xbsb2 sb2_i selb2 vdrv 0 bench_drv
xbsb3 sb3_i selb3 vdrv 0 bench_drv

* bitline sources through rsrc: hi = VDD - vcm_drop + dv/2, lo = VDD - vcm_drop - dv/2
* column 0: 1, 1, 0; column 1: 0, 1, 1; column 2: 0, 1, 0; column 3: 0, 0, 0 (BL over BLB
* is a 1); the selected column is the odd one out in each read.
.subckt bl_src bl blb dbl1=0 dbl2=0 dbl3=0 rs=10k
vb src_bl 0 pwl(0 0 1n {vdd} 2.2n {vdd} 2.3n {vdd-vcm_drop+dbl1} 7.5n {vdd-vcm_drop+dbl1}
+ 7.6n {vdd} 12.2n {vdd} 12.3n {vdd-vcm_drop+dbl2} 17.5n {vdd-vcm_drop+dbl2} 17.6n {vdd}
+ 22.2n {vdd} 22.3n {vdd-vcm_drop+dbl3} 27.5n {vdd-vcm_drop+dbl3} 27.6n {vdd})
vbb src_blb 0 pwl(0 0 1n {vdd} 2.2n {vdd} 2.3n {vdd-vcm_drop-dbl1} 7.5n {vdd-vcm_drop-dbl1}
+ 7.6n {vdd} 12.2n {vdd} 12.3n {vdd-vcm_drop-dbl2} 17.5n {vdd-vcm_drop-dbl2} 17.6n {vdd}
+ 22.2n {vdd} 22.3n {vdd-vcm_drop-dbl3} 27.5n {vdd-vcm_drop-dbl3} 27.6n {vdd})
rb src_bl bl {rs}
rbb src_blb blb {rs}
.ends bl_src
xc0 bl0 blb0 bl_src dbl1={dv/2} dbl2={dv/2} dbl3={-dv/2} rs={rsrc}
xc1 bl1 blb1 bl_src dbl1={-dv/2} dbl2={dv/2} dbl3={dv/2} rs={rsrc}
xc2 bl2 blb2 bl_src dbl1={-dv/2} dbl2={dv/2} dbl3={-dv/2} rs={rsrc}
xc3 bl3 blb3 bl_src dbl1={-dv/2} dbl2={-dv/2} dbl3={-dv/2} rs={rsrc}

* bitline loads: 20 fF and 16 access-device junctions, on each of the eight bitlines
.subckt bl_load bl vss
cbl bl vss 20f
xacc bl vss vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.0 ps=14.0 nrd=0.043 nrs=0.043
.ends bl_load
xl0 bl0 0 bl_load
xl1 bl1 0 bl_load
xl2 bl2 0 bl_load
xl3 bl3 0 bl_load
xlb0 blb0 0 bl_load
xlb1 blb1 0 bl_load
xlb2 blb2 0 bl_load
xlb3 blb3 0 bl_load

* the slice; Q into 20 fF, SA_done into the control's input (about 5 fF)
xdut bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pch_b eq_b sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ sae dl dlb q sa_done vdd 0 umars_slice
cq q 0 20f
cdone sa_done 0 5f

.save v(sae) v(sa_done) v(q) v(dl) v(dlb) v(vdd)

.control
set num_threads=1
set noaskquit
tran 5p 30n
meas tran vsup find v(vdd) at=5n
let vh = vsup/2
let vq = vsup/10
meas tran q1 find v(q) at=6.9n
meas tran q2 find v(q) at=16.9n
meas tran q3 find v(q) at=26.9n
meas tran d1 find v(sa_done) at=6.9n
meas tran d2 find v(sa_done) at=16.9n
meas tran d3 find v(sa_done) at=26.9n
meas tran dl1 find v(dl) when v(sae)=vq rise=1 td=3n
meas tran dlb1 find v(dlb) when v(sae)=vq rise=1 td=3n
meas tran tqf trig v(sae) val=vh rise=1 td=10n targ v(q) val=vh fall=1 td=10n
meas tran tqr trig v(sae) val=vh rise=1 td=20n targ v(q) val=vh rise=1 td=20n
let errors = 0
if q1 < 1.6*vh
  let errors = errors + 1
end
if q2 > 0.4*vh
  let errors = errors + 1
end
if q3 < 1.6*vh
  let errors = errors + 1
end
if d1 < 1.6*vh
  let errors = errors + 1
end
if d2 < 1.6*vh
  let errors = errors + 1
end
if d3 < 1.6*vh
  let errors = errors + 1
end
let ok = 0
if (tqf > 0) & (tqr > 0) & (tqf < 2.9n) & (tqr < 2.9n) & (dl1 > 0) & (dlb1 > 0)
  let ok = 1
end
if ok = 0
  echo "error: a Q edge or the data lines at SAE were not measured"
  quit 1
end
let t_q_ps = tqf*1e12
if tqr > tqf
  let t_q_ps = tqr*1e12
end
let dvdl_mv = (dl1 - dlb1)*1e3
print errors t_q_ps dvdl_mv
quit 0
.endc
.end
