UMARS bitcell stability: read and hold SNM, read current, write margin (nominal devices)
* Prints read_snm_mv, hold_snm_mv, iread_ua and write_margin_mv for umars_bitcell, the
* weak cell's read_snm_weak_mv with r_weak_kohm, and the replica cell's irep_ua with
* irep_ratio, irep_ua over iread_ua.
*
* SNM by rotated axes (E. Seevinck, F. J. List, J. Lohstroh, "Static-noise margin analysis
* of MOS SRAM cells", IEEE JSSC, 1987). Two copies of the cell each have one storage node
* held by a source, which breaks the loop:
*   xa: Q is held, QB is the QB-side half-cell's output: curve 1, QB = f(Q);
*   xb: QB is held, Q is the Q-side half-cell's output:  curve 2, Q = g(QB).
* In the (Q, QB) plane, u = Q - QB is the diagonal coordinate across the butterfly. For
* each u, the held node is set to u plus (or minus) the half-cell's own output, so both
* curves are solved at the same u, and d(u) = (Q + QB)|curve 1 - (Q + QB)|curve 2.
* A square with sides parallel to the axes that fits in a lobe has its corners on the
* two curves along the (1,1) diagonal, which moves Q + QB by twice its side: the lobe's
* largest square has side max|d|/2 over that lobe. A bistable cell gives three zero
* crossings of d (stable, metastable, stable), rising, falling, rising as u grows; the
* lobes lie between them. Five crossings (a third stable point in the middle) keep the
* outer two lobes, with a note. Fewer crossings (a lost lobe) or any other count fails.
*
* Read condition: WL, BL and BLB at VDD. Hold: WL at 0.
* The weak cell of the stress bench is the bitcell with R_weak between Q and QB; its read
* butterfly comes from a second pair of copies with that resistor in place.
* iread_ua: the current a cell storing 0 on Q draws from BL held at VDD, WL at VDD.
* irep_ua: the current a replica cell (umars_repcell) draws from RBL held at VDD, RWL at
* VDD; the replica times the read only while it tracks iread_ua.
* write_margin_mv: a cell storing 1 (Q high), WL and BLB at VDD, BL swept down from VDD;
* the BL voltage where Q falls through QB. Higher is easier to write.

vsup vdd 0 {vdd}
vgnd vss 0 0
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* sweep variable s from -1.2 to 1.2 (past the rails, so that the hold butterfly's stable
* crossings at the rails lie inside the sweep); u = s * VDD
vs s 0 0
bu u 0 v = v(s) * v(vdd)

* curve 1: Q held at u + QB
xa bl blb wl vdd vss umars_bitcell
bqa xa.q 0 v = v(u) + v(xa.qb)
* curve 2: QB held at Q - u
xb bl blb wl vdd vss umars_bitcell
bqb xb.qb 0 v = v(xb.q) - v(u)

* read current: a cell storing 0 on Q, its own BL source held at VDD
vblr blr 0 {vdd}
xr blr blb wl vdd vss umars_bitcell
.nodeset v(xr.q)=0 v(xr.qb)={vdd}

* write: a cell storing 1, its own BL source swept down from VDD
vblw blw 0 {vdd}
xw blw blb wl vdd vss umars_bitcell
.nodeset v(xw.q)={vdd} v(xw.qb)=0

* the weak cell, last in the deck so that the copies above keep their mismatch draws: R_weak
* between Q and QB, chosen once by a sweep of this bench at tt so that the cell keeps half
* its nominal read SNM (369.0 mV): 160 kohm left 179.2 mV, 164 left 183.9, 164.5 left
* 184.5, 165 left 185.1, 180 left 200.7; 80 kohm only 5.6
.param r_weak=164.5k
xaw bl blb wl vdd vss umars_bitcell
rwa xaw.q xaw.qb {r_weak}
bqaw xaw.q 0 v = v(u) + v(xaw.qb)
xbw bl blb wl vdd vss umars_bitcell
rwb xbw.q xbw.qb {r_weak}
bqbw xbw.qb 0 v = v(xbw.q) - v(u)

* the replica cell, after the weak cell for the same reason: RBL and RWL at VDD
vrbl rbl 0 {vdd}
xrep rbl wl vdd vss umars_repcell

.control
set num_threads=1
* Vectors live in the plot that made them; what later analyses need is kept in variables.
* Crossings and lobes are found by vector arithmetic on the sweep, so no measure can
* fail silently: each check that does not hold prints why and fails the run.

* ---- operating point in the read condition: read current ----
op
let vd = v(vdd)
set vdset = "$&vd"
let qr = v(xr.q)
let qbr = v(xr.qb)
if qr > 0.5 * vd | qbr < 0.5 * vd
  echo "snm.sp: the read-current cell does not hold 0 on Q (Q = $&qr V, QB = $&qbr V)"
  set failed = 1
else
  let iread_ua = -i(vblr) * 1e6
  print iread_ua
end
let irep_ua = -i(vrbl) * 1e6
if irep_ua le 0 | iread_ua le 0
  echo "snm.sp: no read current through the replica cell or the read cell ($&irep_ua uA)"
  set failed = 1
else
  print irep_ua
  let irep_ratio = irep_ua / iread_ua
  print irep_ratio
end

* ---- butterflies. mode 1: read (WL at VDD); mode 0: hold (WL at 0); mode 2: the weak
* cell's read ----
foreach mode 1 0 2
  let vwlset = ($mode gt 0) * $vdset
  alter vwl dc = $&vwlset
  * steps of 0.002 (3.6 mV of u at 1.8 V): the largest square is a smooth maximum of d
  dc vs -1.2 1.2 0.002
  if $mode = 2
    let d = v(xaw.q) + v(xaw.qb) - v(xbw.q) - v(xbw.qb)
  else
    let d = v(xa.q) + v(xa.qb) - v(xb.q) - v(xb.qb)
  end
  let n = length(d)
  let idx = vector(n)
  let pos = d gt 0
  * chg[i] is +1 where d rises through 0 between points i and i+1, -1 where it falls
  let chg = pos[1,n-1] - pos[0,n-2]
  let idc = vector(n - 1)
  let nrise = mean(chg gt 0) * (n - 1)
  let nfall = mean(chg lt 0) * (n - 1)
  let pos0 = pos[0]
  if pos0 = 0 & nrise = nfall + 1 & nfall >= 1 & nfall <= 2
    if nfall = 2
      echo "snm.sp: note: the butterfly (mode $mode) has a third stable point near its middle; its lobes are the outer two"
    end
    * lobe A: from the first rise to the first fall (d > 0); lobe B: from the last fall
    * to the last rise (d < 0)
    let ir1 = vecmin(idc + 1e6 * (chg le 0))
    let if1 = vecmin(idc + 1e6 * (chg ge 0))
    let ifl = vecmax(idc - 1e6 * (chg ge 0))
    let irl = vecmax(idc - 1e6 * (chg le 0))
    let lobea = vecmax(d * (idx gt ir1) * (idx le if1))
    let lobeb = vecmax(-d * (idx gt ifl) * (idx le irl))
    if lobea > 0 & lobeb > 0
      let snm_mv = 500 * lobea
      if lobeb < lobea
        let snm_mv = 500 * lobeb
      end
      if $mode = 1
        let read_snm_mv = snm_mv
        print read_snm_mv
      end
      if $mode = 0
        let hold_snm_mv = snm_mv
        print hold_snm_mv
      end
      if $mode = 2
        let read_snm_weak_mv = snm_mv
        print read_snm_weak_mv
        let r_weak_kohm = @rwa[resistance] / 1000
        print r_weak_kohm
      end
    else
      echo "snm.sp: an empty lobe (mode $mode): $&lobea $&lobeb V"
      set failed = 1
    end
  else
    * one crossing, Q = QB: a weak cell that a read alone pulls to its middle, no SNM left
    if $mode = 2 & pos0 = 0 & nrise = 1 & nfall = 0
      echo "snm.sp: note: the weak cell's read butterfly has one stable point, Q = QB: no read SNM left"
      let read_snm_weak_mv = 0
      print read_snm_weak_mv
      let r_weak_kohm = @rwa[resistance] / 1000
      print r_weak_kohm
    else
      echo "snm.sp: the butterfly (mode $mode) does not have two lobes ($&nrise rising and $&nfall falling crossings, d > 0 at the start: $&pos0)"
      set failed = 1
    end
  end
end
alter vwl dc = $vdset

* ---- write margin: BL swept down from VDD in 1 mV steps ----
dc vblw $vdset 0 -0.001
let dq = v(xw.q) - v(xw.qb)
let dq0 = dq[0]
if dq0 < 0.6 * $vdset
  echo "snm.sp: the write cell does not start storing 1 (Q - QB = $&dq0 V)"
  set failed = 1
else
  let nw = length(dq)
  let idw = vector(nw)
  let kf = vecmin(idw + 1e6 * (dq gt 0))
  if kf < nw
    * the first point of the sweep at which Q is below QB
    let write_margin_mv = v(blw)[kf] * 1000
    print write_margin_mv
  else
    echo "snm.sp: the cell storing 1 never flips as BL falls to 0 V"
    set failed = 1
  end
end

if $?failed
  echo "snm.sp: FAILED"
  quit 1
end
quit 0
.endc
.end
