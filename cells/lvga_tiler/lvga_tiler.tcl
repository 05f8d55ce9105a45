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
# h (mirrored). Returns the placement for lay::at.
proc lvga_tiler::put {cell inst x y width height flip} {
    set ox $x
    set oy $y
    if {$flip eq "h"} { set ox [expr {$x + $width}] }
    if {$flip eq "v"} { set oy [expr {$y + $height}] }
    return [lay::put $cell $inst $ox $oy $flip]
}

# The ladder's series chain on metal2 (unit k-1's b to unit k's a) and the last unit's a-b short; lp: the units'
# pins in the tile, (k,net) -> {x y}.
proc lvga_tiler::chain {lpairs n} {
    array set lp $lpairs
    for {set k 1} {$k < $n} {incr k} {
        lassign $lp([expr {$k - 1}],b) xb yb
        lassign $lp($k,a) xa
        lay::rect metal2 [expr {$xb - 26}] [expr {$yb - 26}] [expr {$xa + 26}] [expr {$yb + 26}]
    }
    set last [expr {$n - 1}]
    lassign $lp($last,a) xa ya
    lay::riser $xa $ya [lindex $lp($last,b) 1]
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
        foreach net {a b vcm} { set lp($k,$net) [lay::at $u($k) {*}[dict get $L pins $net]] }
        # vss rail of the unit (bottom, or top when flipped) onto the ring side next to it
        lassign [lay::at $u($k) 0 [dict get $L vss]] - yr
        set yring [expr {$flip eq "v" ? $ry2 : -$ring_gap}]
        lay::rect metal1 [expr {$k * $Lwidth + 60}] $yr [expr {($k + 1) * $Lwidth - 60}] $yring
    }
    lay::ring -$ring_gap -$ring_gap $rx2 $ry2
    chain [array get lp] $n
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
            lassign [lay::at $pl [dict get $P pins $pin] $ptop] x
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
            lassign [lay::at $pl [dict get $leaf pins $pin] [dict get $leaf bottom]] x yb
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

# ---- the VGA at N taps: vga_half and vga_conv ----------------------------------------------------------------
# vga_half (cells/vga_half/vga_half.tcl calls half with the n of its netlist view), conv side at the bottom:
#   +-- P+ ring (vss) --------------------------------+
#   | XDL | XU0 | XU1 | ... | XU(n-1) | XDR |  ring  |   [ vga_fb: R1, R2 strips ]      top row: pins dropped
#   +-------------------------------------------------+                                  on metal4 to the channel
#   channel: one metal3 track per net: d1 d2 fb out vdd vcm t0..t(n-1)     (vin = t0, vcm, vdd, out: pins, west)
#   [ XP0 ][ XP1 ] ... [ XP(n-1) ][ XL (vga_load) ]    seg row: pins raised on metal2 to the channel
#   bn0 .. bn(n-1), nb2: metal2 pins at the bottom edge;  ===== vss rail (metal1, pin) =====
# The ladder is lvga_n2's: every other unit upside down so that XU(k).b and XU(k+1).a face each other, the chain
# on metal2, units and the two dummy strips (both ends on vcm) abutted inside one closed P+ substrate ring. Drops
# from the top row on metal4 and risers from the seg row on metal2 never meet: the channel needs no ordering.
# A metal1 strap down the west edge joins the ring to the seg row's vss rail.

