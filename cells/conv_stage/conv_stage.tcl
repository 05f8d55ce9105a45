# conv_stage: one current-conveyor stage of the lvga: pfet pair (vr, vc) on a pfet tail biased from vbp; the
# drain currents oa, ob feed the diodes of the segment pairs (docs/architecture.md).
#
# Floor plan: one row of pfets, tops aligned, top guard rows strapped by the vdd rail.
#   ========== vdd (metal1) ==========
#   +------+------------+------+      tail: metal2 bar high in the row (XMT drains, XMA/XMB sources)
#   | XMA  |    XMT     | XMB  |      oa, ob: metal2 bars low in the row
#   +------+------------+------+      gates: metal1 bars under the fingers
#     oa vr     vbp       vc ob      <- metal2 pins at the bottom edge
# Sources are the even strips of every fet, drains the odd ones. XMA and XMB end the row with full guard rings,
# so stages abut; the shorter XMT drops its side contacts (contacts of two cells may only overlap exactly).
# Needs the lay:: helpers of flow/magic_build.tcl; build with `CELL=conv_stage magic ... flow/magic_build.tcl`.
# draw returns the cell width and height, the bottom edge, the x of each bottom pin, for the tiler.

namespace eval conv_stage {
    # w is per finger: W = w * nf
    variable defaults {
        pair {w 8 l 0.5 nf 4}
        tail {w 6 l 2 nf 4}
    }
}

proc conv_stage::draw {{params {}}} {
    variable defaults
    set p [lay::begin conv_stage $defaults $params]
    set pfet sky130_fd_pr__pfet_01v8
    # gate contacts at the bottom only, so sources run straight up to the vdd rail
    set pair [lay::gen $pfet {*}[dict get $p pair] topc 0]
    set tail [lay::gen $pfet {*}[dict get $p tail] topc 0 glc 0 grc 0]
    set height [expr {max([lay::height $pair], [lay::height $tail])}]
    set x 0
    foreach inst {XMA XMT XMB} dev [list $pair $tail $pair] {
        set d($inst) [lay::place $inst $dev $x [expr {$height - [lay::height $dev]}]]
        incr x [lay::width $dev]
    }
    set width $x
    set bottom -48

    lay::tap_rail 0 $width $height
    foreach i [lay::fingers $d(XMT) 0] { lay::strip_to $d(XMT) $i $height }

    set yt [expr {[lindex [lay::strip $d(XMT) 0] 2] - 50}]
    lay::strap $yt $d(XMT) [lay::fingers $d(XMT) 1] $d(XMA) [lay::fingers $d(XMA) 0] \
        $d(XMB) [lay::fingers $d(XMB) 0]
    set yo [expr {[lindex [lay::strip $d(XMA) 0] 1] + 105}]
    foreach inst {XMA XMB} net {oa ob} end {0 end} {
        set odd [lay::fingers $d($inst) 1]
        lay::strap $yo $d($inst) $odd
        set xpin($net) [lindex [lay::strip $d($inst) [lindex $odd $end]] 0]
        lay::riser $xpin($net) $bottom $yo
    }

    # gate vias under the middle source strip, one strip inside the oa/ob risers: pins of abutting stages stay
    # 0.8 um apart for the tile's metal4 drops
    foreach inst {XMA XMB XMT} net {vr vc vbp} {
        set xpin($net) [lindex [lay::strip $d($inst) [expr {[llength [dict get $d($inst) tall]] / 2}]] 0]
        lassign [lay::gate_bar $d($inst)] - - y1 y2
        set yg [expr {($y1 + $y2) / 2}]
        lay::via1 $xpin($net) $yg h v
        lay::riser $xpin($net) $bottom $yg
    }

    set index 0
    foreach net {vc vr oa ob vbp} {
        lay::pin $net [incr index] metal2 [expr {$xpin($net) - 26}] $bottom [expr {$xpin($net) + 26}] \
            [expr {$bottom + 52}]
    }
    lay::pin vdd [incr index] metal1 0 [expr {$height - 23}] $width [expr {$height + 23}]
    return [dict create width $width height $height bottom $bottom pins [array get xpin]]
}
