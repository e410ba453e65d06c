# umars_slice: one bit of the UMARS word, drawn in Magic for sky130A.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/umars_slice.tcl
# writes $env(UMARS_LAYOUT_DIR)/umars_slice.mag and .gds (default build/layout).

# ---- device sizes, um (W, L); the schematic's names beside them ----
# umars_precharge, one a column
set W_pch   0.6  ;# XM1, XM2: BL, BLB to VDD
set L_pch   0.15
set W_eq    0.42 ;# XM3: BL to BLB
set L_eq    0.15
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
set W_pdl   0.84 ;# XM19, XM20: data-line precharge
set W_eqdl  0.5  ;# XM21: data-line equaliser
set W_bp    1.2  ;# XM22, XM24: output buffers SL, SR, pfet
set W_bn    0.6  ;# XM23, XM25: output buffers SL, SR, nfet
set W_bbp   1.6  ;# XM26: SLB, pfet
set W_bbn   0.8  ;# XM27: SLB, nfet
set W_dn    1.5  ;# XM28, XM29: done detector
set W_dp    0.42 ;# XM30: NX reset
set W_dk    0.42 ;# XM31: NX keeper
set L_dk    0.5
set W_donep 2.0  ;# XM32: SA_done, pfet
set W_donen 1.0  ;# XM33: SA_done, nfet
set W_qp    8.0  ;# XM34: Q pull-up, drawn as two fingers of W_qp/2
set W_qn    2.0  ;# XM35: Q pull-down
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
set pitch   0.66  ;# metal3 tracks: 0.34 wide, 0.32 apart
set trw     0.34
set bmarg   0.40  ;# band edge to the first track, and last track to the band edge
set tapgap  0.35  ;# tap strip to the row, and to the first track
set slot0   0.75  ;# metal4 joins: x = slot0 + k * slotp
set slotp   0.70

# ---- kit rules the drawing relies on (sky130A.tcl device generator) ----
set gpc(n)  0.275 ;# gate to poly-contact centre, nfet
set gpc(p)  0.32  ;# the same, pfet
set g2dc    0.145 ;# gate edge to diffusion-contact centre
set pcext   0.165 ;# poly-contact pad, half height
set gext    0.13  ;# poly past the diffusion without a contact

