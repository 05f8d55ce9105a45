# lvga_tiler: tiler of one single-ended lvga half with N ladder taps, cell lvga_n<N> (docs/architecture.md):
# N ladder_unit (N-1 sections + the terminator), N seg_pair, N-1 conv_stage, one fs_load.
#
# Floor plan (N = 2; larger N widens every row):
#   ================ vdd (metal1) =====================
#   [   fs_load   ][        conv_stage XC0        ] ...   pins on metal2 at the bottom edge, dropped on metal4
#    ring  .  .  .   channel: one metal3 track per net, t0..t(N-1) vcm fb d1 out bn0.. vbp vc vr0..
#   +------------+  .  .  .  .  .  .  .  .  .  .  .  .  .
#   | XU0 | XU1  |  [  seg_pair XP0  ][ XP1 (mirrored) ] ...  pins on metal2 at the top edge, raised on metal2
#   +------------+  ================ vss (metal1) =====
# The ladder units stand in a row inside one closed P+ substrate ring (tap + psdm, li/mcon/metal1, on vss);
# every other unit is flipped upside down so that XU(k).b and XU(k+1).a face each other. The series chain and
# the terminator's a-b short run on metal2; taps and vcm go up or down on metal2 to their channel tracks.
# Every other seg_pair is mirrored so that like guard rings abut.
# Conveyor outputs for N > 2 (the N = 2 netlist fixes only XC0): bn_k = XC(k).oa + XC(k-1).ob.
#
# A library, not a cell: a block lvga_n<N> has its own folder whose generator calls lvga_tiler::draw with its n
# (cells/lvga_n2/lvga_n2.tcl). Needs the lay:: helpers of flow/magic_build.tcl. Parameters of draw: n and one
# parameter dict per leaf (ladder_unit seg_pair conv_stage fs_load), passed on to the leaf generators.

namespace eval lvga_tiler {
    variable here [file dirname [file normalize [info script]]]
    variable defaults {
        n 2
        ladder_unit {}
        seg_pair {}
        conv_stage {}
        fs_load {}
    }
    # tracks: metal3 as tall as a via2 landing (0.33 um), so landings close together leave no notches;
    # pitch 0.65 um keeps m3.2 (0.3 um)
    variable pitch 130
    # ring centre line to the ladder units, ring to the seg_pairs (P+ tap spacing 0.27 um and psdm margins)
    variable ring_gap 120
}

foreach leaf {ladder_unit seg_pair conv_stage fs_load} {
    source [file join $lvga_tiler::here .. $leaf $leaf.tcl]
}

# Place leaf `cell` as `inst` with its frame (0 0 width height) at x y; flip: "" or v (upside down) or
# h (mirrored). Returns the placement {origin-x origin-y flip} for lvga_tiler::at.
proc lvga_tiler::put {cell inst x y width height flip} {
    set ox $x
    set oy $y
    if {$flip eq "h"} { set ox [expr {$x + $width}] }
    if {$flip eq "v"} { set oy [expr {$y + $height}] }
    box values $ox $oy $ox $oy
    getcell $cell {*}$flip child 0 0
    identify $inst
    select clear
    return [list $ox $oy $flip]
}

# A point of a placed leaf, in the tile.
proc lvga_tiler::at {place px py} {
    lassign $place ox oy flip
    set x [expr {$flip eq "h" ? $ox - $px : $ox + $px}]
    set y [expr {$flip eq "v" ? $oy - $py : $oy + $py}]
    return [list $x $y]
}

# Closed substrate ring on the centre line box: tap + psdm + li from the kit, then mcon strips on every side
# (kept 0.3 um off the corners) under a closed metal1 loop.
proc lvga_tiler::ring {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    sky130::subconn_guard_draw
    foreach {a b c vertical} [list $y1 $y2 $x1 1 $y1 $y2 $x2 1 $x1 $x2 $y1 0 $x1 $x2 $y2 0] {
        if {$vertical} {
            lay::rect mcon [expr {$c - 17}] [expr {$a + 60}] [expr {$c + 17}] [expr {$b - 60}]
            lay::rect metal1 [expr {$c - 23}] [expr {$a - 23}] [expr {$c + 23}] [expr {$b + 23}]
        } else {
            lay::rect mcon [expr {$a + 60}] [expr {$c - 17}] [expr {$b - 60}] [expr {$c + 17}]
            lay::rect metal1 [expr {$a - 23}] [expr {$c - 23}] [expr {$b + 23}] [expr {$c + 23}]
        }
    }
}

