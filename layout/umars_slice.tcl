# umars_slice: one bit of the UMARS word, drawn in Magic for sky130A.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/umars_slice.tcl
# writes $env(UMARS_LAYOUT_DIR)/umars_slice.gds (default build/layout).

# ---- device sizes, um (W, L); the schematic's names beside them ----
# umars_precharge, one a column
set W_pch   0.42 ;# XM1, XM2: BL, BLB to VDD
set W_eq    0.42 ;# XM3: BL to BLB
set L_pch   0.15
# umars_colmux, one a column
set W_mxn   1.0  ;# XM1, XM3: nfet of the transmission gates
set W_mxp   1.0  ;# XM2, XM4: pfet of the transmission gates
set L_mx    0.15
# umars_senseamp
set W_in    2.0  ;# XM1-XM4 (DL), XM5-XM8 (DLB): input pair, one finger each
set L_in    0.5
set W_tail  3.0  ;# XM9, XM10: SAE tail
set L_tail  0.15
set W_xn    6.0  ;# XM11, XM12: cross-coupled nfets, each drawn as two fingers of W_xn/2
set L_xn    0.2
set W_xp    1.5  ;# XM13, XM14: cross-coupled pfets
set W_pro   0.84 ;# XM15, XM16: OL, OR reset
set W_prx   0.42 ;# XM17, XM18: XL, XR reset
set W_pdl   0.42 ;# XM19, XM20: data-line precharge; XM21, the equaliser, is drawn the same
set W_bp    0.6  ;# XM22, XM24: output buffers SL, SR, pfet
set W_bn    0.42 ;# XM23, XM25: output buffers SL, SR, nfet
set W_bbp   1.0  ;# XM26: SLB, pfet
set W_bbn   0.5  ;# XM27: SLB, nfet
set W_dn    1.5  ;# XM28, XM29: done detector
set W_dp    0.42 ;# XM30: NX reset
set W_dk    0.42 ;# XM31: NX keeper
set L_dk    0.5
set W_donep 2.0  ;# XM32: SA_done, pfet
set W_donen 1.0  ;# XM33: SA_done, nfet
set W_qp    4.0  ;# XM34: Q pull-up, drawn as two fingers of W_qp/2
set W_qn    1.0  ;# XM35: Q pull-down
set W_qkp   0.42 ;# XM36: QK, pfet
set W_qkn   0.42 ;# XM37: QK, nfet
set W_kp    0.42 ;# XM38: Q keeper, pfet
set W_kn    0.42 ;# XM39: Q keeper, nfet
set L_k     1.0
set L_min   0.15

# ---- floorplan ----
set cellw   12.0  ;# four 3.0 um columns
set colw    3.0
set blx     0.45  ;# BL inside its column; BLB at colw - blx
set tp      0.42  ;# pitch of the metal1 control tracks
set tw      0.14  ;# their width

# ---- drawing primitives; y runs down from the top edge (y = 0), yoff lifts it on paint ----
set yoff 0.0
proc sn {v} { return [expr {round($v * 200.0) / 200.0}] }
proc R {layer x1 y1 x2 y2} {
    global yoff
    set xa [sn [expr {min($x1,$x2)}]]; set xb [sn [expr {max($x1,$x2)}]]
    set ya [sn [expr {min($y1,$y2) + $yoff}]]; set yb [sn [expr {max($y1,$y2) + $yoff}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
# a wire from (x1,y1) to (x2,y2), horizontal or vertical, w wide, ends covered by w/2
proc W {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    R $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}
proc li {args} { W li 0.17 {*}$args }
proc m1 {args} { W m1 0.14 {*}$args }
proc m2 {args} { W m2 0.14 {*}$args }
proc m3 {args} { W m3 0.30 {*}$args }
# li to metal1; its metal1 pad long along x (h) or y (v)
proc mc {x y {dir h}} {
    R mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    R li   [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    if {$dir eq "h"} {
        R m1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
    } else {
        R m1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]
    }
}
# metal1 to metal2
proc v1 {x y {dir v}} {
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    if {$dir eq "v"} {
        R m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
        R m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    } else {
        R m1 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
        R m2 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    }
}
# metal2 to metal3
proc v2 {x y} {
    R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    R m2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    R m3 [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}]
}
proc lm2 {x y {dir v}} { mc $x $y v; v1 $x $y $dir }
# a well tie: n (in an nwell, to VDD) or p (to VSS), with its li and a metal1 pad
proc tap {kind x y {w 0.53}} {
    if {$kind eq "n"} { set d nsd; set c nsc } else { set d psd; set c psc }
    set h [expr {$w / 2.0}]
    R $d [expr {$x-$h}] [expr {$y-0.205}] [expr {$x+$h}] [expr {$y+0.205}]
    R $c [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    R li [expr {$x-0.165}] [expr {$y-0.085}] [expr {$x+0.165}] [expr {$y+0.085}]
    mc $x $y
}

# ---- devices from the kit's generator ----
# gen: one cell for each size and gate-contact side; its contacts, gates and poly pads are
# read back from the cell as saved, relative to the centre of its diffusion.
set gens [dict create]
proc gen {type w l nf tc bc} {
    global gens geo gdir
    set key "$type $w $l $nf $tc $bc"
    if {[dict exists $gens $key]} { return [dict get $gens $key] }
    set g [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
        w $w l $l nf $nf guard 0 topc $tc botc $bc viasrc 0 viadrn 0 viagate 0]
    load $g
    save $gdir/$g
    set f [open $gdir/$g.mag]; set txt [read $f]; close $f
    set layer ""; set cs {}; set ps {}; set dy1 1e9; set dy2 -1e9
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} continue
        set a [expr {$a * 0.005}]; set b [expr {$b * 0.005}]; set c [expr {$c * 0.005}]; set d [expr {$d * 0.005}]
        switch -- $layer {
            ndiffc - pdiffc { lappend cs [expr {($a + $c) / 2.0}] }
            polycont { lappend ps [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]] }
            ndiff - pdiff - nmos - pmos { set dy1 [expr {min($dy1,$b)}]; set dy2 [expr {max($dy2,$d)}] }
        }
    }
    set yc [expr {($dy1 + $dy2) / 2.0}]
    set cs [lsort -real $cs]
    set pl {}
    foreach p [lsort -real -index 0 $ps] { lappend pl [list [lindex $p 0] [expr {[lindex $p 1] - $yc}]] }
    set geo($g,c) $cs
    set geo($g,p) $pl
    set geo($g,yc) $yc
    dict set gens $key $g
    return $g
}
# dev: place one device with its diffusion centred at (xc, yc); flip 1 turns it upside down.
# Records dev(NAME,c) contact x, dev(NAME,p) pads {x y}, dev(NAME,t) and dev(NAME,b) the
# diffusion's top and bottom.
proc dev {name type w l nf xc yc tc bc {flip 0}} {
    global geo dev yoff
    set g [gen $type $w $l $nf $tc $bc]
    load umars_slice
    box values 0 0 0 0
    set s [expr {$flip ? -1.0 : 1.0}]
    set ox [sn $xc]; set oy [sn [expr {$yc - $s * $geo($g,yc) + $yoff}]]
    if {$flip} {
        getcell $g v child 0 0 parent ${ox}um ${oy}um
    } else {
        getcell $g child 0 0 parent ${ox}um ${oy}um
    }
    set dev($name,c) [lmap x $geo($g,c) {expr {$xc + $x}}]
    set dev($name,p) [lmap p $geo($g,p) {list [expr {$xc + [lindex $p 0]}] [expr {$yc + $s * [lindex $p 1]}]}]
    set dev($name,t) [expr {$yc + $w / 2.0}]
    set dev($name,b) [expr {$yc - $w / 2.0}]
}
proc cx {name k} { global dev; return [lindex $dev($name,c) $k] }
proc px {name k} { global dev; return [lindex [lindex $dev($name,p) $k] 0] }
proc py {name k} { global dev; return [lindex [lindex $dev($name,p) $k] 1] }

