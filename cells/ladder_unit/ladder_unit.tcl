# ladder_unit: one section of the lvga R-2R ladder: series R from a to b, shunt 2R from b to vcm as two unit
# strips in series (inner node m). Every resistor is the same res_high_po_0p69 strip (docs/architecture.md).
#
# Floor plan: three strips side by side, guard rings shared; vss rail on the bottom guard row.
#        m-----m    a             <- top heads; a: metal2 pin on the via
#   +----+----+----+
#   |XRp2|XRp1|XRs |
#   +----+----+----+
#      vcm   b----b               <- bottom heads; vcm, b: metal2 pins on the vias
#   ====== vss (metal1) ======
# Needs the lay:: helpers of flow/magic_build.tcl; build with `CELL=ladder_unit magic ... flow/magic_build.tcl`.
# draw returns the cell width and height, the a/b/vcm via centres and the vss rail y, for the tiler.

namespace eval ladder_unit {
    # the generator's l 10 draws 9.84 um of resistor body, which extracts as l = 10
    variable defaults {
        strip {l 10}
    }
}

proc ladder_unit::draw {{params {}}} {
    variable defaults
    set p [lay::begin ladder_unit $defaults $params]
    set strip [lay::gen sky130_fd_pr__res_high_po_0p69 {*}[dict get $p strip]]
    set x 0
    foreach inst {XRp2 XRp1 XRs} {
        set d($inst) [lay::place $inst $strip $x 0]
        # heads sorted bottom first
        set heads($inst) [lsort -integer -index 1 [dict get $d($inst) tall]]
        incr x [lay::width $strip]
    }
    set width $x
    set height [lay::height $strip]
    lay::tap_rail 0 $width 0

    # b joins the bottom heads of XRs and XRp1, m the top heads of XRp1 and XRp2
    foreach {i1 i2 end} {XRp1 XRs 0 XRp2 XRp1 1} {
        lassign [lindex $heads($i1) $end] x1 y1 y2
        lay::rect metal1 $x1 $y1 [lindex $heads($i2) $end 0] $y2
    }
    foreach {net inst end} {a XRs 1 b XRs 0 vcm XRp2 0} {
        lassign [lindex $heads($inst) $end] xc y1 y2
        set yc [expr {($y1 + $y2) / 2}]
        lay::via1 $xc $yc v h
        set pin($net) [list $xc $yc]
    }
    set index 0
    foreach net {a b vcm} {
        lassign $pin($net) xc yc
        lay::pin $net [incr index] metal2 [expr {$xc - 36}] [expr {$yc - 36}] [expr {$xc + 36}] [expr {$yc + 36}]
    }
    lay::pin vss [incr index] metal1 0 -23 $width 23
    return [dict create width $width height $height pins [array get pin] vss 0]
}
