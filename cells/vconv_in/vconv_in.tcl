# vconv_in: the input of the VGA's conveyor: the nfet diode XNI takes the reference current ib, XNI0 mirrors it into
# the pfet diode XPD0 (pb0, the first stage's tail bias); XNB is the diode of nb2 (the halves' second-stage sinks).
# Devices and sizes from the netlist view vconv_in.spice.
#
# Floor plan:
#                                  ==== vdd rail ====
#   +-----+-----+-----+            +------+
#   | XNB | XNI |XNI0 |   1.5 um   | XPD0 |     nfets: gates on top, diode drains up into their bars; XNI0's
#   +-----+-----+     |            |      |     gate bar (higher) on metal2 over to the ib riser
#   === vss rail =====+            +------+     XPD0: gate at the bottom, drain down into it (pb0)
#    nb2   ib              pb0         vdd      <- metal2 pins at the bottom edge
# Sources are the even strips, drains the odd ones; XNI drops its side contacts next to the taller XNI0.
# Needs the lay:: helpers of flow/magic_build.tcl; build with `CELL=vconv_in magic ... flow/magic_build.tcl`.
# draw returns the frame (left, width, bottom, top) and the x of each pin, for the tiler.

namespace eval vconv_in {
    variable defaults {
        well_gap 300
    }
}

proc vconv_in::draw {{params {}}} {
    variable defaults
    set p [lay::begin vconv_in $defaults $params]
    set f [lay::netlist_devices vconv_in {XNB XNI XNI0 XPD0}]
    foreach inst {XNB XNI XNI0 XPD0} opt {{botc 0} {botc 0 grc 0} {botc 0} {topc 0}} {
        set dev($inst) [lay::netlist_fet $f $inst {*}$opt]
    }
    if {[lay::height $dev(XNB)] != [lay::height $dev(XNI)] || [lay::height $dev(XNI0)] < [lay::height $dev(XNI)]} {
        error "vconv_in: XNB and XNI must be alike and XNI0 not shorter"
    }
    array set d [lay::row 0 0 XNB $dev(XNB) XNI $dev(XNI) XNI0 $dev(XNI0)]
    set nw [lindex [dict get $d(XNI0) bbox] 2]
    set xq [expr {$nw + [dict get $p well_gap]}]
    set d(XPD0) [lay::place XPD0 $dev(XPD0) $xq 0]
    set width [expr {$xq + [lay::width $dev(XPD0)]}]
    set PH [lay::height $dev(XPD0)]
    lay::tap_rail 0 $nw 0
    lay::tap_rail $xq $width $PH
    lay::sources_to 0 $d(XNB) $d(XNI) $d(XNI0)
    lay::sources_to $PH $d(XPD0)
    set bottom -100
    set top [expr {max($PH, [lay::height $dev(XNI0)]) + 100}]

    # diodes XNB (nb2) and XNI (ib): drain strips up into the gate bar, the via and the pin on the drain line
    foreach inst {XNB XNI} net {nb2 ib} {
        lassign [lay::diode_bar $d($inst)] - - y1 y2
        set xpin($net) [lindex [lay::strip $d($inst) 1] 0]
        set yg($net) [expr {($y1 + $y2) / 2}]
        lay::via1 $xpin($net) $yg($net) h v
    }
    # XNI0's gate (ib): via on its first strip's line, metal2 over to the ib riser
    set x0 [lindex [lay::strip $d(XNI0) 0] 0]
    lassign [lay::gate_bar $d(XNI0) [expr {$x0 - 36}]] - - y1 y2
    set yi [expr {($y1 + $y2) / 2}]
    lay::via1 $x0 $yi h v
    lay::rect metal2 [expr {$xpin(ib) - 26}] [expr {$yi - 26}] [expr {$x0 + 26}] [expr {$yi + 26}]
    lay::riser $xpin(ib) $bottom $yi
    lay::riser $xpin(nb2) $bottom $yg(nb2)

    # pb0: XPD0's drain down into its gate bar; XNI0's drain on metal2 over to the gate via, the pin below it
    set xpin(pb0) [lindex [lay::diode_via $d(XPD0)] 0]
    lay::drain_over $d(XNI0) $xpin(pb0) $bottom

    set xpin(vdd) $width
    lay::via_riser $width $PH $bottom

    set index 0
    foreach net {ib nb2 pb0 vdd} {
        lay::pin $net [incr index] metal2 [expr {$xpin($net) - 26}] $bottom [expr {$xpin($net) + 26}] [expr {$bottom + 52}]
    }
    lay::pin vss [incr index] metal1 0 -23 $nw 23
    return [dict create left 0 width [expr {$width + 36}] bottom $bottom top $top pins [array get xpin]]
}
