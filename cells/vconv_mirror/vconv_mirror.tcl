# vconv_mirror: the mirror between two conveyor stages: the nfet diode XND takes the stage's oa current (ps), XNM
# mirrors it into the pfet diode XPD, whose gate pbn biases the next stage's tail. Devices and sizes from the
# netlist view vconv_mirror.spice.
#
# Floor plan:
#          ps                                   <- metal2 pin at the top edge
#                           ==== vdd rail ====
#   +-----+-----+           +-----+
#   | XND | XNM |   1.5 um  | XPD |             nfets: gates on top on one bar (ps), XND's drain up into it;
#   +-----+-----+           |     |             XPD: gate at the bottom, drain down into it (pbn)
#   === vss rail ===        +-----+
#                 pbn: XNM's drain on metal2 to XPD's gate via
#                             pbn   vdd         <- metal2 pins at the bottom edge
# Sources are the even strips, drains the odd ones.
# Needs the lay:: helpers of flow/magic_build.tcl; build with `CELL=vconv_mirror magic ... flow/magic_build.tcl`.
# draw returns the frame (left, width, bottom, top) and the x of each pin, for the tiler.

namespace eval vconv_mirror {
    variable defaults {
        well_gap 300
    }
}

proc vconv_mirror::draw {{params {}}} {
    variable defaults
    set p [lay::begin vconv_mirror $defaults $params]
    set f [lay::netlist_devices vconv_mirror {XND XNM XPD}]
    foreach inst {XND XNM XPD} {
        set dev($inst) [lay::netlist_fet $f $inst {*}[expr {$inst eq "XPD" ? "topc 0" : "botc 0"}]]
    }
    if {[lay::height $dev(XND)] != [lay::height $dev(XNM)]} { error "vconv_mirror: XND and XNM must be alike" }
    array set d [lay::row 0 0 XND $dev(XND) XNM $dev(XNM)]
    set nw [lindex [dict get $d(XNM) bbox] 2]
    set xq [expr {$nw + [dict get $p well_gap]}]
    set d(XPD) [lay::place XPD $dev(XPD) $xq 0]
    set width [expr {$xq + [lay::width $dev(XPD)]}]
    set PH [lay::height $dev(XPD)]
    lay::tap_rail 0 $nw 0
    lay::tap_rail $xq $width $PH
    lay::sources_to 0 $d(XND) $d(XNM)
    lay::sources_to $PH $d(XPD)
    set bottom -100
    set top [expr {$PH + 100}]

    # ps: one bar over both nfet gates, XND's drain up into it, the via on the boundary of the two
    lassign [lindex [dict get $d(XND) wide] 0] px1 - py1 py2
    lay::rect metal1 $px1 $py1 [lindex [dict get $d(XNM) wide] end 1] $py2
    foreach i [lay::fingers $d(XND) 1] { lay::strip_to $d(XND) $i $py2 }
    set xpin(ps) [lindex [dict get $d(XNM) bbox] 0]
    lay::via_riser $xpin(ps) [expr {($py1 + $py2) / 2}] $top

    # pbn: XPD's drain down into its gate bar; XNM's drain on metal2 over to the gate via, the pin below it
    set xpin(pbn) [lindex [lay::diode_via $d(XPD)] 0]
    lay::drain_over $d(XNM) $xpin(pbn) $bottom

    # vdd: down XPD's right guard column
    set xpin(vdd) $width
    lay::via_riser $width $PH $bottom

    set index 0
    lay::pin ps [incr index] metal2 [expr {$xpin(ps) - 26}] [expr {$top - 52}] [expr {$xpin(ps) + 26}] $top
    foreach net {pbn vdd} {
        lay::pin $net [incr index] metal2 [expr {$xpin($net) - 26}] $bottom [expr {$xpin($net) + 26}] [expr {$bottom + 52}]
    }
    lay::pin vss [incr index] metal1 0 -23 $nw 23
    return [dict create left 0 width [expr {$width + 36}] bottom $bottom top $top pins [array get xpin]]
}
