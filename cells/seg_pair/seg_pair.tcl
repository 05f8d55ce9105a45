# seg_pair: one segment input pair of the lvga amplifier, its tail and the diode that mirrors the conveyor current
# into the tail. Pins, devices and sizes: docs/architecture.md.
#
# Floor plan: one row of nfets, their bottom guard rows strapped by the vss rail. XMD and XM1 end the row with
# full guard rings: the tiler mirrors every other seg_pair so that like devices abut.
#      fb    d1        d2    tap       bn            <- metal2 pins at the top edge
#   +-------+-------+----------+------+
#   |  XM1  |  XM2  |   XMT    | XMD  |              gates: metal1 bars above the fingers
#   +-------+-------+----------+------+              s (pair sources + tail drain): metal2 bar low in the row
#   ================ vss (metal1) =====
# Sources are the even strips of every fet, drains the odd ones.
# Needs the lay:: helpers of flow/magic_build.tcl; build with `CELL=seg_pair magic ... flow/magic_build.tcl`.
# draw returns the cell width, the top edge and the x of each top pin, for the tiler.

namespace eval seg_pair {
    # w is per finger: W = w * nf
    variable defaults {
        pair  {w 5 l 0.5 nf 2}
        tail  {w 4 l 1 nf 2}
        diode {w 4 l 1 nf 1}
    }
}

proc seg_pair::draw {{params {}}} {
    variable defaults
    set p [lay::begin seg_pair $defaults $params]
    # Gate contacts on top only, so sources run straight down to the vss rail on the bottom guard rows.
    # Where a shorter guard ring abuts a taller one, the shorter drops its contacts on that side: contacts of
    # two cells may only overlap exactly.
    set nfet sky130_fd_pr__nfet_01v8
    set x 0
    foreach inst {XM1 XM2 XMT XMD} key {pair pair tail diode} opt {{} {} {glc 0} {}} {
        set dev [lay::gen $nfet {*}[dict get $p $key] botc 0 {*}$opt]
        set d($inst) [lay::place $inst $dev $x 0]
        set h($inst) [lay::height $dev]
        incr x [lay::width $dev]
    }
    set width $x
    set top [expr {max($h(XM1), $h(XMT), $h(XMD)) + 48}]

    lay::tap_rail 0 $width 0
    foreach inst {XMT XMD} {
        foreach i [lay::fingers $d($inst) 0] { lay::strip_to $d($inst) $i 0 }
    }

    # s low in the row, drains high, both clear of the gate bars
    set ys [expr {max([lindex [lay::strip $d(XM1) 0] 1], [lindex [lay::strip $d(XMT) 0] 1]) + 105}]
    lay::strap $ys $d(XM1) [lay::fingers $d(XM1) 0] $d(XM2) [lay::fingers $d(XM2) 0] \
        $d(XMT) [lay::fingers $d(XMT) 1]
    set yd [expr {[lindex [lay::strip $d(XM1) 0] 2] - 50}]
    foreach inst {XM1 XM2} net {d1 d2} {
        lay::strap $yd $d($inst) [lay::fingers $d($inst) 1]
        set xpin($net) [lindex [lay::strip $d($inst) 1] 0]
        lay::riser $xpin($net) $yd $top
    }

    # fb and tap gate vias beyond the outer strips, clear of the drain risers
    set xpin(fb) [expr {[lindex [lay::strip $d(XM1) 0] 0] - 58}]
    set xpin(tap) [expr {[lindex [lay::strip $d(XM2) end] 0] + 58}]
    foreach inst {XM1 XM2} net {fb tap} {
        lassign [lay::gate_bar $d($inst) [expr {$xpin($net) - 36}] [expr {$xpin($net) + 36}]] - - y1 y2
        set yg [expr {($y1 + $y2) / 2}]
        lay::via1 $xpin($net) $yg h v
        lay::riser $xpin($net) $yg $top
    }

    # bn: tail and diode gates on one bar, diode drains up into it
    set xdr [lindex [lay::strip $d(XMD) end] 0]
    lassign [lay::gate_bar $d(XMT) {} [expr {$xdr + 23}]] - - y1 y2
    lassign [lay::gate_bar $d(XMD) {} [expr {$xdr + 23}]] - - dy1 dy2
    if {$dy1 != $y1} { error "seg_pair: tail and diode need the same w so their gate bars line up" }
    set yg [expr {($y1 + $y2) / 2}]
    foreach i [lay::fingers $d(XMD) 1] { lay::strip_to $d(XMD) $i $yg }
    set xpin(bn) [lindex [lay::strip $d(XMT) 1] 0]
    lay::via1 $xpin(bn) $yg h v
    lay::riser $xpin(bn) $yg $top

    set index 0
    foreach net {tap fb d1 d2 bn} {
        lay::pin $net [incr index] metal2 [expr {$xpin($net) - 26}] [expr {$top - 52}] [expr {$xpin($net) + 26}] $top
    }
    lay::pin vss [incr index] metal1 0 -23 $width 23
    return [dict create width $width top $top pins [array get xpin]]
}
