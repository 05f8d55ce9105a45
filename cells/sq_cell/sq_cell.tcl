# sq_cell: one Gilbert cell of the squarer: the lower pair XL1 (yp) / XL2 (ym) on the tail XT (nb), the upper
# quad XU1..XU4 (xp, xm) on the lower pair's drains a and b, outputs op and om. Devices, nets and sizes from the
# netlist view sq_cell.spice.
#
# Floor plan (bottom up):
#        xp        xm                               <- metal2 pins at the top edge
#   ============================ om rail (metal3, pin) ==
#   ============================ op rail (metal3, pin) ==
#   ---------------------------- xp bar (metal1) over the outer pads, one level up
#   +-----------+-----------+
#   | QA: XU1 XU2 | QB: XU3 XU4 |    upper quad, one nf = 2 diffusion per tail node, gates ABBA (xp xm | xm xp):
#   | op  a  om   | op  b  om   |    pads on top, the inner (xm) pads joined at pad height; op/om strips up on
#   +-----------+-----------+       metal2 to the rails; a/b on metal2 from below
#   ============================ vss (metal1 on the quad's bottom guard row; edge straps down to the lower rail)
#   +----+  . . . . . . . . +----+  ----- nb bar (metal1) over the tail pads, nb rail (metal3, pin) along it
#   |XTa |   a .      . b   |XTb |  a, b: metal2 risers from the lower pair's outer strips to the quad
#   |vss |+---------------+ | vss|  tail: XT in two nf = 1 halves flanking the pair (symmetric about its centre),
#   |  t || XL1  |  XL2   | |t   |  t on a metal2 strap from the halves' inner strips to the pair's middle strip
#   |    || a  t | t  b   | |    |  lower pair: one nf = 2 diffusion a | yp | t | ym | b, pads at the bottom
#   +----++---------------+-+----+
#   ============================ vss rail (metal1, pin) ==
#            yp       ym                            <- metal2 pins at the bottom edge
# The nb, op, om rails and both vss rails run the full cell width, so cells placed side by side join them by
# abutment; the input pins are chosen so that a copy turned by 180 degrees puts no pin on the x of another
# (a tiler can land both rows' pins in one channel). Sources of the tail halves are their outer strips.
# Needs the lay:: helpers of flow/magic_build.tcl; build with `CELL=sq_cell magic ... flow/magic_build.tcl`.
# draw returns the cell frame and the pins for the tiler: width (left edge at 0), bottom, top, the x of each
# metal2 pin (xp xm at the top edge, yp ym at the bottom edge), the y of each rail (vss nb op om) and the x of the
# cell's own via2 on its metal3 rails (railvias: a tiler's via3 keeps off them).

namespace eval sq_cell {
    variable defaults {
        row_gap 120
        bar_gap 120
        rail_gap 110
        pin_gap 140
        xp_pin  600
        xm_pin  1300
        yp_pin  1300
        ym_pin  2300
    }
}

# The nets of the strips and gates of a shared-source pair {left right} of the netlist: {dl s dr gl gr}.
proc sq_cell::pair_nets {devs left right} {
    lassign [dict get $devs $left nets] dl gl sl
    lassign [dict get $devs $right nets] dr gr sr
    if {$sl ne $sr} { error "sq_cell: $left and $right share no source" }
    return [list $dl $sl $dr $gl $gr]
}

