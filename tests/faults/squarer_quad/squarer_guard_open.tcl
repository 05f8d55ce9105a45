# Deliberate test bug: the substrate ring of the squarer's six Gilbert leaves cut across its west side (0.4 um).
# Both rings of squarer_quad (the resistors' above, the leaves' below) have their west side on one line: the cut of
# tap and tap contacts goes into the lower one. The guard check must find the sq_cell ring open.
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