# a source on the VDD track: its own li-to-metal1 contact, or an li bridge to one beside it
set vddx {}
proc vddmc {x} {
    global vddx y
    foreach o $vddx {
        if {abs($o - $x) < 0.45} { li $x $y(vdd) $o $y(vdd); return }
    }
    mc $x $y(vdd)
    lappend vddx $x
}

# ---- the four columns: select nfets, select pfets, bitline precharge (one nwell) ----
# selects, top down: SEL0-3 tracks, nfets (gates up), DL and DLB lines, pfets (gates down),
# SEL_B0-3 tracks, PCH_B track, precharge (PCH_B gates up, EQ_B gate down), EQ_B track
proc col_plan {} {
    global y tp W_mxn W_mxp W_pch
    set y(sel0)  -0.30
    for {set k 1} {$k < 4} {incr k} { set y(sel$k) [expr {$y(sel0) - $k * $tp}] }
    set y(mxn)   [expr {$y(sel3) - $W_mxn / 2.0 - 0.275}]          ;# gate pads on the SEL3 track
    set y(dl)    [expr {$y(mxn) - $W_mxn / 2.0 - 0.21}]
    set y(dlb)   [expr {$y(dl) - 0.40}]
    set y(nw0)   [expr {$y(mxn) - $W_mxn / 2.0 - 0.345}]           ;# nwell top edge
    set y(mxp)   [expr {$y(nw0) - 0.31 - $W_mxp / 2.0}]             ;# the generator's nwell reaches 0.31 past it
    set y(selb0) [expr {$y(mxp) - $W_mxp / 2.0 - 0.32}]            ;# gate pads on the SEL_B0 track
    for {set k 1} {$k < 4} {incr k} { set y(selb$k) [expr {$y(selb0) - $k * $tp}] }
    set y(pch)   [expr {$y(selb3) - $tp}]
    set y(pc)    [expr {$y(pch) - $W_pch / 2.0 - 0.32}]            ;# PCH_B gate pads on the track
    set y(eq)    [expr {$y(pc) - $W_pch / 2.0 - 0.32}]
}
proc col_draw {} {
    global y colw blx cellw W_mxn W_mxp W_pch L_mx L_pch dev
    for {set i 0} {$i < 4} {incr i} {
        set x0 [expr {$i * $colw}]
        set bl [expr {$x0 + $blx}]; set blb [expr {$x0 + $colw - $blx}]
        # select nfets: BL | SEL | DL and DLB | SEL | BLB, bitline contact under its line
        set gx [expr {$bl + 0.22}]
        dev mn$i n $W_mxn $L_mx 1 $gx $y(mxn) 1 0
        dev mnb$i n $W_mxn $L_mx 1 [expr {$blb - 0.22}] $y(mxn) 1 0
        dev mp$i p $W_mxp $L_mx 1 $gx $y(mxp) 0 1
        dev mpb$i p $W_mxp $L_mx 1 [expr {$blb - 0.22}] $y(mxp) 0 1
        foreach d [list mn$i mnb$i] {
            li [px $d 0] [py $d 0] [px $d 0] $y(sel$i)
            mc [px $d 0] $y(sel$i)
        }
        foreach d [list mp$i mpb$i] {
            li [px $d 0] [py $d 0] [px $d 0] $y(selb$i)
            mc [px $d 0] $y(selb$i)
        }
        # bitlines: metal2 from the top edge to the precharge; taps onto the select devices
        foreach {x d1 d2} [list $bl mn$i mp$i $blb mnb$i mpb$i] {
            m2 $x 0.0 $x $y(pc)
            lm2 $x $y(mxn)
            lm2 $x $y(mxp)
        }
        # DL and DLB: an li strap from nfet to pfet, onto its metal1 line
        set xd [cx mn$i 1]; set xdb [cx mnb$i 0]
        li $xd $y(mxn) $xd $y(mxp)
        li $xdb $y(mxn) $xdb $y(mxp)
        mc $xd $y(dl)
        mc $xdb $y(dlb)
        # precharge and equaliser on one diffusion: VDD | PCH_B | BL | EQ_B | BLB | PCH_B | VDD,
        # turned over so that the two PCH_B gates face the PCH_B track
        set xc [expr {$x0 + $colw / 2.0}]
        dev pc$i p $W_pch $L_pch 3 $xc $y(pc) 1 1 1
        foreach k {0 2} { mc [px pc$i $k] [py pc$i $k] }
        mc [px pc$i 1] [py pc$i 1]
        # bitline onto its precharge contact in metal1
        m1 $bl $y(pc) [cx pc$i 1] $y(pc)
        mc [cx pc$i 1] $y(pc); v1 $bl $y(pc)
        m1 $blb $y(pc) [cx pc$i 2] $y(pc)
        mc [cx pc$i 2] $y(pc); v1 $blb $y(pc)
        # VDD sources straight down in li to the VDD track; the two beside the data-line
        # precharge leave li above it and go down in metal2
        foreach k {0 3} {
            set x [cx pc$i $k]
            if {abs($x - 6.0) < 1.0} {
                set yx [expr {$y(eq) - 0.45}]
                li $x $y(pc) $x $yx; lm2 $x $yx; m2 $x $yx $x $y(vdd); v1 $x $y(vdd) h
            } else {
                li $x $y(pc) $x $y(vdd)
                vddmc $x
            }
        }
        # nwell tie under the VDD track, between the two sources
        tap n $xc $y(vdd)
    }
    # DL and DLB lines across the four columns
    m1 [cx mn0 1] $y(dl) [cx mn3 1] $y(dl)
    m1 [cx mnb0 0] $y(dlb) [cx mnb3 0] $y(dlb)
}

