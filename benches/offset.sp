UMARS offset bench: sense-amplifier input offset and speed of one slice (umars_slice)
* One run is one mismatch sample (the sample and its seed come from the caller).
* The slice reads column 0 (SEL0 on); all eight bitlines carry their loads.
*
* Prints:
*   vos_mv   signed input-referred offset, mV: the differential V(BL0) - V(BLB0) at which
*            the latch flips (positive: DL must sit above DLB by that much to read a 1).
*            A binary search of 12 steps (a count) over -100..+103.1 mV, after checking that
*            the two ends of the range read 0 and 1; if they do not, the run fails.
*   t_sa_ps  SAE (50%) to SA_done (50%), 100 mV input, worst of three reads (0, 1, 0).
*   t_q_ps   SAE (50%) to Q (50%) into 20 fF, worst of the rising and the falling edge.
*   t_q_rise_ps, t_q_fall_ps  the two edges apart.
*   slow_trials  search trials still regenerating 2.9 ns after SAE (decided by the sign of
*            the latch outputs; they lie within the last steps of the trip point).
*
* Timing of one read (period 10 ns, read k starts at 10(k-1) ns; supply ramp 0..1 ns):
*   0-2.0 ns precharge on (PCH_B, EQ_B low); 2.0 ns precharge off;
*   2.2 ns the column-0 input sources move to VDD - 50 mV +/- vin/2 (100 ps edges,
*          10 kohm source impedance, settled to < 1 uV by SAE);
*   6.0 ns SAE rises; 9.0 ns SAE falls; 9.5 ns precharge on again. A search trial is
*   judged at 8.9 ns, 2.9 ns after SAE, so that a latch given a few microvolts resolves.
* Control inputs come from ideal 100 ps steps through a two-inverter buffer of kit devices
* (bench_drv), so the slice sees real edges and a real source impedance.

.param vin=0
.param vcm_drop=0.05
.param rsrc=10k