proc lvga_tiler::draw {{params {}}} {
    variable defaults
    variable pitch
    variable ring_gap
    set p [dict merge $defaults $params]
    set n [dict get $p n]
    if {$n < 2} { error "lvga_tiler: n must be at least 2" }
    set L [ladder_unit::draw [dict get $p ladder_unit]]
    set P [seg_pair::draw [dict get $p seg_pair]]
    set C [conv_stage::draw [dict get $p conv_stage]]
    set F [fs_load::draw [dict get $p fs_load]]
    set cell lvga_n$n
    cellname create $cell
    load $cell
    foreach v {width height} { set L$v [dict get $L $v] }
    set PW [dict get $P width]
    set CW [dict get $C width]
    set FW [dict get $F width]

    # tracks of the channel, bottom up; ladder verticals need them between the unit heads
    set nets {}
    for {set k 0} {$k < $n} {incr k} { lappend nets t$k }
    lappend nets vcm fb d1 out
    for {set k 0} {$k < $n} {incr k} { lappend nets bn$k }
    lappend nets vbp vc
    for {set k 0} {$k < $n - 1} {incr k} { lappend nets vr$k }
    set y [expr {[dict get $P top] + 100}]
    foreach net $nets {
        set track($net) $y
        set xs($net) {}
        incr y $pitch
    }
    set ylast [expr {$y - $pitch}]
    # ladder verticals run from a head via to their track: tracks stay a via and a space off the other heads
    set keep [expr {36 + 38 + 28}]
    if {$track(t0) - $keep < [lindex [dict get $L pins b] 1] || $track(vcm) + $keep > [lindex [dict get $L pins a] 1]} {
        error "lvga_tiler: channel tracks run into the ladder heads"
    }

    # ladder row in its ring, bottom on the vss rail line
    set rx2 [expr {$n * $Lwidth + $ring_gap}]
    set ry2 [expr {$Lheight + $ring_gap}]
    for {set k 0} {$k < $n} {incr k} {
        set flip [expr {$k % 2 ? "v" : ""}]
        set u($k) [put ladder_unit XU$k [expr {$k * $Lwidth}] 0 $Lwidth $Lheight $flip]
        foreach net {a b vcm} { set lp($k,$net) [at $u($k) {*}[dict get $L pins $net]] }
        # vss rail of the unit (bottom, or top when flipped) onto the ring side next to it
        lassign [at $u($k) 0 [dict get $L vss]] - yr
        set yring [expr {$flip eq "v" ? $ry2 : -$ring_gap}]
        lay::rect metal1 [expr {$k * $Lwidth + 60}] $yr [expr {($k + 1) * $Lwidth - 60}] $yring
    }
    ring -$ring_gap -$ring_gap $rx2 $ry2
    for {set k 1} {$k < $n} {incr k} {
        lassign $lp([expr {$k - 1}],b) xb yb
        lassign $lp($k,a) xa
        lay::rect metal2 [expr {$xb - 26}] [expr {$yb - 26}] [expr {$xa + 26}] [expr {$yb + 26}]
    }
    set last [expr {$n - 1}]
    lassign $lp($last,a) xa ya
    lay::riser $xa $ya [lindex $lp($last,b) 1]
    for {set k 0} {$k < $n} {incr k} {
        foreach {net pin} [list t$k a vcm vcm] {
            lassign $lp($k,$pin) x yp
            lay::riser $x $yp $track($net)
            lay::via2 $x $track($net)
            lappend xs($net) $x
        }
    }

    # seg_pair row right of the ring
    set px0 [expr {$rx2 + $ring_gap}]
    set ptop [dict get $P top]
    for {set k 0} {$k < $n} {incr k} {
        set pl [put seg_pair XP$k [expr {$px0 + $k * $PW}] 0 $PW $ptop [expr {$k % 2 ? "h" : ""}]]
        foreach {pin net} [list tap t$k fb fb d1 d1 d2 out bn bn$k] {
            lassign [at $pl [dict get $P pins $pin] $ptop] x
            lay::riser $x [expr {$ptop - 52}] $track($net)
            lay::via2 $x $track($net)
            lappend xs($net) $x
        }
    }
    set pend [expr {$px0 + $n * $PW}]

    # pfet row: top edge high enough for the channel below the conveyor pins and for fs_load over the ring
    set fx0 -$ring_gap
    set CH [dict get $C height]
    set FH [dict get $F height]
    set ytop [expr {max($ylast + 140 - [dict get $C bottom] + $CH, $ry2 + 42 + 60 + 53 + $FH)}]
    set fl [put fs_load XL $fx0 [expr {$ytop - $FH}] $FW $FH ""]
    set drops [list $fl $F {d1 d1 d2 out vbp vbp}]
    for {set k 0} {$k < $n - 1} {incr k} {
        set cl [put conv_stage XC$k [expr {$fx0 + $FW + $k * $CW}] [expr {$ytop - $CH}] $CW $CH ""]
        lappend drops $cl $C [list vc vc vr vr$k oa bn$k ob bn[expr {$k + 1}] vbp vbp]
    }
    set cend [expr {$fx0 + $FW + ($n - 1) * $CW}]
    foreach {pl leaf map} $drops {
        foreach {pin net} $map {
            lassign [at $pl [dict get $leaf pins $pin] [dict get $leaf bottom]] x yb
            set ys [expr {$yb + 26}]
            lay::via2 $x $ys
            lay::via3 $x $ys
            # the stack's metal3 alone would miss the 0.24 um2 minimum area: lengthen it up into the pfet row
            lay::rect metal3 [expr {$x - 42}] [expr {$ys - 33}] [expr {$x + 42}] [expr {$ys + 90}]
            lay::rect metal4 [expr {$x - 33}] $track($net) [expr {$x + 33}] $ys
            lay::via3 $x $track($net)
            lappend xs($net) $x
        }
    }

    # tracks; pins at the left (vin, vcm) or right edge
    set xl [expr {-$ring_gap - 60}]
    set xr [expr {max($pend, $cend)}]
    foreach net {t0 vcm} { lappend xs($net) [expr {$xl + 42}] }
    set right [list fb vbp vc out]
    for {set k 0} {$k < $n - 1} {incr k} { lappend right vr$k }
    foreach net $right { lappend xs($net) [expr {$xr - 42}] }
    foreach net $nets {
        set y $track($net)
        lay::rect metal3 [expr {[tcl::mathfunc::min {*}$xs($net)] - 42}] [expr {$y - 33}] \
            [expr {[tcl::mathfunc::max {*}$xs($net)] + 42}] [expr {$y + 33}]
    }

    lay::pin vdd 1 metal1 $fx0 [expr {$ytop - 23}] $cend [expr {$ytop + 23}]
    lay::pin vss 2 metal1 [expr {$rx2 - 23}] -23 $pend 23
    set index 2
    foreach {net x} [list vin $xl vcm $xl] {
        set y $track([expr {$net eq "vin" ? "t0" : $net}])
        lay::pin $net [incr index] metal3 $x [expr {$y - 33}] [expr {$x + 84}] [expr {$y + 33}]
    }
    set pins {fb vc}
    for {set k 0} {$k < $n - 1} {incr k} { lappend pins vr$k }
    foreach net [concat $pins vbp out] {
        set y $track($net)
        lay::pin $net [incr index] metal3 [expr {$xr - 84}] [expr {$y - 33}] $xr [expr {$y + 33}]
    }
}