# ---- sense amplifier, upper part: data-line precharge, latch pfets, latch nfets ----
# Mirror image about x = 6 except where a net and its complement trade sides; mx gives
# the mirror of an x.
proc mx {x} { global cellw; return [expr {$cellw - $x}] }

proc sa1_plan {} {
    global y W_pdl W_xp W_xn
    set y(dp)  [expr {$y(eq) - 1.35}]                 ;# data-line precharge, turned over
    set y(vdd) [expr {$y(dp) - 1.0}]
    set y(rpt) [expr {$y(vdd) - 0.52}]                ;# top of the latch pfets
    set y(sae) [expr {$y(rpt) - $W_xp - 0.42}]        ;# SAE gate bars under the lowest pfet gate
    set y(saet) [expr {$y(rpt) - 0.42}]               ;# SAE (metal3) over the OL, OR drain straps
    set y(ol)  [expr {$y(sae) - 0.45}]
    set y(or)  [expr {$y(ol) - 0.40}]
    set y(rnt) [expr {$y(or) - 0.40 - 0.275}]         ;# top of the latch nfets: gate pads 0.40 under OR
    set y(xlb) [expr {$y(rnt) - $W_xn / 2.0 - 0.30}]  ;# XL, XR bars under the cross-coupled nfets
    set y(nxb) [expr {$y(rnt) - 1.5 - 0.30}]          ;# NX bar under the done detector
    set y(vss) [expr {$y(xlb) - 0.50}]
}

