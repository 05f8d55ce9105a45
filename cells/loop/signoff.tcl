# signoff.tcl of loop: the sign-off declarations its views cannot give (flow/cells.tcl reads them; the commands
# are described there). Each fault is planted by flow/faults.tcl in a copy of the built views under $dir.

# The vc track of the bottom channel cut between the metal4 trunk that brings vc from the stack and the first
# metal4 stub of the MiM array: the loop capacitor's top plates no longer reach vc. LVS must see the open.
fault loop_vc_open {dir} {
    set mag [file join $dir mag loop.mag]
    lassign [dict get [faults::mag_labels $mag] vc] layer x0 y0 x1 y1
    set yc [expr {($y0 + $y1) / 2}]
    # the via3 on the vc track, left to right: the trunk's, then the array's stubs
    set xs [lsort -integer [lmap r [faults::mag_rects $mag via3] {
        if {[lindex $r 1] < $yc && [lindex $r 3] > $yc} {expr {([lindex $r 0] + [lindex $r 2]) / 2}} else continue
    }]]
    if {[llength $xs] < 2} {error "loop: no trunk and stub on the vc track"}
    set x [expr {([lindex $xs 0] + [lindex $xs 1]) / 2}]
    faults::magic_edit $dir loop "[faults::box [expr {$x - 30}] [expr {$y0 - 40}] [expr {$x + 30}] [expr {$y1 + 40}]]
erase $layer"
    dict create cell loop gates lvs
}

# The pins vsq and vref (tracks of one channel at the west edge, perhaps with other pins between them) joined by a
# metal3 path west of the edge, where nothing else of the cell is: the squarer's output tied to the reference.
# LVS must see the short.
fault loop_vsq_vref_short {dir} {
    set labels [faults::mag_labels [file join $dir mag loop.mag]]
    lassign [dict get $labels vsq] layer ax0 ay0 ax1 ay1
    lassign [dict get $labels vref] layer2 bx0 by0 bx1 by1
    if {$layer ne $layer2 || $ax0 != $bx0} {error "vsq and vref are not pins of one layer at one edge"}
    set xw [expr {$ax0 - 200}]
    set body "[faults::box $xw [expr {min($ay0, $by0)}] [expr {$xw + 66}] [expr {max($ay1, $by1)}]]\npaint $layer"
    foreach y0 [list $ay0 $by0] y1 [list $ay1 $by1] {
        append body "\n[faults::box $xw $y0 $ax1 $y1]\npaint $layer"
    }
    faults::magic_edit $dir loop $body
    dict create cell loop gates lvs
}
