# Deliberate test bug: a metal1 spacing violation in one segment pair of the detector's VGA.
# The first segment pair (XP0) of the VGA's I half XHIP is moved onto a copy of vga_seg whose top metal1 bar has a
# bar of metal1 0.10 um above it (met1.2 asks 0.14 um); the other seven pairs of that half and the other three
# halves keep the good cells. Both decks must flag it in the detector.
fault det_seg_spacing {dir} {
    faults::mag_variant $dir vga XHIP det_half
    faults::mag_variant $dir det_half XP0 det_seg
    faults::magic_edit $dir det_seg [faults::bar_above_top $dir det_seg] detector
    dict create cell detector gates {drc_magic drc_klayout}
}