proc sa1_draw {} {
    global y cellw W_pdl L_min W_xp W_pro W_prx W_bp W_xn L_xn W_dn W_bn
    # data-line precharge and equaliser, one diffusion: VDD | DL | DLB | VDD, all gates PCH_B,
    # turned over: the two outer gates face up (joined in li), the middle one down
    dev dp p $W_pdl $L_min 3 6.0 $y(dp) 1 1 1
    li [px dp 0] [py dp 0] [px dp 2] [py dp 2]
    lm2 6.0 [py dp 0]
    lm2 6.0 [py dp 1]
    m2 6.0 $y(pch) 6.0 [py dp 1]
    v1 6.0 $y(pch)
    # VDD down to the VDD track; DL and DLB out in metal1 to the column lines' metal2
    foreach k {0 3} { li [cx dp $k] $y(dp) [cx dp $k] $y(vdd); vddmc [cx dp $k] }
    mc [cx dp 1] $y(dp); m1 [cx dp 1] $y(dp) 4.5 $y(dp); v1 4.5 $y(dp) h
    mc [cx dp 2] $y(dp); m1 [cx dp 2] $y(dp) 7.5 $y(dp); v1 7.5 $y(dp) h
    m2 4.5 $y(dl) 4.5 $y(dp); v1 4.5 $y(dl) h
    m2 7.5 $y(dlb) 7.5 $y(dp); v1 7.5 $y(dlb) h
    # the latch pfets, tops aligned, gates down; left half and its mirror
    foreach {nm w x g} [list m24 $W_bp 2.25 OR m17 $W_prx 3.25 SAE m15 $W_pro 4.25 SAE m13 $W_xp 5.25 OR] {
        dev $nm p $w $L_min 1 $x [expr {$y(rpt) - $w / 2.0}] 0 1
        set mnm [string map {m24 m22 m17 m18 m15 m16 m13 m14} $nm]
        dev $mnm p $w $L_min 1 [mx $x] [expr {$y(rpt) - $w / 2.0}] 0 1
    }
    # VDD sources up to the VDD track
    foreach {d k} {m24 0 m17 0 m15 0 m13 1 m22 1 m18 1 m16 1 m14 0} {
        li [cx $d $k] $y(rpt) [cx $d $k] $y(vdd); vddmc [cx $d $k]
    }
    # OL (XM15, XM13) and OR (XM16, XM14) drains joined in metal1 over the row, onto
    # their metal2 at 4.75 and 7.25
    set yb [expr {$y(rpt) - 0.42}]
    mc [cx m15 1] $yb; mc [cx m13 0] $yb; W m1 0.23 [cx m15 1] $yb [cx m13 0] $yb; v1 4.75 $yb h
    mc [cx m16 0] $yb; mc [cx m14 1] $yb; W m1 0.23 [cx m16 0] $yb [cx m14 1] $yb; v1 7.25 $yb h
    # SAE gates: li down to a bar at the SAE level, one stack up to the metal3 track a side
    foreach {a b xs} [list m17 m15 3.95 m18 m16 8.05] {
        li [px $a 0] [py $a 0] [px $a 0] $y(sae)
        li [px $b 0] [py $b 0] [px $b 0] $y(sae)
        li [px $a 0] $y(sae) [px $b 0] $y(sae)
        # the stack stands 0.3 over the bar, its metal1 clear of the OL line under the bar
        set ys [expr {$y(sae) + 0.3}]
        R li [expr {min($xs, [px $b 0]) - 0.085}] [expr {$y(sae) - 0.085}] [expr {max($xs, [px $b 0]) + 0.085}] [expr {$ys + 0.085}]
        lm2 $xs $ys; m2 $xs $ys $xs $y(saet); v2 $xs $y(saet)
    }
    # the latch nfets, tops aligned, gates up; XM11, XM12 as two fingers on one diffusion
    # with their gate pads run together
    set hx [expr {$W_xn / 2.0}]
    foreach {nm c} [list m11 4.2 m12 7.8] {
        set yc [expr {$y(rnt) - $hx / 2.0}]
        dev ${nm}a n $hx $L_xn 1 [expr {$c - 0.245}] $yc 1 0
        dev ${nm}b n $hx $L_xn 1 [expr {$c + 0.245}] $yc 1 0
        set yp [py ${nm}a 0]
        R poly [px ${nm}a 0] [expr {$yp - 0.165}] [px ${nm}b 0] [expr {$yp + 0.165}]
        R li [px ${nm}a 0] [expr {$yp - 0.085}] [px ${nm}b 0] [expr {$yp + 0.085}]
    }
    foreach {nm w x} [list m28 $W_dn 5.5 m25 $W_bn 2.25] {
        dev $nm n $w $L_min 1 $x [expr {$y(rnt) - $w / 2.0}] 1 0
        set mnm [string map {m28 m29 m25 m23} $nm]
        dev $mnm n $w $L_min 1 [mx $x] [expr {$y(rnt) - $w / 2.0}] 1 0
    }
    # gates: OR to the OR line, OL to the OL line (li under the lines, metal1 lines)
    li [px m24 0] [py m24 0] [px m24 0] [py m25 0]; mc [px m24 0] $y(or)
    li [px m22 0] [py m22 0] [px m22 0] [py m23 0]; mc [px m22 0] $y(ol)
    li [px m13 0] [py m13 0] [px m13 0] $y(or); li [px m13 0] $y(or) [px m28 0] $y(or)
    li [px m28 0] [py m28 0] [px m28 0] $y(or); mc [px m13 0] $y(or)
    li [px m14 0] [py m14 0] [px m14 0] $y(ol); li [px m14 0] $y(ol) [px m29 0] $y(ol)
    li [px m29 0] [py m29 0] [px m29 0] $y(ol); mc [px m14 0] $y(ol)
    li 4.2 [py m11a 0] 4.2 $y(or); mc 4.2 $y(or)
    li 7.8 [py m12a 0] 7.8 $y(ol); mc 7.8 $y(ol)
    m1 [px m24 0] $y(or) 7.25 $y(or)
    m1 4.75 $y(ol) [px m22 0] $y(ol)
    # OL: XM11 and XM28 drains in metal1 over the row, and the metal2 joining it all
    set yn [expr {$y(rnt) - 0.75}]
    mc [cx m11a 1] $yn; mc [cx m28 0] $yn; W m1 0.23 [cx m11a 1] $yn [cx m28 0] $yn
    mc [cx m12a 1] $yn; mc [cx m29 1] $yn; W m1 0.23 [cx m29 1] $yn [cx m12a 1] $yn
    foreach {x yl} [list 4.75 $y(ol) 7.25 $y(or)] {
        v1 $x $yn h; v1 $x $yl h; m2 $x $yb $x $yn
    }
    # XL, XR: the outer sources of XM11, XM12 on an li bar, metal2 up to XM17, XM18
    foreach {a b xr} [list m11a m11b [cx m17 1] m12b m12a [cx m18 0]] {
        set xo [cx $a 0]; set xi [cx $b 1]
        if {$a eq "m12b"} { set xo [cx $a 1]; set xi [cx $b 0] }
        li $xo [expr {$y(rnt) - 0.3}] $xo $y(xlb); li $xi [expr {$y(rnt) - 0.3}] $xi $y(xlb)
        li $xr $y(xlb) $xi $y(xlb)
        lm2 $xr $y(xlb)
        m2 $xr $y(xlb) $xr $y(rpt)
        lm2 $xr [expr {$y(rpt) - 0.2}]
    }
    # NX: the two detector drains on an li bar
    li [cx m28 1] [expr {$y(rnt) - 0.3}] [cx m28 1] $y(nxb); li [cx m29 0] [expr {$y(rnt) - 0.3}] [cx m29 0] $y(nxb)
    li [cx m28 1] $y(nxb) [cx m29 0] $y(nxb)
    # SR and SL: buffer drains joined in metal2
    foreach {p n k} {m24 m25 1 m22 m23 0} {
        set x [cx $p $k]
        lm2 $x [expr {$y(rpt) - 0.3}]
        lm2 $x [expr {$y(rnt) - 0.21}]
        m2 $x [expr {$y(rpt) - 0.3}] $x [expr {$y(rnt) - 0.21}]
    }
    # buffer nfet sources down to VSS
    foreach {d k} {m25 0 m23 1} { li [cx $d $k] [expr {$y(rnt) - 0.2}] [cx $d $k] $y(vss); mc [cx $d $k] $y(vss) }
}

