# Deliberate test bug: a metal1 spacing violation in seg_pair (a bar 0.10 um above its longest metal1 shape).
# The bar runs the length of seg_pair's longest metal1 rectangle along x, 0.10 um above it (met1.2 asks 0.14 um):
# both decks must flag it.
fault drc_spacing {dir} {
    set rects [faults::mag_rects [file join $dir mag seg_pair.mag] metal1]
    if {![llength $rects]} {error "seg_pair has no metal1 of its own"}
    lassign [faults::longest $rects 0] x0 y0 x1 y1
    faults::magic_edit $dir seg_pair "[faults::box $x0 [expr {$y1 + 20}] $x1 [expr {$y1 + 80}]]\npaint metal1"
    dict create cell seg_pair gates {drc_magic drc_klayout}
}
