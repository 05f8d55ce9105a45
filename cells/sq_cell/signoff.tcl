# signoff.tcl of sq_cell: the sign-off declarations its views cannot give (flow/cells.tcl reads them; the commands
# are described there). Each fault is planted by flow/faults.tcl in a copy of the built views under $dir and returns
# what must catch it: {cell C gates {G ...}}.

# A metal1 bar 0.10 um (met1.2 asks 0.14 um) above the quad's xp bar, the topmost metal1 of sq_cell (above it only
# the op/om risers on metal2 and the rails on metal3): both decks must flag the spacing in the Gilbert leaf.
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