# ---- sense amplifier, lower part: SAE tail, input pair ABBA over BAAB with dummies ----
proc sa2_plan {} {
    global y W_tail W_in L_in
    set y(tt)  [expr {$y(vss) - 0.50}]                ;# tail top
    set y(tp)  [expr {$y(tt) - $W_tail - 0.275}]      ;# tail gate pads (SAE)
    set y(pat) [expr {$y(tt) - $W_tail - 1.30}]       ;# row A top
    set y(pab) [expr {$y(pat) - $W_in}]
    set y(xr)  [expr {$y(pab) - 0.30}]                ;# gap: XR, TAIL, XL lines
    set y(tl)  [expr {$y(xr) - 0.46}]
    set y(xl)  [expr {$y(tl) - 0.46}]
    set y(pbt) [expr {$y(xl) - 0.45}]                 ;# row B top
    set y(pbb) [expr {$y(pbt) - $W_in}]
}

proc sa2_draw {} {
    global y W_tail L_tail W_in L_in dumx
    # tail: XM9 and XM10 on one diffusion, VSS | SAE | TAIL | SAE | VSS, gates run together
    set yc [expr {$y(tt) - $W_tail / 2.0}]
    dev m9 n $W_tail $L_tail 1 5.78 $yc 0 1
    dev m10 n $W_tail $L_tail 1 6.22 $yc 0 1
    set yp [py m9 0]
    R poly [px m9 0] [expr {$yp - 0.165}] [px m10 0] [expr {$yp + 0.165}]
    # SAE down a metal2 lane a side (3.95 and its mirror 8.05) onto the gate bar, so that
    # XL and XR see the same SAE beside their lanes; the right one stops under the pair
    li 3.95 $yp 8.05 $yp
    lm2 3.95 $yp; m2 3.95 [expr {$y(sae) + 0.3}] 3.95 $yp
    lm2 8.05 $yp; m2 8.05 [expr {$y(sae) + 0.3}] 8.05 $y(sb)
    # the gate bar lies beside row A's DL bar; two SAE stubs in li beside row B's DLB bar
    # give DLB the same SAE coupling (the gap between them trims it to the gate bar's)
    li 3.95 $y(sb) 5.77 $y(sb); li 6.23 $y(sb) 8.05 $y(sb); lm2 3.95 $y(sb); lm2 8.05 $y(sb)
    foreach x [list [cx m9 0] [cx m10 1]] { li $x [expr {$y(tt) - 0.1}] $x $y(vss) }
    li [cx m9 0] $y(vss) [cx m10 1] $y(vss)
    tap p 6.0 $y(vss)
    # TAIL: metal2 from the tail's middle contact to the TAIL line between the rows
    lm2 6.0 $yc
    m2 6.0 $yc 6.0 $y(tl)
    # input pair: row A is DL DLB DLB DL (XL TAIL XR TAIL XL), row B the other way round
    set yca [expr {$y(pat) - $W_in / 2.0}]
    set ycb [expr {$y(pbt) - $W_in / 2.0}]
    dev pa n $W_in $L_in 4 6.0 $yca 1 0
    dev pb n $W_in $L_in 4 6.0 $ycb 0 1
    # dummies at the row ends: drain, gate and source on VSS
    set dumx [expr {[cx pa 4] - 6.0 + 0.145 + 0.335 + $L_in / 2.0 + 0.29}]
    foreach s {-1 1} {
        set xd [expr {6.0 + $s * $dumx}]
        dev da$s n $W_in $L_in 1 $xd $yca 1 0
        dev db$s n $W_in $L_in 1 $xd $ycb 0 1
        set xo [cx da$s [expr {$s < 0 ? 0 : 1}]]; set xi [cx da$s [expr {$s < 0 ? 1 : 0}]]
        foreach x [list $xo $xi] { li $x $yca $x $ycb }
        li $xo [expr {($y(pab) + $y(pbt)) / 2.0}] $xi [expr {($y(pab) + $y(pbt)) / 2.0}]
        mc $xo $yca v; mc $xo $ycb v
        set ypb [py db$s 0]
        m1 $xo $y(vss) $xo $ypb; m1 $xo $ypb $xd $ypb; mc $xd $ypb
        li $xd [py da$s 0] $xd $y(vss); mc $xd $y(vss)
    }
    # gates: row A pads up (DLB inner pair joined at pad level, DL outer pair on a bar above);
    # row B pads down (DL inner pair at pad level, DLB outer pair on a bar below)
    set ya [py pa 0]; set yb [py pb 0]
    set ydla [expr {$ya + 0.34}]; set ydlbb [expr {$yb - 0.34}]
    li [px pa 1] $ya [px pa 2] $ya
    li [px pa 0] $ya [px pa 0] $ydla; li [px pa 3] $ya [px pa 3] $ydla; li [px pa 0] $ydla [px pa 3] $ydla
    li [px pb 1] $yb [px pb 2] $yb
    li [px pb 0] $yb [px pb 0] $ydlbb; li [px pb 3] $yb [px pb 3] $ydlbb; li [px pb 0] $ydlbb [px pb 3] $ydlbb
    # data lines down their lanes to both rows
    lm2 5.66 $ydla; lm2 5.66 $yb
    lm2 6.34 $ya; lm2 6.34 $ydlbb
    # over the latch the lanes stand 0.5 off the axis, clear of the NX stack on it
    set yu [expr {$y(vdd) - 0.6}]; set yj [expr {$y(tt) - 2.3}]
    m2 5.66 $y(dp) 5.66 $yu; m2 5.66 $yu 5.5 $yu; m2 5.5 $yu 5.5 $yj; m2 5.5 $yj 5.66 $yj; m2 5.66 $yj 5.66 $yb
    m2 6.34 $y(dp) 6.34 $yu; m2 6.34 $yu 6.5 $yu; m2 6.5 $yu 6.5 $yj; m2 6.5 $yj 6.34 $yj; m2 6.34 $yj 6.34 $ydlbb
    v1 5.66 $y(dp); v1 6.34 $y(dp)
    # TAIL: li straight through between the rows
    foreach k {1 3} {
        li [cx pa $k] $yca [cx pa $k] $ycb
        mc [cx pa $k] $y(tl)
    }
    m1 [cx pa 1] $y(tl) [cx pa 3] $y(tl); v1 6.0 $y(tl)
    # XR: row A middle down, row B ends up (left in li, right in metal2, which goes on up)
    # XL: row B middle up, row A ends down (right in li, left in metal2, which goes on up)
    set xa [cx pa 0]; set xm [cx pa 2]; set xz [cx pa 4]
    li $xm [expr {$y(pab) + 0.1}] $xm $y(xr); mc $xm $y(xr)
    li $xa [expr {$y(pbt) - 0.1}] $xa $y(xr); mc $xa $y(xr)
    lm2 $xz [expr {$y(pbt) - 0.3}]; v1 $xz $y(xr) h
    m2 $xz [expr {$y(pbt) - 0.3}] $xz $y(xlb)
    m1 $xa $y(xr) $xz $y(xr)
    li $xm [expr {$y(pbt) - 0.1}] $xm $y(xl); mc $xm $y(xl)
    li $xz [expr {$y(pab) + 0.1}] $xz $y(xl); mc $xz $y(xl)
    lm2 $xa [expr {$y(pab) + 0.3}]; v1 $xa $y(xl) h
    m2 $xa [expr {$y(pbt) - 0.3}] $xa $y(xlb)
    m1 $xa $y(xl) $xz $y(xl)
    lm2 $xa $y(xlb); lm2 $xz $y(xlb)
}

