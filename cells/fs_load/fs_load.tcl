# fs_load: first-stage pfet mirror load of the lvga amplifier (XML1 diode on d1, XML2 output on d2) and the
# bias diode XMB on vbp (docs/architecture.md).
#
# Floor plan: one row of pfets, tops aligned, top guard rows strapped by the vdd rail.
#   ======== vdd (metal1) ========
#   +--------+------+------+
#   |  XMB   | XML1 | XML2 |       gates: metal1 bars under the fingers; XMB and XML1 drains run down into them
#   +--------+------+------+       (diodes), the d1 bar carries on under XML2
#      vbp      d1     d2          <- metal2 pins at the bottom edge
# Sources are the even strips, drains the odd ones. The shorter XML1 and XML2 drop their side contacts where
# they abut a taller guard ring (XMB here, a conv_stage to the right in the tile).
# Needs the lay:: helpers of flow/magic_build.tcl; build with `CELL=fs_load magic ... flow/magic_build.tcl`.
# draw returns the cell width and height, the bottom edge, the x of each bottom pin, for the tiler.

namespace eval fs_load {
    # w is per finger: W = w * nf
    variable defaults {
        mirror {w 4 l 1 nf 4}
        bias   {w 6 l 2 nf 2}
    }
}

proc fs_load::draw {{params {}}} {
    variable defaults
    set p [lay::begin fs_load $defaults $params]
    set pfet sky130_fd_pr__pfet_01v8
    set bias [lay::gen $pfet {*}[dict get $p bias] topc 0]
    set height [lay::height $bias]
    set x 0
    foreach inst {XMB XML1 XML2} key {bias mirror mirror} opt {{} {glc 0} {grc 0}} {
        set dev [lay::gen $pfet {*}[dict get $p $key] topc 0 {*}$opt]
        if {[lay::height $dev] > $height} { error "fs_load: the bias fet must be the tallest (left end)" }
        set d($inst) [lay::place $inst $dev $x [expr {$height - [lay::height $dev]}]]
        incr x [lay::width $dev]
    }
    set width $x
    set bottom -48

    lay::tap_rail 0 $width $height
    foreach inst {XMB XML1 XML2} {
        foreach i [lay::fingers $d($inst) 0] { lay::strip_to $d($inst) $i $height }
    }

    # diodes: XMB drains on vbp, XML1 drains on the d1 bar shared with the XML2 gate
    set xend [lindex [dict get $d(XML2) wide] end 1]
    foreach inst {XMB XML1} net {vbp d1} x2 [list {} $xend] {
        lassign [lay::gate_bar $d($inst) {} $x2] - - y1 y2
        set yg [expr {($y1 + $y2) / 2}]
        set odd [lay::fingers $d($inst) 1]
        foreach i $odd { lay::strip_to $d($inst) $i $yg }
        set xpin($net) [lindex [lay::strip $d($inst) [lindex $odd 0]] 0]
        lay::via1 $xpin($net) $yg h v
        lay::riser $xpin($net) $bottom $yg
    }
    lassign [lay::gate_bar $d(XML2)] - - y1b
    if {$y1b != $y1} { error "fs_load: XML1 and XML2 gate bars must line up" }
    set yo [expr {[lindex [lay::strip $d(XML2) 0] 1] + 105}]
    set odd [lay::fingers $d(XML2) 1]
    lay::strap $yo $d(XML2) $odd
    set xpin(d2) [lindex [lay::strip $d(XML2) [lindex $odd 0]] 0]
    lay::riser $xpin(d2) $bottom $yo

    set index 0
    foreach net {d1 d2 vbp} {
        lay::pin $net [incr index] metal2 [expr {$xpin($net) - 26}] $bottom [expr {$xpin($net) + 26}] \
            [expr {$bottom + 52}]
    }
    lay::pin vdd [incr index] metal1 0 [expr {$height - 23}] $width [expr {$height + 23}]
    return [dict create width $width height $height bottom $bottom pins [array get xpin]]
}
