# vga: the four halves of the I and Q channels on one conveyor (cells/vga/vga.sch). Instances and nets from the
# netlist view vga.spice; the halves and the conveyor are drawn by the lvga tiler (cells/vga_half, cells/vga_conv).
#
# Floor plan: the halves drawn alike, the I pair above the conveyor, the Q pair below it, mirrored upside down
# (I against Q about the conveyor), and P mirrored against M about the vertical axis:
#        [ XHIP (mirrored) ] |gap| [ XHIM ]             seg rows face the conveyor
#        ---------- conveyor top channel (vr0..vr6) ----------
#        [ XI ][ XS0 ][ XM0 ] ....... [ XS6 ]           vga_conv, centred on the axis
#        ---------- bottom channel (vc vdd ib nb2 bn0..bn7) --
#        [ XHQP (180) ] |gap| [ XHQM (upside down) ]
# A P half's bn_k (and nb2) pin and the Q half's below it share x: one metal4 line joins them over the conveyor,
# with a via3 onto the conveyor's track of the net. vcm and vdd: the halves' west pins meet in the axis gap on
# metal3 bridges, metal4 lines down the gap join I and Q (vdd also onto the conveyor's track); vss: the halves' rails
# bridged on metal1, a via stack and metal4 down the gap onto the conveyor's rail. The vga pins are labels on the
# halves' and the conveyor's pins.
# Needs the lay:: helpers of flow/magic_build.tcl; build with `CELL=vga magic ... flow/magic_build.tcl`.

foreach sub {vga_half vga_conv} {
    source [file join [file dirname [file normalize [info script]]] .. $sub $sub.tcl]
}

namespace eval vga {
    variable here [file dirname [file normalize [info script]]]
    variable defaults {
        gap   1000
        vgap  700
        vga_half {}
        vga_conv {}
    }
    # where each half goes: orientation and the side of the axis (-1 west, 1 east), the row (1 above, -1 below)
    variable spots {XHIP {h -1 1} XHIM {{} 1 1} XHQP {180 -1 -1} XHQM {v 1 -1}}
}

# via1 + via2 + via3 stack at x y (metal1 up to metal4), the metal3 pad lengthened along dir (up or down) to the
# 0.24 um2 minimum area.
proc vga::stack {x y dir} {
    lay::via1 $x $y h v
    lay::via2 $x $y v
    lay::via3 $x $y
    set d [expr {$dir eq "up" ? 1 : -1}]
    lay::rect metal3 [expr {$x - 42}] $y [expr {$x + 42}] [expr {$y + $d * 130}]
}

