# Deliberate test bug: the substrate ring of lvga_n2's ladder cut across its west side (tap and contacts, 0.4 um).
# The R-2R ratio rests on matching strips that stand in one closed ring: the guard check must find it open.
fault guard_open {dir} {
    set mag [file join $dir mag lvga_n2.mag]
    set rects [concat [faults::mag_rects $mag psubdiff] [faults::mag_rects $mag psubdiffcont]]
    if {![llength $rects]} {error "lvga_n2 has no tap of its own"}
    set west [lindex [faults::extent $rects] 0]
    lassign [faults::longest [lsearch -all -inline -index 0 $rects $west] 1] x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2}]
    faults::magic_edit $dir lvga_n2 "[faults::box [expr {$x0 - 40}] [expr {$y - 40}] [expr {$x1 + 40}] [expr {$y + 40}]]
        erase psubdiff
        erase psubdiffcont"
    dict create cell lvga_n2 gates guard
}
