# vconv_stage: one stage of the VGA's conveyor: pfet pair XMA (vr, drain oa) / XMB (vc, drain ob) on the tail XMT
# (gate pb). The pair's body is its tail: the pair stands in an n-well of its own, 2 um from the well of XMT (body
# vdd). Devices and sizes from the netlist view vconv_stage.spice.
#
# Floor plan:
#                     vr      oa              <- metal2 pins at the top edge
#                  +-------------------+
#                  |        XMA        |      gates on top; sources down onto the tail rail
#   ==== vdd ==    +=== tail rail =====+      (metal1 on the shared guard row: the well tap is the tail)
#   +-----+        |        XMB        |      gates at the bottom; sources up onto the tail rail
#   | XMT |  2 um  |                   |      drains: oa strap high in XMA, ob strap low in XMB
#   +-----+        +-------------------+
#  vdd  pb          vc        ob              <- metal2 pins at the bottom edge
# XMT: gate at the bottom, source up onto its own vdd rail, drain on metal2 over to the tail rail.
# Needs the lay:: helpers of flow/magic_build.tcl; build with `CELL=vconv_stage magic ... flow/magic_build.tcl`.
# draw returns the frame (left 0, width, bottom, top) and the x of each pin, for the tiler.

namespace eval vconv_stage {
    variable defaults {
        well_gap 400
    }
}

proc vconv_stage::draw {{params {}}} {
    variable defaults
    set p [lay::begin vconv_stage $defaults $params]
    set f [lay::netlist_devices vconv_stage {XMT XMA XMB}]
    set tail [lay::netlist_fet $f XMT topc 0]
    set devb [lay::netlist_fet $f XMB topc 0]
    set deva [lay::netlist_fet $f XMA botc 0]
    set PH [lay::height $devb]
    if {[lay::height $deva] != $PH || [lay::width $deva] != [lay::width $devb]} {
        error "vconv_stage: XMA and XMB must be drawn alike"
    }
    if {[lay::height $tail] > $PH} { error "vconv_stage: the tail is taller than the pair" }
    set TW [lay::width $tail]
    set xp [expr {$TW + [dict get $p well_gap]}]
    set d(XMT) [lay::place XMT $tail 0 0]
    set d(XMB) [lay::place XMB $devb $xp 0]
    set d(XMA) [lay::place XMA $deva $xp $PH]
    set PW [lay::width $devb]
    set width [expr {$xp + $PW}]
    set TH [lay::height $tail]

    # rails: vdd on the tail fet's top guard row, the pair's tail on their shared guard row
    lay::tap_rail 0 $TW $TH
    lay::tap_rail $xp $width $PH
    lay::sources_to $TH $d(XMT)
    lay::sources_to $PH $d(XMA) $d(XMB)
    # tail fet drain on metal2 over to the tail rail
    set s1 [lay::strip $d(XMT) 1]
    set yt [expr {[lindex $s1 2] - 36}]
    lay::via1 [lindex $s1 0] $yt v h
    set xtv [expr {$xp + 100}]
    lay::via1 $xtv $PH h v
    lay::rect metal2 [expr {[lindex $s1 0] - 26}] [expr {$yt - 26}] [expr {$xtv + 26}] [expr {$yt + 26}]
    lay::riser $xtv $yt $PH

    set bottom -100
    set top [expr {2 * $PH + 100}]
    # drains: ob low in XMB, oa high in XMA; pins on their last drain strip
    set odd [lay::fingers $d(XMB) 1]
    set yob [expr {[lindex [lay::strip $d(XMB) 0] 1] + 105}]
    lay::strap $yob $d(XMB) $odd
    set xpin(ob) [lindex [lay::strip $d(XMB) [lindex $odd end]] 0]
    lay::riser $xpin(ob) $bottom $yob
    set yoa [expr {[lindex [lay::strip $d(XMA) 0] 2] - 105}]
    lay::strap $yoa $d(XMA) $odd
    set xpin(oa) [lindex [lay::strip $d(XMA) [lindex $odd end]] 0]
    lay::riser $xpin(oa) $yoa $top

    # gates: one bar each, the via on the first source strip's line (clear of the drain risers)
    foreach inst {XMB XMA XMT} net {vc vr pb} dir {down up down} {
        set x [lindex [lay::strip $d($inst) 0] 0]
        lassign [lay::gate_bar $d($inst) [expr {$x - 36}]] - - y1 y2
        set yg [expr {($y1 + $y2) / 2}]
        lay::via_riser $x $yg [expr {$dir eq "down" ? $bottom : $top}]
        set xpin($net) $x
    }
    # vdd: down the tail fet's left guard column
    set xpin(vdd) 0
    lay::via_riser 0 $TH $bottom

    set index 0
    foreach net {vr oa} {
        lay::pin $net [incr index] metal2 [expr {$xpin($net) - 26}] [expr {$top - 52}] [expr {$xpin($net) + 26}] $top
    }
    foreach net {vc pb ob vdd} {
        lay::pin $net [incr index] metal2 [expr {$xpin($net) - 26}] $bottom [expr {$xpin($net) + 26}] [expr {$bottom + 52}]
    }
    return [dict create left -36 width $width bottom $bottom top $top pins [array get xpin]]
}
