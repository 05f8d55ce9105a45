# Deliberate test bug: the loop's pins vsq and vref shorted (a metal path west of the cell's edge joins them).
# vsq and vref are tracks of one channel at the west edge, perhaps with other pins between them: a path on their layer
# west of the edge, where nothing else of the cell is, ties the squarer's output to the reference. LVS must see the
# short.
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