# ---- output stage under the pair: nfets (gates down), a gate channel, pfets (gates up) ----
# gate x of each stack; a stack's nfet and pfet share their gate through the channel
set ox(kp)  1.0   ;# XM39 / XM38: Q keeper, gate QK
set ox(qk)  3.05  ;# XM37 / XM36: QK, gate Q
set ox(rs)  4.05  ;# XM30: NX reset, gate SAE (pfet only)
set ox(dn)  5.05  ;# XM33 / XM32: SA_done, gate NX
set ox(kd)  6.35 ;# XM31: NX keeper, gate SA_done (pfet only)
set ox(q)   7.53  ;# XM35: Q pull-down, gate SR; XM34: Q pull-up, gate SLB, two fingers
set ox(sb)  9.53  ;# XM27 / XM26: SLB, gate SL

proc sa3_plan {} {
    global y W_qn
    set y(sb)  [expr {$y(pbb) - 0.615 - 0.435}]       ;# SAE stub under row B
    set y(vb)  [expr {$y(pbb) - 0.615 - 0.85}]        ;# VSS line of the stage
    set y(oa)  [expr {$y(vb) - 0.40}]                 ;# SA_done, SLB over the nfets
    set y(onb) [expr {$y(oa) - 0.30 - $W_qn}]         ;# nfet bottoms
    set y(c1)  [expr {$y(onb) - 0.275 - 0.35}]        ;# channel: SR
    set y(c2)  [expr {$y(c1) - 0.40}]                 ;# Q
    set y(c3)  [expr {$y(c2) - 0.40}]                 ;# QK, SA_done, SLB
    set y(opt) [expr {$y(c3) - 0.35 - 0.32}]          ;# pfet tops
    set y(ob1) [expr {$y(opt) - 2.0 - 0.35}]          ;# NX, SLB under the pfets
    set y(ob2) [expr {$y(ob1) - 0.40}]                ;# SA_done
    set y(vdb) [expr {$y(ob2) - 0.45}]                ;# VDD line of the stage, nwell ties
    set y(bot) [expr {$y(vdb) - 0.50}]
}