# The VGA leaves are sourced by the procs that place them, so that lvga_n<N> does not read them.
proc lvga_tiler::need {args} {
    variable here
    foreach leaf $args {
        if {![namespace exists ::$leaf]} { uplevel #0 [list source [file join $here .. $leaf $leaf.tcl]] }
    }
}

namespace eval lvga_tiler {
    variable half_defaults {
        seg_gap  150
        west     400
        ch_gap   200
    }
}

# A pin of the top row dropped onto its channel track on metal4: via2 and via3 on its metal2 pad (the stack's
# metal3 lengthened upwards to the 0.24 um2 minimum area), metal4 down, via3 on the track.
proc lvga_tiler::drop {x ys yt} {
    lay::via2 $x $ys
    lay::via3 $x $ys
    lay::rect metal3 [expr {$x - 42}] [expr {$ys - 33}] [expr {$x + 42}] [expr {$ys + 90}]
    lay::rect metal4 [expr {$x - 33}] $yt [expr {$x + 33}] $ys
    lay::via3 $x $yt
}

# A seg-row pin raised on metal2 from the pin's top y to its track.
proc lvga_tiler::raise {x y yt} {
    lay::riser $x [expr {$y - 52}] $yt
    lay::via2 $x $yt
}

proc lvga_tiler::half {n {params {}}} {
    variable half_defaults
    variable pitch
    variable ring_gap
    set p [dict merge $half_defaults $params]
    if {$n < 2} { error "lvga_tiler: a half needs at least 2 taps" }
    need vga_seg vga_load vga_fb
    set L [ladder_unit::draw [dict get $p ladder_unit]]
    set S [vga_seg::draw [dict get $p vga_seg]]
    set D [vga_load::draw [dict get $p vga_load]]
    set F [vga_fb::draw [dict get $p vga_fb]]
    set strip [lay::gen sky130_fd_pr__res_high_po_0p69 l 10]
    set cell vga_half
    cellname create $cell
    load $cell
    set LW [dict get $L width]
    set LH [dict get $L height]
    set SW [lay::width $strip]
    if {[lay::height $strip] != $LH} { error "lvga_tiler: the dummy strip is not the ladder's strip" }

    # ---- seg row, y = 0 on the vss rail
    set spitch [expr {[dict get $S width] - [dict get $S left] + [dict get $p seg_gap]}]
    set x0 [expr {-[dict get $S left]}]
    set risers {}
    for {set k 0} {$k < $n} {incr k} {
        set sx [expr {$x0 + $k * $spitch}]
        box values $sx 0 $sx 0
        getcell vga_seg child 0 0
        identify XP$k
        select clear
        foreach {pin net} [list tap t$k fb fb d1 d1 d2 d2] {
            lappend risers $net [expr {$sx + [dict get $S pins $pin]}] [dict get $S top]
        }
        set bn($k) [expr {$sx + [dict get $S pins bn]}]
    }
    set lx [expr {$x0 + $n * $spitch - [dict get $D left]}]
    box values $lx 0 $lx 0
    getcell vga_load child 0 0
    identify XL
    select clear
    foreach net {d1 d2 out vdd} {
        lappend risers $net [expr {$lx + [dict get $D pins $net]}] [dict get $D top]
    }
    set xnb2 [expr {$lx + [dict get $D pins nb2]}]
    set xend [expr {$lx + [dict get $D width]}]
    set west [expr {-[dict get $p west]}]
    lay::rect metal1 $west -23 $xend 23

    # ---- channel
    set nets {d1 d2 fb out vdd vcm}
    for {set k 0} {$k < $n} {incr k} { lappend nets t$k }
    set y [expr {max([dict get $S top], [dict get $D top]) + [dict get $p ch_gap]}]
    foreach net $nets {
        set track($net) $y
        set xs($net) {}
        incr y $pitch
    }
    set ylast [expr {$y - $pitch}]
    foreach {net x ytop} $risers {
        raise $x $ytop $track($net)
        lappend xs($net) $x
    }

    # ---- top row: ladder in its ring, then the feedback strips
    set yr [expr {$ylast + [dict get $p ch_gap] + $ring_gap + 60}]
    set rx1 [expr {$west + 100}]
    set ux0 [expr {$rx1 + $ring_gap + $SW}]
    box values [expr {$ux0 - $SW}] $yr [expr {$ux0 - $SW}] $yr
    set dl [lay::place XDL $strip [expr {$ux0 - $SW}] $yr]
    for {set k 0} {$k < $n} {incr k} {
        set flip [expr {$k % 2 ? "v" : ""}]
        set u($k) [put ladder_unit XU$k [expr {$ux0 + $k * $LW}] $yr $LW $LH $flip]
        foreach net {a b vcm} { set lp($k,$net) [lay::at $u($k) {*}[dict get $L pins $net]] }
        lassign [lay::at $u($k) 0 [dict get $L vss]] - yv
        set yring [expr {$flip eq "v" ? $yr + $LH + $ring_gap : $yr - $ring_gap}]
        lay::rect metal1 [expr {$ux0 + $k * $LW + 60}] $yv [expr {$ux0 + ($k + 1) * $LW - 60}] $yring
    }
    set dr [lay::place XDR $strip [expr {$ux0 + $n * $LW}] $yr]
    set rx2 [expr {$ux0 + $n * $LW + $SW + $ring_gap}]
    set ry1 [expr {$yr - $ring_gap}]
    set ry2 [expr {$yr + $LH + $ring_gap}]
    lay::ring $rx1 $ry1 $rx2 $ry2
    # chain on metal2; the last unit's a-b short over its series strip
    chain [array get lp] $n
    set drops {}
    for {set k 0} {$k < $n} {incr k} {
        lappend drops t$k {*}$lp($k,a) vcm {*}$lp($k,vcm)
    }
    # dummies: both heads on one metal2 riser over the strip, the bottom head dropped to vcm
    foreach dm [list $dl $dr] {
        lassign [lsort -integer -index 1 [dict get $dm tall]] hb ht
        set xh [lindex $hb 0]
        set yb [expr {([lindex $hb 1] + [lindex $hb 2]) / 2}]
        set yt [expr {([lindex $ht 1] + [lindex $ht 2]) / 2}]
        lay::via1 $xh $yb v v
        lay::via1 $xh $yt v v
        lay::riser $xh $yb $yt
        lappend drops vcm $xh $yb
    }
    # feedback strips right of the ring, their vss rail on the ring's south side
    set fx [expr {$rx2 + $ring_gap + 60}]
    box values $fx $yr $fx $yr
    getcell vga_fb child 0 0
    identify XF
    select clear
    lay::rect metal1 [expr {$rx2 - 23}] [expr {$ry1 - 23}] [expr {$fx + 200}] [expr {$yr + 23}]
    foreach net {vcm fb out} {
        lassign [dict get $F pins $net] px py
        lappend drops $net [expr {$fx + $px}] [expr {$yr + $py}]
    }
    foreach {net x yp} $drops {
        drop $x $yp $track($net)
        lappend xs($net) $x
    }
    # the ring to the seg row's vss rail, down the west edge
    lay::rect metal1 $west -23 [expr {$west + 46}] $ry1
    lay::rect metal1 $west [expr {$ry1 - 23}] $rx1 [expr {$ry1 + 23}]

    # ---- tracks, pins
    set xwest [expr {$west + 60}]
    foreach net {t0 vcm vdd out} { lappend xs($net) $xwest }
    foreach net $nets {
        set y $track($net)
        lay::rect metal3 [expr {[tcl::mathfunc::min {*}$xs($net)] - 42}] [expr {$y - 33}] \
            [expr {[tcl::mathfunc::max {*}$xs($net)] + 42}] [expr {$y + 33}]
    }
    set index 0
    foreach {name net} {vin t0 vcm vcm vdd vdd out out} {
        set y $track($net)
        lay::pin $name [incr index] metal3 [expr {$xwest - 42}] [expr {$y - 33}] [expr {$xwest + 42}] [expr {$y + 33}]
    }
    set bottom [dict get $S bottom]
    lay::pin nb2 [incr index] metal2 [expr {$xnb2 - 26}] $bottom [expr {$xnb2 + 26}] [expr {$bottom + 52}]
    lay::pin vss [incr index] metal1 $west -23 [expr {$west + 400}] 23
    for {set k 0} {$k < $n} {incr k} {
        lay::pin bn$k [incr index] metal2 [expr {$bn($k) - 26}] $bottom [expr {$bn($k) + 26}] [expr {$bottom + 52}]
    }
    set xr [expr {max($xend, $fx + [dict get $F width])}]
    return [dict create west [expr {$west - 60}] east $xr bottom $bottom top [expr {$ry2 + 60}] \
                pins [dict create nb2 $xnb2 {*}[concat {*}[lmap k [lsort -integer [array names bn]] {list bn$k $bn($k)}]]] \
                tracks [array get track]]
}

# vga_conv (cells/vga_conv/vga_conv.tcl calls conv with the n of its netlist view), one row:
#   top channel: one metal3 track per net of the top pins (vr<k>, ps<k>); nets whose spans do not overlap share one
#   [XI][XS0][XM0][XS1][XM1] ... [XS(n-2)]    cells 2 um apart (separate n-wells: vdd, and each stage's tail)
#   ===== vss rail (metal1) under the row =====
#   bottom channel: tracks of the bottom pins (vc vdd ib nb2 bn<k> pb<k>)
# Nets come from the instance lines of vga_conv.spice and the leaves' pin orders, so the wiring follows the
# netlist. A top pin on a net of the bottom channel (the last stage's oa is bn0) drops to it on metal4 over its cell.
# Nets that are pins of vga_conv run their track from the west edge, where the pin is, to the east edge.

namespace eval lvga_tiler {
    variable conv_defaults {
        cell_gap 400
        ch_gap   250
        west     600
    }
}

# Instances of a subckt in a netlist file: {inst cell {pin net ...}} in file order, with each cell's pin order
# taken from its own .subckt line in the same file; and the pins of the subckt.
proc lvga_tiler::instances {file cell} {
    set f [open $file]
    set text [regsub -all {\n\+} [read $f] " "]
    close $f
    set pins [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> c rest]} { dict set pins $c [regexp -all -inline {\S+} $rest] }
    }
    set in 0
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> c]} { set in [expr {$c eq $cell}]; continue }
        if {[regexp {^\.ends} $line]} { set in 0 }
        if {!$in || ![regexp {^X} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set sub [lindex $words end]
        if {![dict exists $pins $sub]} { error "lvga_tiler: $sub has no .subckt in [file tail $file]" }
        set map {}
        foreach pin [dict get $pins $sub] net [lrange $words 1 end-1] { lappend map $pin $net }
        lappend out [list [lindex $words 0] $sub $map]
    }
    return [list $out [dict get $pins $cell]]
}