proc sn {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [sn [expr {min($x1,$x2)}]]; set xb [sn [expr {max($x1,$x2)}]]
    set ya [sn [expr {min($y1,$y2)}]]; set yb [sn [expr {max($y1,$y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
# via1 with its metals stretched north-south (ns) or east-west (ew) by 0.05 um
proc via1 {x y {dir ns}} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    if {$dir eq "ns"} {
        rect m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
        rect m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    } else {
        rect m1 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
        rect m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    }
}
proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    rect m3 [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}]
}
proc via3 {x y} {
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect m4 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    rect m3 [expr {$x-0.21}] [expr {$y-0.16}] [expr {$x+0.21}] [expr {$y+0.16}]
}

# ---- the devices, row by row, top to bottom ----
# A device: name type(n|p) W L nf xc gate-side(top|bot) terminals.
# Terminals run c0 g0 c1 g1 ... c(nf): a net name, NET#k for the k-th track of NET in
# its band, "jog" for a contact wired in metal1 to its column's bitline, or "-" (none).
# Gates leave towards their side, contacts towards the other; each goes down metal2 to
# its net's metal3 track in the band it enters.
set rows {}
set rowdevs [dict create]
proc row {name type gside devs} {
    global rows rowdevs
    lappend rows $name
    dict set rowdevs $name [list $type $gside $devs]
}

# columns: precharge, equaliser, mux pfets (one nwell), mux nfets
set pc {}; set eq {}; set pm {}; set nm {}
for {set i 0} {$i < 4} {incr i} {
    set x0 [expr {$i * $colw}]
    lappend pc [list pcl$i $W_pch $L_pch 1 [expr {$x0 + 0.95}] {jog PCH_B VDD}]
    lappend pc [list pcr$i $W_pch $L_pch 1 [expr {$x0 + 2.05}] {VDD PCH_B jog}]
    lappend eq [list eq$i  $W_eq  $L_eq  1 [expr {$x0 + 1.50}] {jog EQ_B jog}]
    lappend pm [list pml$i $W_mxp $L_mx  1 [expr {$x0 + 0.95}] [list jog SEL_B$i DL]]
    lappend pm [list pmr$i $W_mxp $L_mx  1 [expr {$x0 + 2.05}] [list DLB SEL_B$i jog]]
    lappend nm [list nml$i $W_mxn $L_mx  1 [expr {$x0 + 0.95}] [list jog SEL$i DL]]
    lappend nm [list nmr$i $W_mxn $L_mx  1 [expr {$x0 + 2.05}] [list DLB SEL$i jog]]
}
row P1 p top $pc
row P2 p top $eq
row P3 p top $pm
row N1 n bot $nm

# sense amplifier: resets and cross-coupled pfets, mirrored about the centre
row S1 p top [list \
    [list m17 $W_prx $L_min 1 0.95  {VDD SAE XL}] \
    [list m15 $W_pro $L_min 1 2.15  {VDD SAE OL}] \
    [list m13 $W_xp  $L_min 1 3.35  {OL OR VDD}] \
    [list m19 $W_pdl $L_min 1 4.80  {VDD PCH_B DL}] \
    [list m21 $W_eqdl $L_min 1 6.00 {DL PCH_B DLB}] \
    [list m20 $W_pdl $L_min 1 7.20  {DLB PCH_B VDD}] \
    [list m14 $W_xp  $L_min 1 8.65  {VDD OL OR}] \
    [list m16 $W_pro $L_min 1 9.85  {OR SAE VDD}] \
    [list m18 $W_prx $L_min 1 11.05 {XR SAE VDD}] ]
# cross-coupled nfets, SAE tail and done detector
set hx [expr {$W_xn / 2.0}]
row S2 n top [list \
    [list m28  $W_dn   $L_min  1 0.95  {NX OR#g OL}] \
    [list m11a $hx     $L_xn   1 2.35  {OL OR#g XL}] \
    [list m11b $hx     $L_xn   1 3.55  {XL OR#g OL}] \
    [list m9   $W_tail $L_tail 1 4.95  {VSS SAE TAIL}] \
    [list m10  $W_tail $L_tail 1 7.05  {TAIL SAE VSS}] \
    [list m12b $hx     $L_xn   1 8.45  {OR OL#g XR}] \
    [list m12a $hx     $L_xn   1 9.65  {XR OL#g OR}] \
    [list m29  $W_dn   $L_min  1 11.05 {OR OL#g NX}] ]
# input pair, ABBA over BAAB on shared diffusion, with a dummy at each row end whose
# drain, gate and source are all VSS (=g: the contact tied to its gate in metal1)
# dummy centre to the pair's centre: half the four-finger strip, 0.335 um of diffusion gap,
# half a dummy (2.6 um at L_in = 0.5)
set dumx [expr {((3 * ($L_in + 0.29) + $L_in + 0.58) + ($L_in + 0.58)) / 2.0 + 0.335}]
row S3 n top [list \
    [list dA1 $W_in $L_in 1 [expr {6.0 - $dumx}] {=g VSS =g}] \
    [list inA $W_in $L_in 4 6.0 {XL#a DL TAIL DLB XR#a DLB TAIL DL XL#a}] \
    [list dA2 $W_in $L_in 1 [expr {6.0 + $dumx}] {=g VSS =g}] ]
row S4 n bot [list \
    [list dB1 $W_in $L_in 1 [expr {6.0 - $dumx}] {=g VSS =g}] \
    [list inB $W_in $L_in 4 6.0 {XR#b DLB TAIL DL XL#b DL TAIL DLB XR#b}] \
    [list dB2 $W_in $L_in 1 [expr {6.0 + $dumx}] {=g VSS =g}] ]
# output stage: buffers, done detector, Q driver and keeper
row S5 n top [list \
    [list m23 $W_bn    $L_min 1 0.75  {SL OL VSS}] \
    [list m25 $W_bn    $L_min 1 2.05  {SR OR VSS}] \
    [list m27 $W_bbn   $L_min 1 3.35  {SLB SL VSS}] \
    [list m33 $W_donen $L_min 1 4.65  {SA_done NX VSS}] \
    [list m35 $W_qn    $L_min 1 6.75  {Q SR VSS}] \
    [list m37 $W_qkn   $L_min 1 9.00  {QK Q VSS}] \
    [list m39 $W_kn    $L_k   1 10.55 {Q QK VSS}] ]
set hq [expr {$W_qp / 2.0}]
row S6 p top [list \
    [list m22  $W_bp    $L_min 1 0.45  {SL OL VDD}] \
    [list m24  $W_bp    $L_min 1 1.55  {SR OR VDD}] \
    [list m26  $W_bbp   $L_min 1 2.65  {SLB SL VDD}] \
    [list m30  $W_dp    $L_min 1 3.75  {NX SAE VDD}] \
    [list m31  $W_dk    $L_dk  1 4.95  {NX SA_done VDD}] \
    [list m32  $W_donep $L_min 1 6.15  {SA_done NX VDD}] \
    [list m34a $hq      $L_min 1 7.25  {Q SLB VDD}] \
    [list m34b $hq      $L_min 1 8.35  {VDD SLB Q}] \
    [list m36  $W_qkp   $L_min 1 9.45  {QK Q VDD}] \
    [list m38  $W_kp    $L_k   1 10.95 {Q QK VDD}] ]

# ---- bands between the rows: tracks top to bottom, and a tap strip ----
# A band is named by the rows it lies between. tap: n (VDD, in an nwell) or p (VSS),
# drawn next to the row above. Full-width nets run from edge to edge so that slices abut.
set bands {
    B0  {PCH_B}                                            -
    B1  {VDD EQ_B}                                         n
    B2  {SEL_B0 SEL_B1 SEL_B2 SEL_B3}                      -
    B3  {DL DLB}                                           -
    B4  {VSS SEL0 SEL1 SEL2 SEL3 PCH_B SAE OL OR}          p
    B5  {VDD DL DLB XL XR OL OR OL#g OR#g SAE}             n
    B6  {OL OR NX XL XR TAIL VSS DL DLB}                   p
    B7  {XL#a XR#a TAIL XL#b XR#b}                         -
    B8  {DL DLB VSS OL OR SL NX SR Q QK}                   -
    B9  {VSS SR SL SLB SA_done Q QK OL OR SAE NX}          p
    B10 {VDD SL SR SLB NX SA_done Q QK}                    n
}
set fullwidth {PCH_B EQ_B SEL_B0 SEL_B1 SEL_B2 SEL_B3 SEL0 SEL1 SEL2 SEL3 SAE VDD VSS}
# metal4 joins between the bands of one net: slot k at x = slot0 + k * slotp
set joins {
    VDD 0  VSS 1  PCH_B 2  SL 2  SAE 3  TAIL 4  Q 4  DL 5  SA_done 5  XL 6  QK 6
    OL 7  OR 8  XR 9  SR 9  DLB 10  SLB 10  NX 11
}
# p-tap stubs to the VSS track below them (band B4), one a column, clear of the gates
set stubs4 {1.5 4.5 7.5 10.5}

# ---- geometry of one device: gate and contact x, its extent about its centre ----
proc devgeom {type w l nf xc gside} {
    global gpc g2dc pcext gext
    set he [expr {($nf == 1 || $l / 2.0 > 0.0925) ? $l / 2.0 : 0.0925}]
    set fw [expr {2.0 * $he + 0.58}]
    set dx [expr {$fw - 0.29}]
    set corex [expr {($nf - 1) * $dx + $fw}]
    set gx {}; set cx {}
    for {set k 0} {$k < $nf} {incr k} {
        set g [expr {$xc - $corex / 2.0 + $fw / 2.0 + $k * $dx}]
        lappend gx $g
        if {$k == 0} { lappend cx [expr {$g - $he - $g2dc}] }
        lappend cx [expr {$g + $he + $g2dc}]
    }
    set hw [expr {$w / 2.0}]
    set padc [expr {$hw + $gpc($type) + $pcext}]
    set top [expr {$gside eq "top" ? $padc : $hw + $gext}]
    set bot [expr {$gside eq "top" ? $hw + $gext : $padc}]
    return [list $gx $cx $top $bot [expr {$xc - $corex / 2.0}] [expr {$xc + $corex / 2.0}]]
}

# ---- vertical plan: bands and rows alternate from the top (y = 0) down ----
array set bandtop {}; array set trky {}; array set bandtap {}; array set tapy {}
array set rowyc {}; array set rowtop {}; array set rowbot {}
set y 0.0
set bi 0
set order {}
foreach {bname btracks btap} $bands {
    lappend order $bname
    set bandtop($bname) $y
    set bandtap($bname) $btap
    if {$btap ne "-"} {
        set tapy($bname) [expr {$y - $tapgap - 0.205}]
        set y [expr {$y - $tapgap - 0.41 - $tapgap}]
    } else {
        set y [expr {$y - $bmarg}]
    }
    set y [expr {$y - $trw / 2.0}]
    set n 0
    foreach t $btracks {
        if {$n > 0} { set y [expr {$y - $pitch}] }
        set trky($bname,$t) [sn $y]
        incr n
    }
    set y [expr {$y - $trw / 2.0 - $bmarg}]
    set bandbot($bname) $y
    if {$bi < [llength $rows]} {
        set r [lindex $rows $bi]
        lassign [dict get $rowdevs $r] type gside devs
        set mt 0.0; set mb 0.0
        foreach d $devs {
            lassign $d name w l nf xc
            lassign [devgeom $type $w $l $nf $xc $gside] gx cx top bot
            set mt [expr {max($mt, $top)}]; set mb [expr {max($mb, $bot)}]
        }
        set rowtop($r) $y
        set rowyc($r) [sn [expr {$y - $mt}]]
        set y [expr {$rowyc($r) - $mb}]
        set rowbot($r) $y
    }
    incr bi
}
set cellh [sn [expr {-$y}]]
puts "umars_slice: $cellw x $cellh um"

# ---- drawing ----
set yoff $cellh
proc rect {layer x1 y1 x2 y2} {
    global yoff
    set xa [sn [expr {min($x1,$x2)}]]; set xb [sn [expr {max($x1,$x2)}]]
    set ya [sn [expr {min($y1,$y2) + $yoff}]]; set yb [sn [expr {max($y1,$y2) + $yoff}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

drc off
snap internal
set gens [dict create]
proc gen {type w l nf gside} {
    global gens
    set key "$type $w $l $nf $gside"
    if {![dict exists $gens $key]} {
        set tc [expr {$gside eq "top"}]
        set g [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_01v8 \
            w $w l $l nf $nf guard 0 topc $tc botc [expr {1 - $tc}] \
            viasrc 100 viadrn 100 viagate 100]
        dict set gens $key $g
    }
    return [dict get $gens $key]
}

cellname create umars_slice
load umars_slice
array set trackx {}
set blbot [dict create]
set m2rects {}

# tap strips: n (nwell tie to VDD) or p (substrate tie to VSS)
proc tapstrip {kind y} {
    global cellw
    if {$kind eq "n"} { set d nsd; set c nsc } else { set d psd; set c psc }
    rect $d 0.2 [expr {$y-0.205}] [expr {$cellw-0.2}] [expr {$y+0.205}]
    rect $c 0.4 [expr {$y-0.085}] [expr {$cellw-0.4}] [expr {$y+0.085}]
    rect li 0.32 [expr {$y-0.085}] [expr {$cellw-0.32}] [expr {$y+0.085}]
    rect mcon 0.4 [expr {$y-0.085}] [expr {$cellw-0.4}] [expr {$y+0.085}]
    rect m1 0.34 [expr {$y-0.115}] [expr {$cellw-0.34}] [expr {$y+0.115}]
}
foreach b $order {
    if {$bandtap($b) ne "-"} { tapstrip $bandtap($b) $tapy($b) }
}

set ri 0
foreach r $rows {
    lassign [dict get $rowdevs $r] type gside devs
    set yc $rowyc($r)
    set bup [lindex $order $ri]
    set bdn [lindex $order [expr {$ri + 1}]]
    set dyc [expr {($gside eq "top" ? -1.0 : 1.0) * ($gpc($type) + 0.035) / 2.0}]
    foreach d $devs {
        lassign $d name w l nf xc terms
        lassign [devgeom $type $w $l $nf $xc $gside] gx cx top bot
        load umars_slice
        set g [gen $type $w $l $nf $gside]
        load umars_slice
        box values 0 0 0 0
        set ox [sn $xc]; set oy [sn [expr {$yc - $dyc + $yoff}]]
        getcell $g child 0 0 parent ${ox}um ${oy}um
        set hw [expr {$w / 2.0}]
        for {set j 0} {$j < [llength $terms]} {incr j} {
            set key [lindex $terms $j]
            if {$key eq "-"} continue
            if {$j % 2 == 0} {
                set x [lindex $cx [expr {$j / 2}]]
                if {$key eq "=g"} {
                    set gg [lindex $gx [expr {min($j / 2, $nf - 1)}]]
                    set ys [expr {$gside eq "top" ? 1.0 : -1.0}]
                    rect m1 [expr {min($x, $gg) - 0.115}] [expr {$yc + $ys * ($hw - 0.3)}] \
                        [expr {max($x, $gg) + 0.115}] [expr {$yc + $ys * ($hw + $gpc($type) + 0.115)}]
                    continue
                }
                if {$key eq "jog"} {
                    set x0 [expr {floor($xc / $colw) * $colw}]
                    set lx [expr {($x - $x0 < $colw / 2.0) ? $x0 + $blx : $x0 + $colw - $blx}]
                    rect m1 [expr {min($lx - 0.18, $x)}] [expr {$yc - 0.13}] [expr {max($lx + 0.18, $x)}] [expr {$yc + 0.13}]
                    via1 $lx $yc ew
                    set lk [format %.3f $lx]
                    if {![dict exists $blbot $lk] || [dict get $blbot $lk] > $yc} { dict set blbot $lk $yc }
                    continue
                }
                set dir [expr {$gside eq "top" ? "down" : "up"}]
                set yv [expr {$dir eq "down" ? $yc - $hw + 0.13 : $yc + $hw - 0.13}]
            } else {
                set x [lindex $gx [expr {($j - 1) / 2}]]
                set dir [expr {$gside eq "top" ? "up" : "down"}]
                set yv [expr {$dir eq "up" ? $yc + $hw + $gpc($type) + 0.05 : $yc - $hw - $gpc($type) - 0.05}]
            }
            set b [expr {$dir eq "up" ? $bup : $bdn}]
            if {![info exists trky($b,$key)]} { error "$r $name: no track $key in band $b" }
            set yt $trky($b,$key)
            set net [lindex [split $key #] 0]
            via1 $x $yv ns
            rect m2 [expr {$x - 0.13}] $yv [expr {$x + 0.13}] $yt
            via2 $x $yt
            lappend m2rects [list $net "$r $name" [expr {$x - 0.14}] [expr {min($yv,$yt) - 0.19}] [expr {$x + 0.14}] [expr {max($yv,$yt) + 0.19}]]
            lappend trackx($b,$key) $x
            if {$dir eq "down" && $bandtap($b) ne "-"} {
                set tnet [expr {$bandtap($b) eq "n" ? "VDD" : "VSS"}]
                if {$net eq $tnet} { via1 $x $tapy($b) ns }
            }
        }
    }
    incr ri
}

# bitlines: metal2 from the top edge down to their lowest device
dict for {lk yb} $blbot {
    rect m2 [expr {$lk - 0.13}] 0 [expr {$lk + 0.13}] [expr {$yb - 0.18}]
}
# metal2 of two nets closer than the rule (0.14 um) is a short or a spacing error: stop
foreach {lk yb} $blbot {
    lappend m2rects [list BL$lk "bitline" [expr {$lk - 0.13}] [expr {$yb - 0.18}] [expr {$lk + 0.13}] 0.0]
}
set bad 0
for {set i 0} {$i < [llength $m2rects]} {incr i} {
    lassign [lindex $m2rects $i] na wa ax1 ay1 ax2 ay2
    for {set j [expr {$i + 1}]} {$j < [llength $m2rects]} {incr j} {
        lassign [lindex $m2rects $j] nb wb bx1 by1 bx2 by2
        if {$na eq $nb} continue
        if {$ax1 < $bx2 + 0.14 && $bx1 < $ax2 + 0.14 && $ay1 < $by2 + 0.14 && $by1 < $ay2 + 0.14} {
            puts "metal2 clash: $na ($wa) and $nb ($wb) near x [format %.2f $ax1], y [format %.2f [expr {$ay1 + $yoff}]]"
            incr bad
        }
    }
}
if {$bad} { error "$bad metal2 clashes" }

# p-tap stubs of band B4 down to its VSS track
foreach x $stubs4 {
    via1 $x $tapy(B4) ns
    rect m2 [expr {$x - 0.13}] $tapy(B4) [expr {$x + 0.13}] $trky(B4,VSS)
    via2 $x $trky(B4,VSS)
    lappend trackx(B4,VSS) $x
}

# metal4 joins: one vertical a net through all its tracks
foreach {net k} $joins {
    set x [expr {$slot0 + $k * $slotp}]
    set ys {}
    foreach b $order {
        foreach tk [array names trky $b,*] {
            set key [lindex [split $tk ,] 1]
            if {[lindex [split $key #] 0] eq $net} {
                lappend ys $trky($tk)
                via3 $x $trky($tk)
                lappend trackx($tk) $x
            }
        }
    }
    if {[llength $ys] > 1} {
        rect m4 [expr {$x - 0.17}] [tcl::mathfunc::max {*}$ys] [expr {$x + 0.17}] [tcl::mathfunc::min {*}$ys]
    }
}

# metal3 tracks
foreach tk [array names trky] {
    set key [lindex [split $tk ,] 1]
    set net [lindex [split $key #] 0]
    set yt $trky($tk)
    if {[lsearch -exact $fullwidth $net] >= 0} {
        set xa 0.0; set xb $cellw
    } else {
        if {![info exists trackx($tk)]} { error "track $tk has nothing on it" }
        set xa [expr {[tcl::mathfunc::min {*}$trackx($tk)] - 0.3}]
        set xb [expr {[tcl::mathfunc::max {*}$trackx($tk)] + 0.3}]
        if {$xb - $xa < 0.9} { set xa [expr {($xa + $xb) / 2.0 - 0.45}]; set xb [expr {$xa + 0.9}] }
        set xa [expr {max($xa, 0.2)}]; set xb [expr {min($xb, $cellw - 0.2)}]
    }
    rect m3 $xa [expr {$yt - $trw / 2.0}] $xb [expr {$yt + $trw / 2.0}]
}

# nwells: the column pfets with their tap, the sense amplifier's pfets, the output pfets
rect nwell 0 [expr {$rowtop(P1) + 0.2}] $cellw [expr {$rowbot(P3) - 0.2}]
rect nwell 0 [expr {$rowtop(S1) + 0.2}] $cellw [expr {$tapy(B5) - 0.205 - 0.3}]
rect nwell 0 [expr {$rowtop(S6) + 0.2}] $cellw [expr {$tapy(B10) - 0.205 - 0.3}]

# ---- ports, labelled on metal in the top cell, in the schematic's order ----
load umars_slice
proc pin {name idx layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}
set idx 1
foreach s {BL BLB} {
    for {set i 0} {$i < 4} {incr i} {
        set lx [expr {$i * $colw + ($s eq "BL" ? $blx : $colw - $blx)}]
        pin $s$i $idx m2 [expr {$lx - 0.13}] -0.3 [expr {$lx + 0.13}] 0.0
        incr idx
    }
}
proc trackpin {name idx b key} {
    global trky trw trackx
    set yt $trky($b,$key)
    if {[info exists trackx($b,$key)]} {
        set x [tcl::mathfunc::min {*}$trackx($b,$key)]
    } else { set x 0.3 }
    pin $name $idx m3 [expr {$x - 0.15}] [expr {$yt - $trw / 2.0}] [expr {$x + 0.15}] [expr {$yt + $trw / 2.0}]
}
foreach {name b key} {
    PCH_B B0 PCH_B  EQ_B B1 EQ_B  SEL0 B4 SEL0  SEL1 B4 SEL1  SEL2 B4 SEL2  SEL3 B4 SEL3
    SEL_B0 B2 SEL_B0  SEL_B1 B2 SEL_B1  SEL_B2 B2 SEL_B2  SEL_B3 B2 SEL_B3  SAE B4 SAE
    DL B3 DL  DLB B3 DLB  Q B10 Q  SA_done B10 SA_done  VDD B1 VDD  VSS B4 VSS
} {
    trackpin $name $idx $b $key
    incr idx
}

# ---- out ----
if {[info exists env(UMARS_LAYOUT_DIR)]} { set out $env(UMARS_LAYOUT_DIR) } else { set out build/layout }
file mkdir $out
select top cell
puts "umars_slice bbox (internal units): [box values]"
gds write $out/umars_slice.gds
quit -noprompt
