# signoff.tcl of squarer_quad: the sign-off declarations its views cannot give (flow/cells.tcl reads them; the
# commands are described there).

# The six Gilbert leaves are matched by placement (common centroid, I and Q in the middle column): they stand in one
# closed P+ substrate ring, which flow/guard.py checks around every sq_cell of the layout.
guard sq_cell

# The leaves' ring cut across its west side (tap and tap contacts, 0.4 um). Both rings of squarer_quad (the
# resistors' above, the leaves' below) have their west side on one line: the cut goes into the lower one.
fault squarer_guard_open {dir} {
    set mag [file join $dir mag squarer_quad.mag]
    set rects [concat [faults::mag_rects $mag psubdiff] [faults::mag_rects $mag psubdiffcont]]
    if {![llength $rects]} {error "squarer_quad has no tap of its own"}
    set west [lindex [faults::extent $rects] 0]
    # the long tap strips of the west sides (the corners are short pieces), lowest first
    set side [lmap r [lsearch -all -inline -index 0 $rects $west] {if {[lindex $r 3] - [lindex $r 1] > 2000} {set r} else continue}]
    set side [lsort -integer -index 1 $side]
    if {[llength $side] != 2} {error "squarer_quad: expected the sides of two rings on the west line, found [llength $side]"}
    lassign [lindex $side 0] x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2}]
    faults::magic_edit $dir squarer_quad "[faults::box [expr {$x0 - 40}] [expr {$y - 40}] [expr {$x1 + 40}] [expr {$y + 40}]]
        erase psubdiff
        erase psubdiffcont"
    dict create cell squarer_quad gates guard
}