# Tracks for nets with x spans {net {x1 x2}}: a net shares a track with others whose spans keep 0.6 um clear.
# Returns net -> track index.
proc lvga_tiler::pack {spans} {
    set order [lsort -integer -index 1 [lmap {n s} $spans {list $n [lindex $s 0] [lindex $s 1]}]]
    set ends {}
    set out [dict create]
    foreach e $order {
        lassign $e n x1 x2
        set t -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {$x1 > [lindex $ends $i] + 120} { set t $i; break }
        }
        if {$t < 0} { set t [llength $ends]; lappend ends $x2 } else { lset ends $t $x2 }
        dict set out $n $t
    }
    return $out
}

proc lvga_tiler::conv {file {params {}}} {
    variable conv_defaults
    variable pitch
    set p [dict merge $conv_defaults $params]
    lassign [instances $file vga_conv] insts cpins
    need vconv_in vconv_stage vconv_mirror
    foreach c {vconv_in vconv_stage vconv_mirror} { set G($c) [${c}::draw [dict get $p $c]] }
    set cell vga_conv
    cellname create $cell
    load $cell

    # row, placed in netlist order; pin positions by net
    set x 0
    set top {}
    set bot {}
    foreach i $insts {
        lassign $i inst sub map
        set g $G($sub)
        set ox [expr {$x - [dict get $g left]}]
        box values $ox 0 $ox 0
        getcell $sub child 0 0
        identify $inst
        select clear
        dict for {pin px} [dict get $g pins] {
            set net [dict get $map $pin]
            if {$pin in {vr oa ps}} {
                lappend top $net [expr {$ox + $px}] [dict get $g top]
            } else {
                lappend bot $net [expr {$ox + $px}] [dict get $g bottom]
            }
        }
        set ytop [expr {max([dict get $g top], [info exists ytop] ? $ytop : 0)}]
        set x [expr {$ox + [dict get $g width] + [dict get $p cell_gap]}]
    }
    set xend [expr {$x - [dict get $p cell_gap]}]
    set west [expr {-[dict get $p west]}]
    lay::rect metal1 $west -23 $xend 23

    # a top pin on a net of the bottom pins goes down to the bottom channel
    set botnets [lsort -unique [lmap {n x y} $bot {set n}]]
    set jumps {}
    set top2 {}
    foreach {n x y} $top {
        if {$n in $botnets} { lappend jumps $n $x $y } else { lappend top2 $n $x $y }
    }
    foreach {n x y} $jumps { lappend bot $n $x -100000 }
    set top $top2

    # channels: spans per net (pins of the cell reach the west edge), packed into tracks
    foreach side {top bot} {
        set span [dict create]
        foreach {n x y} [set $side] {
            if {[dict exists $span $n]} {
                lassign [dict get $span $n] a b
                dict set span $n [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else {
                dict set span $n [list $x $x]
            }
        }
        # a pin's track runs the whole width: the tile above lands on it anywhere
        foreach n [dict keys $span] {
            if {$n in $cpins} { dict set span $n [list [expr {$west + 60}] $xend] }
        }
        set spans($side) $span
        set tr($side) [pack $span]
    }
    set ybot [tcl::mathfunc::min {*}[lmap {n x y} $bot {expr {$y == -100000 ? 0 : $y}}]]
    set yb0 [expr {$ybot - [dict get $p ch_gap]}]
    set yt0 [expr {$ytop + [dict get $p ch_gap]}]
    foreach {n x y} $top {
        set yt [expr {$yt0 + [dict get $tr(top) $n] * $pitch}]
        lay::riser $x [expr {$y - 52}] $yt
        lay::via2 $x $yt
        set ytrack(top,$n) $yt
    }
    foreach {n x y} $bot {
        set yt [expr {$yb0 - [dict get $tr(bot) $n] * $pitch}]
        set ytrack(bot,$n) $yt
        if {$y == -100000} continue
        lay::riser $x $yt [expr {$y + 52}]
        lay::via2 $x $yt
    }
    foreach {n x y} $jumps {
        set yp [expr {$y - 26}]
        lay::via2 $x $yp
        lay::via3 $x $yp
        lay::rect metal3 [expr {$x - 42}] [expr {$yp - 90}] [expr {$x + 42}] [expr {$yp + 33}]
        lay::rect metal4 [expr {$x - 33}] $ytrack(bot,$n) [expr {$x + 33}] $yp
        lay::via3 $x $ytrack(bot,$n)
    }
    set tracks {}
    foreach side {top bot} {
        dict for {n s} $spans($side) {
            lassign $s a b
            set y $ytrack($side,$n)
            lay::rect metal3 [expr {$a - 42}] [expr {$y - 33}] [expr {$b + 42}] [expr {$y + 33}]
            dict set tracks $n [list $y $a $b]
        }
    }
    # pins: the tracks' west ends; vss on the rail
    set index 0
    set xw [expr {$west + 60}]
    foreach n $cpins {
        if {$n eq "vss"} {
            lay::pin vss [incr index] metal1 $west -23 [expr {$west + 200}] 23
            continue
        }
        if {![dict exists $tracks $n]} { error "lvga_tiler: pin $n of vga_conv is on no track" }
        set y [lindex [dict get $tracks $n] 0]
        lay::pin $n [incr index] metal3 [expr {$xw - 42}] [expr {$y - 33}] [expr {$xw + 42}] [expr {$y + 33}]
    }
    set ntop [expr {[llength [lsort -unique [dict values $tr(top)]]]}]
    set nbot [expr {[llength [lsort -unique [dict values $tr(bot)]]]}]
    return [dict create west [expr {$west - 60}] east [expr {$xend + 60}] \
                bottom [expr {$yb0 - ($nbot - 1) * $pitch - 60}] top [expr {$yt0 + ($ntop - 1) * $pitch + 60}] \
                tracks $tracks jumps $jumps risers [lmap {n x y} $bot {set x}]]
}