proc sq_cell::draw {{params {}}} {
    variable defaults
    set p [lay::begin sq_cell $defaults $params]
    set devs [lay::netlist_devices sq_cell {XL1 XL2 XU1 XU2 XU3 XU4 XT}]
    foreach inst {XL1 XL2 XU1 XU2 XU3 XU4 XT} {
        lassign [lay::fet_size $devs $inst] model($inst) w($inst) l($inst) nf($inst)
    }
    foreach {a b} {XL1 XL2 XU1 XU2 XU1 XU3 XU1 XU4} {
        if {$w($a) != $w($b) || $l($a) != $l($b) || $nf($a) != 1 || $nf($b) != 1} {
            error "sq_cell: $a and $b must be equal single-finger devices"
        }
    }
    if {$nf(XT) != 2} { error "sq_cell: the tail is drawn as two halves flanking the pair: nf must be 2" }
    # strip and gate nets: lower pair XL1|XL2, quads XU1|XU2 and XU3|XU4 (each pair on one diffusion)
    lassign [pair_nets $devs XL1 XL2] na nt nb_ yp ym
    lassign [pair_nets $devs XU1 XU2] qa0 qas qa2 xp xm
    lassign [pair_nets $devs XU3 XU4] qb0 qbs qb2 xm3 xp4
    lassign [dict get $devs XT nets] tdrain nbnet tsrc
    if {$qas ne $na || $qbs ne $nb_ || $tdrain ne $nt} { error "sq_cell: the quads do not sit on the pair, or the pair on the tail" }
    if {$xm3 ne $xm || $xp4 ne $xp} { error "sq_cell: the quads' gates are not crossed (ABBA needs XU3 on xm, XU4 on xp)" }
    if {$qb0 ne $qa0 || $qb2 ne $qa2} { error "sq_cell: XU1/XU3 and XU2/XU4 must share their drains" }
    set op $qa0
    set om $qa2

    # ---- lower row: XTa | L | XTb, bottoms on the vss rail line y = 0
    set th [lay::gen $model(XT) w $w(XT) l $l(XT) nf 1 botc 0]
    set lp [lay::gen $model(XL1) w $w(XL1) l $l(XL1) nf 2 topc 0 glc 0 grc 0]
    set qd [lay::gen $model(XU1) w $w(XU1) l $l(XU1) nf 2 botc 0]
    set TW [lay::width $th]
    set TH [lay::height $th]
    set LW [lay::width $lp]
    set QW [lay::width $qd]
    set QH [lay::height $qd]
    if {[lay::height $lp] > $TH} { error "sq_cell: the pair must not be taller than the tail halves" }
    set W [expr {max(2 * $QW, 2 * $TW + $LW)}]
    set x0 [expr {($W - 2 * $TW - $LW) / 2}]
    set d(XTa) [lay::place XTa $th $x0 0]
    set d(L) [lay::place XL $lp [expr {$x0 + $TW}] 0]
    set d(XTb) [lay::place XTb $th [expr {$x0 + $TW + $LW}] 0]
    set x1 [expr {$x0 + 2 * $TW + $LW}]
    lay::tap_rail $x0 $x1 0
    lay::rect metal1 0 -23 $W 23
    lay::strip_to $d(XTa) 0 0
    lay::strip_to $d(XTb) 1 0

    # t: the halves' inner strips and the pair's middle strip on one metal2 strap at the pair's strip centre
    lassign [lay::strip $d(L) 1] - ls1 ls2
    set yt [expr {($ls1 + $ls2) / 2}]
    lay::strap $yt $d(XTa) 1 $d(L) 1 $d(XTb) 0

    # nb: one metal1 bar over both halves' pads (above the pair), via stack over XTa onto the nb rail
    lassign [lindex [dict get $d(XTb) wide] 0] - bx2
    lassign [lay::gate_bar $d(XTa) {} $bx2] - - gy1 gy2
    set ynb [expr {($gy1 + $gy2) / 2}]
    set xnb [lindex [dict get $d(XTa) bbox] 0]
    set xnb [expr {($xnb + [lindex [dict get $d(XTa) bbox] 2]) / 2}]
    lay::via1 $xnb $ynb h v
    lay::via2 $xnb $ynb v

    # ---- quad row above: QA (XU1 XU2) | QB (XU3 XU4), pads on top
    set yq [expr {$TH + [dict get $p row_gap]}]
    set d(QA) [lay::place XUA $qd 0 $yq]
    set d(QB) [lay::place XUB $qd $QW $yq]
    lay::tap_rail 0 $W $yq
    # vss straps along both cell edges from the lower rail to the quad's rail
    foreach xe [list 0 $W] { lay::rect metal1 [expr {$xe - 23}] -23 [expr {$xe + 23}] [expr {$yq + 23}] }

    # a, b: via on the top of the pair's outer strip, metal2 up, over to the quad's middle strip, via on its foot
    set yj [expr {($yt + $ynb) / 2}]
    foreach {li q} {0 QA 2 QB} {
        lassign [lay::strip $d(L) $li] xl - ly2
        lassign [lay::strip $d($q) 1] xq qy1
        set ylv [expr {$ly2 - 36}]
        set yqv [expr {$qy1 + 36}]
        lay::via1 $xl $ylv v v
        lay::via1 $xq $yqv v v
        lay::riser $xl $ylv $yj
        lay::rect metal2 [expr {min($xl, $xq) - 26}] [expr {$yj - 26}] [expr {max($xl, $xq) + 26}] [expr {$yj + 26}]
        lay::riser $xq $yj $yqv
    }

    # gates: xm joins the inner pads at pad height, xp the outer pads one bar higher
    set pa0 [lindex [dict get $d(QA) wide] 0]
    set pa1 [lindex [dict get $d(QA) wide] 1]
    set pb0 [lindex [dict get $d(QB) wide] 0]
    set pb1 [lindex [dict get $d(QB) wide] 1]
    lassign $pa1 mx1 - py1 py2
    lay::rect metal1 $mx1 $py1 [lindex $pb0 1] $py2
    set yxm [expr {($py1 + $py2) / 2}]
    set yxp1 [expr {$py2 + [dict get $p bar_gap]}]
    set yxp2 [expr {$yxp1 + 46}]
    foreach pad [list $pa0 $pb1] {
        lassign $pad a b c
        lay::rect metal1 $a $c $b $yxp2
    }
    lay::rect metal1 [lindex $pa0 0] $yxp1 [lindex $pb1 1] $yxp2
    set yxp [expr {($yxp1 + $yxp2) / 2}]
    set xpin(xp) [dict get $p xp_pin]
    set xpin(xm) [dict get $p xm_pin]
    if {$xpin(xm) - 36 < [lindex $pa1 0] || $xpin(xm) + 36 > [lindex $pb0 1]} { error "sq_cell: xm pin off its bar" }
    if {$xpin(xp) - 36 < [lindex $pa0 0] || $xpin(xp) + 36 > [lindex $pb1 1]} { error "sq_cell: xp pin off its bar" }
    lay::via1 $xpin(xp) $yxp h v
    lay::via1 $xpin(xm) $yxm h v

    # op, om: the quads' outer strips up on metal2 to their rails
    set yop [expr {$yxp2 + [dict get $p rail_gap] + 33}]
    set yom [expr {$yop + 130}]
    foreach {net idx y} [list op 0 $yop om 2 $yom] {
        foreach q {QA QB} {
            lassign [lay::strip $d($q) $idx] xs - sy2
            lay::via1 $xs [expr {$sy2 - 36}] v v
            lay::riser $xs [expr {$sy2 - 36}] $y
            lay::via2 $xs $y v
            set xr($net,$q) $xs
        }
    }
    foreach {net y} [list op $yop om $yom] {
        foreach x [list $xpin(xp) $xpin(xm)] {
            foreach q {QA QB} {
                if {abs($x - $xr($net,$q)) < 130} { error "sq_cell: an input pin runs into the $net riser" }
            }
        }
    }

    # yp, ym: vias on the pair's pads, metal2 down to the bottom edge
    set xpin(yp) [dict get $p yp_pin]
    set xpin(ym) [dict get $p ym_pin]
    foreach {net k} {yp 0 ym 1} {
        lassign [lindex [dict get $d(L) wide] $k] a b c e
        if {$xpin($net) - 36 < $a || $xpin($net) + 36 > $b} { error "sq_cell: $net pin off its pad" }
        set ypad($net) [expr {($c + $e) / 2}]
        lay::via1 $xpin($net) $ypad($net) h v
    }

    # frame and pins; a turned copy (180 degrees) must put its top pins clear of these
    set top [expr {$yom + 33 + [dict get $p pin_gap]}]
    set bottom [expr {-[dict get $p pin_gap] - 23}]
    set tops [list $xpin(xp) $xpin(xm)]
    foreach a $tops { foreach b $tops { if {abs($W - $a - $b) < 130} { error "sq_cell: top pins collide with a turned copy" } } }
    set bots [list $xpin(yp) $xpin(ym)]
    foreach a $bots { foreach b $bots { if {abs($W - $a - $b) < 130} { error "sq_cell: bottom pins collide with a turned copy" } } }
    lay::riser $xpin(xp) $yxp $top
    lay::riser $xpin(xm) $yxm $top
    lay::riser $xpin(yp) $bottom $ypad(yp)
    lay::riser $xpin(ym) $bottom $ypad(ym)
    # pins in the netlist's port order: xp xm yp ym nb vss op om
    set index 0
    foreach net {xp xm} name [list $xp $xm] {
        lay::pin $name [incr index] metal2 [expr {$xpin($net) - 26}] [expr {$top - 52}] [expr {$xpin($net) + 26}] $top
    }
    foreach net {yp ym} name [list $yp $ym] {
        lay::pin $name [incr index] metal2 [expr {$xpin($net) - 26}] $bottom [expr {$xpin($net) + 26}] [expr {$bottom + 52}]
    }
    lay::pin $nbnet [incr index] metal3 0 [expr {$ynb - 33}] $W [expr {$ynb + 33}]
    lay::pin $tsrc [incr index] metal1 0 -23 $W 23
    lay::pin $op [incr index] metal3 0 [expr {$yop - 33}] $W [expr {$yop + 33}]
    lay::pin $om [incr index] metal3 0 [expr {$yom - 33}] $W [expr {$yom + 33}]
    return [dict create width $W bottom $bottom top $top pins [array get xpin] \
                rails [dict create vss 0 nb $ynb op $yop om $yom] \
                railvias [list $xnb $xr(op,QA) $xr(op,QB) $xr(om,QA) $xr(om,QB)]]
}