proc sa3_draw {} {
    global cellw y ox W_qn W_qp W_qkn W_qkp W_kn W_kp L_k W_donen W_donep W_dp W_dk L_dk W_bbn W_bbp L_min
    # nfets, bottoms aligned
    foreach {nm w l x} [list m39 $W_kn $L_k $ox(kp) m37 $W_qkn $L_min $ox(qk) m33 $W_donen $L_min $ox(dn) \
                          m35 $W_qn $L_min $ox(q) m27 $W_bbn $L_min $ox(sb)] {
        dev $nm n $w $l 1 $x [expr {$y(onb) + $w / 2.0}] 0 1
    }
    # pfets, tops aligned; XM34 as two fingers sharing Q, gates run together
    foreach {nm w l x} [list m38 $W_kp $L_k $ox(kp) m36 $W_qkp $L_min $ox(qk) m30 $W_dp $L_min $ox(rs) \
                          m32 $W_donep $L_min $ox(dn) m31 $W_dk $L_dk $ox(kd) m26 $W_bbp $L_min $ox(sb)] {
        dev $nm p $w $l 1 $x [expr {$y(opt) - $w / 2.0}] 1 0
    }
    set hq [expr {$W_qp / 2.0}]
    dev m34a p $hq $L_min 1 $ox(q) [expr {$y(opt) - $hq / 2.0}] 1 0
    dev m34b p $hq $L_min 1 [expr {$ox(q) + 0.44}] [expr {$y(opt) - $hq / 2.0}] 1 0
    set yp [py m34a 0]
    R poly [px m34a 0] [expr {$yp - 0.165}] [px m34b 0] [expr {$yp + 0.165}]
    li [px m34a 0] $yp [px m34b 0] $yp
    # shared gates through the channel
    foreach {n p} {m39 m38 m37 m36 m33 m32 m27 m26} { li [px $n 0] [py $n 0] [px $p 0] [py $p 0] }
    # rails: nfet sources up to the VSS line, pfet sources down to the VDD line
    foreach {d k dx} {m39 0 0 m37 1 0.33 m33 1 0 m35 0 0 m27 1 0} {
        set x [cx $d $k]
        li $x [expr {$y(onb) + 0.1}] $x $y(vb); li $x $y(vb) [expr {$x + $dx}] $y(vb); mc [expr {$x + $dx}] $y(vb)
    }
    foreach {d k} {m38 0 m36 1 m30 0 m32 1 m31 1 m34a 0 m34b 1 m26 1} {
        li [cx $d $k] [expr {$y(opt) - 0.1}] [cx $d $k] $y(vdb); mc [cx $d $k] $y(vdb)
    }
    # Q: keeper and driver drains in metal2, the channel's Q line to the QK gate
    foreach {n p} {m39 m38 m35 m34a} {
        set x [cx $n 1]
        lm2 $x [expr {$y(onb) + 0.2}]; lm2 $x [expr {$y(opt) - 0.2}]
        m2 $x [expr {$y(onb) + 0.2}] $x [expr {$y(opt) - 0.2}]
        v1 $x $y(c2) h
    }
    m1 [cx m39 1] $y(c2) [cx m35 1] $y(c2); mc $ox(qk) $y(c2)
    # QK: drains in metal2, to the keeper's gate
    set x [cx m37 0]
    lm2 $x [expr {$y(onb) + 0.2}]; lm2 $x [expr {$y(opt) - 0.2}]
    m2 $x [expr {$y(onb) + 0.2}] $x [expr {$y(opt) - 0.2}]
    v1 $x $y(c3) h; m1 $ox(kp) $y(c3) $x $y(c3); mc $ox(kp) $y(c3)
    # SR down its metal2 to the channel, across to the pull-down's gate
    set xs [expr {[cx m24 1]}]
    m2 $xs [expr {$y(rnt) - 0.21}] $xs $y(c1); v1 $xs $y(c1)
    li [px m35 0] [py m35 0] [px m35 0] $y(c1); mc [px m35 0] $y(c1)
    m1 $xs $y(c1) [px m35 0] $y(c1)
    # SAE down its metal2 to the reset's gate
    m2 3.95 [py m9 0] 3.95 [py m30 0]; lm2 3.95 [py m30 0]
    # NX: from the detector's bar over to its lane at 4.85, down to the gate and the drains
    # NX: from the detector's bar on the axis down in metal3, so that it passes XL and XR,
    # DL and DLB alike; onto the drains' metal1 at 6.1 and up a metal2 to the gate
    mc 6.0 $y(nxb); v1 6.0 $y(nxb); v2 6.0 $y(nxb)
    m3 6.0 $y(nxb) 6.0 $y(ob1); m3 6.0 $y(ob1) 6.1 $y(ob1)
    v2 6.1 $y(ob1); v1 6.1 $y(ob1)
    m2 $ox(dn) $y(c3) $ox(dn) $y(ob1); lm2 $ox(dn) $y(c3)
    foreach {d k} {m30 1 m31 0} { li [cx $d $k] [expr {$y(opt) - 0.1}] [cx $d $k] $y(ob1); mc [cx $d $k] $y(ob1) }
    m1 [cx m30 1] $y(ob1) 6.1 $y(ob1); v1 $ox(dn) $y(ob1) h
    # SA_done: drains on metal1 over and under the stage, joined in metal2 at 5.6; to the keeper's gate
    li [cx m33 0] [expr {$y(onb) + 0.1}] [cx m33 0] $y(oa); mc [cx m33 0] $y(oa)
    li [cx m32 0] [expr {$y(opt) - 0.1}] [cx m32 0] $y(ob2); mc [cx m32 0] $y(ob2)
    m1 [cx m33 0] $y(oa) 5.6 $y(oa); m1 [cx m32 0] $y(ob2) 5.6 $y(ob2)
    v1 5.6 $y(oa) h; v1 5.6 $y(ob2) h; v1 5.6 $y(c3) h
    m2 5.6 $y(oa) 5.6 $y(ob2)
    li [px m31 0] [py m31 0] [px m31 0] $y(c3); mc [px m31 0] $y(c3)
    m1 5.6 $y(c3) [px m31 0] $y(c3)
    # SL down its metal2 to the SLB stack's gate
    set xl [cx m22 0]
    m2 $xl [expr {$y(rnt) - 0.21}] $xl $y(c2); lm2 $xl $y(c2)
    # SLB: drains on metal1 over and under, joined in metal2 at 10.3; to the pull-up's gate
    li [cx m27 0] [expr {$y(onb) + 0.1}] [cx m27 0] $y(oa); mc [cx m27 0] $y(oa)
    li [cx m26 0] [expr {$y(opt) - 0.1}] [cx m26 0] $y(ob1); mc [cx m26 0] $y(ob1)
    m1 [cx m27 0] $y(oa) 10.3 $y(oa); m1 [cx m26 0] $y(ob1) 10.3 $y(ob1)
    v1 10.3 $y(oa); v1 10.3 $y(ob1); v1 10.3 $y(c3) h
    m2 10.3 $y(oa) 10.3 $y(ob1)
    set xg [expr {[px m34b 0]}]
    li $xg $yp $xg $y(c3); mc $xg $y(c3)
    m1 $xg $y(c3) 10.3 $y(c3)
    # VSS line of the stage, fed by the dummies' straps; VDD line on a strap from the VDD track
    R m1 0.2 [expr {$y(vb) - 0.07}] 10.0 [expr {$y(vb) + 0.07}]
    foreach s {-1 1} {
        set xo [cx da$s [expr {$s < 0 ? 0 : 1}]]
        m1 $xo [py db$s 0] $xo $y(vb)
    }
    R m1 0.2 [expr {$y(vdb) - 0.07}] 10.0 [expr {$y(vdb) + 0.07}]
    foreach x {2.2 5.9 8.9} { tap n $x $y(vdb) }
    R nwell 0.0 [expr {$y(c2) - 0.2}] $cellw [expr {$y(vdb) - 0.4}]
    m2 0.3 $y(vdd) 0.3 $y(vdb); v1 0.3 $y(vdd); v1 0.3 $y(vdb)
}

