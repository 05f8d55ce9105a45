# Deliberate test bug: a metal1 spacing violation in the Gilbert leaf sq_cell (a bar 0.10 um above its xp bar).
# The quad's xp bar is the topmost metal1 of sq_cell (above it only the op/om risers on metal2 and the rails on
# metal3); the new bar sits 0.10 um above it (met1.2 asks 0.14 um): both decks must flag the spacing.
fault sq_cell_spacing {dir} {
    set rects [faults::mag_rects [file join $dir mag sq_cell.mag] metal1]
    if {![llength $rects]} {error "sq_cell has no metal1 of its own"}
    set ytop [lindex [faults::extent $rects] 3]
    # the bar's top, or its via pad's 15 nm above it
    set near [lmap r $rects {if {[lindex $r 3] >= $ytop - 10} {set r} else continue}]
    lassign [faults::longest $near 0] x0 y0 x1 y1
    set y1 $ytop
    if {$x1 - $x0 < 2000} {error "sq_cell: the top metal1 is no bar ([expr {($x1 - $x0) * 0.005}] um)"}
    faults::magic_edit $dir sq_cell "[faults::box $x0 [expr {$y1 + 20}] $x1 [expr {$y1 + 80}]]\npaint metal1"
    dict create cell sq_cell gates {drc_magic drc_klayout}
}