* ---- supplies (the slice and the bench's own buffers apart) ----
vdd_dut vdd 0 pwl(0 0 1n {vdd})
vdd_drv vdrv 0 pwl(0 0 1n {vdd})

* ---- bench buffers: an ideal step through two kit inverters ----
.subckt bench_drv in out vp vn
xp1 mid in vp vp sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xn1 mid in vn vn sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xp2 out mid vp vp sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xn2 out mid vn vn sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends bench_drv

* precharge: low for 0-2.0 ns of each read, high 2.1-9.5 ns
vpch pch_i 0 pwl(0 0 2.0n 0 2.1n {vdd} 9.5n {vdd} 9.6n 0 12.0n 0 12.1n {vdd} 19.5n {vdd} 19.6n 0
+ 22.0n 0 22.1n {vdd} 29.5n {vdd} 29.6n 0)
xbpch pch_i pch_b vdrv 0 bench_drv
xbeq pch_i eq_b vdrv 0 bench_drv
* sense enable: high 6.0-9.0 ns of each read
vsae sae_i 0 pwl(0 0 6.0n 0 6.1n {vdd} 9.0n {vdd} 9.1n 0 16.0n 0 16.1n {vdd} 19.0n {vdd} 19.1n 0
+ 26.0n 0 26.1n {vdd} 29.0n {vdd} 29.1n 0)
xbsae sae_i sae vdrv 0 bench_drv
* column select: column 0 on, 1-3 off, for the whole run
vsel_on sel_on 0 pwl(0 0 1n {vdd})
vsel_off sel_off 0 0
xbs0 sel_on sel0 vdrv 0 bench_drv
xbs1 sel_off sel1 vdrv 0 bench_drv
xbs2 sel_off sel2 vdrv 0 bench_drv
xbs3 sel_off sel3 vdrv 0 bench_drv
xbsb0 sel_off selb0 vdrv 0 bench_drv
xbsb1 sel_on selb1 vdrv 0 bench_drv
xbsb2 sel_on selb2 vdrv 0 bench_drv
xbsb3 sel_on selb3 vdrv 0 bench_drv

* ---- column-0 input: bitline pair driven through rsrc ----
* read 1: vin as given; read 2: -vin; read 3: vin (the timing run uses vin = -100 mV,
* so Q goes 0, 1, 0 and both Q edges are timed)
vbl bl_src 0 pwl(0 0 1n {vdd} 2.2n {vdd} 2.3n {vdd-vcm_drop+vin/2} 9.5n {vdd-vcm_drop+vin/2}
+ 9.6n {vdd} 12.2n {vdd} 12.3n {vdd-vcm_drop-vin/2} 19.5n {vdd-vcm_drop-vin/2} 19.6n {vdd}
+ 22.2n {vdd} 22.3n {vdd-vcm_drop+vin/2} 29.5n {vdd-vcm_drop+vin/2} 29.6n {vdd})
vblb blb_src 0 pwl(0 0 1n {vdd} 2.2n {vdd} 2.3n {vdd-vcm_drop-vin/2} 9.5n {vdd-vcm_drop-vin/2}
+ 9.6n {vdd} 12.2n {vdd} 12.3n {vdd-vcm_drop+vin/2} 19.5n {vdd-vcm_drop+vin/2} 19.6n {vdd}
+ 22.2n {vdd} 22.3n {vdd-vcm_drop-vin/2} 29.5n {vdd-vcm_drop-vin/2} 29.6n {vdd})
rbl bl_src bl0 {rsrc}
rblb blb_src blb0 {rsrc}

* ---- bitline loads: 20 fF (16 cells and wire) and the junctions of 16 access devices,
* lumped as one off device of 16 x 0.42 um, on each of the eight bitlines ----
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

* ---- the slice; Q into 20 fF, SA_done into the control's input (about 5 fF) ----
.include spice/umars_slice.spice
xdut bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 pch_b eq_b sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3
+ sae dl dlb q sa_done vdd 0 umars_slice
cq q 0 20f
cdone sa_done 0 5f

.save v(sae) v(sa_done) v(q) v(dl) v(dlb) v(vdd) v(xdut.xsa.ol) v(xdut.xsa.or)

.control
set num_threads=1
set noaskquit
* Loop state lives in the const plot, where it is made first and then written as const.NAME:
* a plain let after a tran lands in that tran's plot and is gone at the next one. A test
* on a vector that a failed measure left out is false, so each check sets ok only when
* its figures are there and right, and a run without ok = 1 stops with exit code 1.
setplot const
let vh = 0
let t_sa_ps = 0
let t_q_ps = 0
let t_q_rise_ps = 0
let t_q_fall_ps = 0
let lo = -0.1
let hi = 0.1031
let vt = 0
let k = -2
let dec = 0
let slow = 0

* ---- speed: three reads at 100 mV, Q goes 0, 1, 0 ----
* Each edge is counted from the start of its own read (td), never from the supply ramp,
* where Q settles to whatever its keeper takes.
alterparam vin=-0.1
reset
* largest step 10 ps (5 ps by default from the print step): 20% less CPU a run, t_sa
* within 0.3 ps at tt and ss; the search's trials keep 5 ps, which their decisions need
tran 5p 30n 0 10p
meas tran vsup find v(vdd) at=5n
let vhalf = vsup/2
let const.vh = vhalf
meas tran tsa1 trig v(sae) val=vhalf rise=1 targ v(sa_done) val=vhalf rise=1 td=3n
meas tran tsa2 trig v(sae) val=vhalf rise=1 td=10n targ v(sa_done) val=vhalf rise=1 td=10n
meas tran tsa3 trig v(sae) val=vhalf rise=1 td=20n targ v(sa_done) val=vhalf rise=1 td=20n
meas tran tqr trig v(sae) val=vhalf rise=1 td=10n targ v(q) val=vhalf rise=1 td=10n
meas tran tqf trig v(sae) val=vhalf rise=1 td=20n targ v(q) val=vhalf fall=1 td=20n
meas tran q1 find v(q) at=8.9n
meas tran q2 find v(q) at=18.9n
meas tran q3 find v(q) at=28.9n
let ok = 0
if (q1 < vhalf) & (q2 > vhalf) & (q3 < vhalf)
  let ok = 1
end
if ok = 0
  echo "error: the 100 mV reads did not give Q = 0, 1, 0"
  quit 1
end
let tsa = tsa1
if tsa2 > tsa
  let tsa = tsa2
end
if tsa3 > tsa
  let tsa = tsa3
end
let tq = tqr
if tqf > tq
  let tq = tqf
end
let ok = 0
if (tsa1 > 0) & (tsa2 > 0) & (tsa3 > 0) & (tqr > 0) & (tqf > 0) & (tsa < 2n) & (tq < 2n)
  let ok = 1
end
if ok = 0
  echo "error: a timing measure failed"
  quit 1
end
let const.t_sa_ps = tsa*1e12
let const.t_q_ps = tq*1e12
let const.t_q_rise_ps = tqr*1e12
let const.t_q_fall_ps = tqf*1e12

* ---- offset: binary search of vin over one read ----
* k = -2 tries +103.1 mV (must read 1), k = -1 tries -100 mV (must read 0), then 9
* halvings (resolution 203.1 mV / 512 = 0.40 mV, 0.11 mV rms against a 4-5 mV sigma).
* The range is off-centre so that no trial falls on exactly 0 V, where a latch without
* mismatch never resolves. A trial reads 1 when Q is above 80% of VDD and the latch has resolved that way (OR above OL by half VDD
* or more), 0 the mirror case; a Q that disagrees with a resolved latch stops the run, and
* so do ends of the range that do not resolve.
setplot const
while k < 9
  if k = -2
    let const.vt = hi
  else
    if k = -1
      let const.vt = lo
    else
      let const.vt = (lo + hi)/2
    end
  end
  alterparam vin = $&const.vt
  reset
  * largest step 20 ps in a trial: 48% less CPU; over 40 seeds at tt 14 seeds move by one
  * 0.4 mV search step (mean 2.234 -> 2.353 mV, sigma 4.337 -> 4.409 against 8)
  tran 5p 8.9n 0 20p
  meas tran qd find v(q) at=8.9n
  meas tran vol find v(xdut.xsa.ol) at=8.9n
  meas tran vor find v(xdut.xsa.or) at=8.9n
  let ok = 0
  if (qd > 1.6*vh) & (vor - vol > vh)
    let ok = 1
    let const.dec = 1
  end
  if (qd < 0.4*vh) & (vol - vor > vh)
    let ok = 1
    let const.dec = 0
  end
  if (ok = 0) & (k >= 0) & (abs(vor - vol) < vh)
    * still regenerating 2.9 ns after SAE: the trial sits within microvolts of the trip
    * point, below the step; the sign of the latch outputs decides, and it is counted
    let ok = 1
    let const.dec = vor gt vol
    let const.slow = slow + 1
  end
  if ok = 0
    echo "error: no clean decision at vin = $&const.vt V (Q disagrees with the latch, or an end of the range did not resolve)"
    quit 1
  end
  if k = -2
    if dec = 0
      echo "error: +103.1 mV does not read 1: the offset is outside the search range"
      quit 1
    end
  else
    if k = -1
      if dec = 1
        echo "error: -100 mV does not read 0: the offset is outside the search range"
        quit 1
      end
    else
      if dec = 1
        let const.hi = const.vt
      else
        let const.lo = const.vt
      end
    end
  end
  let const.k = k + 1
end
setplot const
if k < 9
  echo "error: the search stopped early"
  quit 1
end
let vos_mv = 1000*(lo + hi)/2
print vos_mv
print t_sa_ps
print t_q_ps
print t_q_rise_ps
print t_q_fall_ps
let slow_trials = slow
print slow_trials
.endc
.end