proc vga::draw {{params {}}} {
    variable defaults
    variable here
    variable spots
    set p [dict merge $defaults $params]
    lassign [lvga_tiler::instances [file join $here vga.spice] vga] insts vpins
    set H [vga_half::draw [dict get $p vga_half]]
    set C [vga_conv::draw [dict get $p vga_conv]]
    set cell vga
    cellname create $cell
    load $cell
    set G [dict get $p gap]
    set hw [dict get $H west]
    set hb [dict get $H bottom]

    # conveyor centred on the axis at y = 0, halves above and below
    set oxc [expr {-([dict get $C west] + [dict get $C east]) / 2}]
    set pc [lay::put vga_conv XC $oxc 0 {}]
    set yI [expr {[dict get $C top] + [dict get $p vgap] - $hb}]
    set yQ [expr {[dict get $C bottom] - [dict get $p vgap] + $hb}]
    set halves {}
    foreach i $insts {
        lassign $i inst sub map
        if {$sub eq "vga_conv"} {
            set cmap $map
            continue
        }
        if {$sub ne "vga_half" || ![dict exists $spots $inst]} { error "vga: unexpected instance $inst ($sub)" }
        lassign [dict get $spots $inst] o side row
        set ox [expr {$side > 0 ? $G - $hw : $hw - $G}]
        set pl($inst) [lay::put vga_half $inst $ox [expr {$row > 0 ? $yI : $yQ}] $o]
        set hmap($inst) $map
        lappend halves $inst
    }
    if {[llength $halves] != 4 || ![info exists cmap]} { error "vga: expected four halves and a conveyor" }
    # the halves share every net but vin and out, and those go to the conveyor by name
    foreach inst $halves {
        dict for {pin net} $hmap($inst) {
            if {$pin ni {vin out} && $net ne [dict get $hmap(XHIP) $pin]} { error "vga: $inst.$pin is not shared" }
        }
    }

    # bn_k and nb2: one metal4 line per P/Q (or M/Q) pair, via3 onto the conveyor's track
    set tracks [dict get $C tracks]
    set jx {}
    foreach {n x y} [dict get $C jumps] { lappend jx [expr {$oxc + $x}] }
    foreach {top bot} {XHIP XHQP XHIM XHQM} {
        dict for {pin px} [dict get $H pins] {
            lassign [lay::at $pl($top) $px [expr {$hb + 26}]] x yt
            lassign [lay::at $pl($bot) $px [expr {$hb + 26}]] xb yb
            if {$x != $xb} { error "vga: $top.$pin and $bot.$pin are not aligned" }
            foreach j $jx { if {abs($x - $j) < 120} { error "vga: $top.$pin runs into the conveyor's metal4 at $j" } }
            set net [dict get $hmap($top) $pin]
            set cpin ""
            dict for {cp cn} $cmap { if {$cn eq $net} { set cpin $cp } }
            if {$cpin eq ""} { error "vga: $net of the halves is no pin of the conveyor" }
            lassign [dict get $tracks $cpin] ytr a b
            # a pin's track is the net's own over the whole conveyor: carried on past its end where a half is wider
            if {$x < $oxc + $a || $x > $oxc + $b} {
                set ya [expr {$ytr}]
                lay::rect metal3 [expr {min($x, $oxc + $a) - 42}] [expr {$ya - 33}] [expr {max($x, $oxc + $b) + 42}] [expr {$ya + 33}]
            }
            foreach yy [list $yt $yb] dir {up down} {
                lay::via2 $x $yy v
                lay::via3 $x $yy
                set d [expr {$dir eq "up" ? 1 : -1}]
                lay::rect metal3 [expr {$x - 42}] [expr {$yy - $d * 33}] [expr {$x + 42}] [expr {$yy + $d * 130}]
            }
            lay::rect metal4 [expr {$x - 33}] $yb [expr {$x + 33}] $yt
            lay::via3 $x $ytr
        }
    }

    # vcm and vdd: metal3 bridges between the west pins of each row, metal4 down the gap
    set htr [dict get $H tracks]
    set xpin [expr {$hw + 120}]
    set gx(vcm) [expr {-$G / 2}]
    set gx(vdd) [expr {$G / 2}]
    foreach net {vcm vdd} {
        set ys {}
        foreach {w e} {XHIP XHIM XHQP XHQM} {
            lassign [lay::at $pl($w) $xpin [dict get $htr $net]] x1 y
            lassign [lay::at $pl($e) $xpin [dict get $htr $net]] x2
            lay::rect metal3 [expr {$x1 - 42}] [expr {$y - 33}] [expr {$x2 + 42}] [expr {$y + 33}]
            lay::via3 $gx($net) $y
            lappend ys $y
        }
        lay::rect metal4 [expr {$gx($net) - 33}] [lindex $ys 1] [expr {$gx($net) + 33}] [lindex $ys 0]
        set bridge($net) [lindex $ys 0]
    }
    lassign [dict get $tracks vdd] ytr
    lay::via3 $gx(vdd) $ytr
    # vss: the halves' rails bridged on metal1 (their vss pins sit on the west end of the rail)
    # the vss line where it meets no riser of the conveyor's bottom pins (its stack lands on the conveyor's rail)
    set gx(vss) ""
    for {set dx 0} {$dx <= 300 && $gx(vss) eq ""} {incr dx 20} {
        foreach x [list $dx -$dx] {
            set ok 1
            foreach r [dict get $C risers] { if {abs($oxc + $r - $x) < 120} { set ok 0 } }
            if {$ok && $gx(vss) eq ""} { set gx(vss) $x }
        }
    }
    if {$gx(vss) eq ""} { error "vga: no room for the vss stack on the conveyor's rail" }
    set ys {}
    foreach {w e} {XHIP XHIM XHQP XHQM} {
        lassign [lay::at $pl($w) [expr {$hw + 60}] 0] x1 y
        lassign [lay::at $pl($e) [expr {$hw + 60}] 0] x2
        lay::rect metal1 $x1 [expr {$y - 23}] $x2 [expr {$y + 23}]
        lappend ys $y
    }
    stack $gx(vss) [lindex $ys 0] down
    stack $gx(vss) [lindex $ys 1] up
    stack $gx(vss) 0 up
    lay::rect metal4 [expr {$gx(vss) - 33}] [lindex $ys 1] [expr {$gx(vss) + 33}] [lindex $ys 0]

    # pins, in the order of the netlist's subckt line
    set index 0
    foreach net $vpins {
        set done 0
        foreach inst $halves {
            foreach pin {vin out} {
                if {[dict get $hmap($inst) $pin] ne $net} continue
                lassign [lay::at $pl($inst) $xpin [dict get $htr [expr {$pin eq "vin" ? "t0" : "out"}]]] x y
                lay::pin $net [incr index] metal3 [expr {$x - 42}] [expr {$y - 33}] [expr {$x + 42}] [expr {$y + 33}]
                set done 1
            }
        }
        if {$done} continue
        switch -- $net {
            vcm - vdd {
                set y $bridge($net)
                lay::pin $net [incr index] metal3 [expr {$gx($net) - 42}] [expr {$y - 33}] [expr {$gx($net) + 42}] [expr {$y + 33}]
            }
            vss {
                set y [lindex $ys 0]
                lay::pin vss [incr index] metal1 [expr {$gx(vss) - 200}] [expr {$y - 23}] [expr {$gx(vss) + 200}] [expr {$y + 23}]
            }
            default {
                set cpin ""
                dict for {cp cn} $cmap { if {$cn eq $net} { set cpin $cp } }
                if {$cpin eq "" || ![dict exists $tracks $cpin]} { error "vga: pin $net is on no track of the conveyor" }
                lassign [dict get $tracks $cpin] y a
                lassign [lay::at $pc $a $y] x y
                lay::pin $net [incr index] metal3 [expr {$x - 42}] [expr {$y - 33}] [expr {$x + 42}] [expr {$y + 33}]
            }
        }
    }
}