# ---- the slice ----
if {[info exists env(UMARS_LAYOUT_DIR)]} { set out $env(UMARS_LAYOUT_DIR) } else { set out build/layout }
set gdir [file join $out gen]
file mkdir $gdir
addpath $gdir
drc off
snap internal
cellname create umars_slice
load umars_slice
col_plan
sa1_plan
sa2_plan
sa3_plan
set cellh [sn [expr {-$y(bot)}]]
set yoff $cellh
puts "umars_slice: $cellw x $cellh um"
col_draw
sa1_draw
sa2_draw
sa3_draw
# the lines that cross the slice, each once, edge to edge so that slices abut
foreach t {sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 pch eq vdd vss} {
    R m1 0.0 [expr {$y($t) - 0.07}] $cellw [expr {$y($t) + 0.07}]
}
# SAE crosses over the latch pfets' mirrored drain straps, away from the OL and OR lines,
# which lie one above the other and would see it unequally
R m3 0.0 [expr {$y(saet) - 0.15}] $cellw [expr {$y(saet) + 0.15}]
# substrate ties on the VSS track, and the select nfets' tie on a metal2 strap down to it
tap p 1.0 $y(vss); tap p 11.0 $y(vss)
tap p 1.5 $y(mxn) 0.34; v1 1.5 $y(mxn); m2 1.5 $y(mxn) 1.5 $y(vss); v1 1.5 $y(vss)
# nwell: select pfets, bitline and data-line precharge, latch pfets
R nwell 0 $y(nw0) $cellw [expr {$y(sae) - 0.2}]

# ---- ports, labelled on metal in the top cell, in the schematic's order ----
proc pin {name idx layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}
set idx 1
foreach s {BL BLB} {
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {$i * $colw + ($s eq "BL" ? $blx : $colw - $blx)}]
        pin $s$i $idx m2 [expr {$x - 0.07}] -0.3 [expr {$x + 0.07}] 0.0
        incr idx
    }
}
foreach {name layer x t} {
    PCH_B m1 0.3 pch  EQ_B m1 0.3 eq  SEL0 m1 0.3 sel0  SEL1 m1 0.3 sel1  SEL2 m1 0.3 sel2
    SEL3 m1 0.3 sel3  SEL_B0 m1 0.3 selb0  SEL_B1 m1 0.3 selb1  SEL_B2 m1 0.3 selb2
    SEL_B3 m1 0.3 selb3  SAE m3 0.3 saet  DL m1 2.5 dl  DLB m1 9.5 dlb  Q m1 2.2 c2
    SA_done m1 5.2 oa  VDD m1 0.7 vdd  VSS m1 0.7 vss
} {
    set h [expr {$layer eq "m3" ? 0.15 : 0.07}]
    pin $name $idx $layer [expr {$x - 0.15}] [expr {$y($t) - $h}] [expr {$x + 0.15}] [expr {$y($t) + $h}]
    incr idx
}

# ---- out ----
load umars_slice
select top cell
puts "umars_slice bbox (internal units): [box values]"
gds write $out/umars_slice.gds
quit -noprompt
