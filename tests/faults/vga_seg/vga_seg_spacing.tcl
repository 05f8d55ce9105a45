# Deliberate test bug: a metal1 spacing violation in the segment pair vga_seg (a bar 0.10 um above its fb bar).
# The pair's fb bar and its via pad are the topmost metal1 of vga_seg (nothing else of the cell's metal1 is near
# it); the new bar sits 0.10 um above them (met1.2 asks 0.14 um): both decks must flag the spacing.
fault vga_seg_spacing {dir} {
    faults::magic_edit $dir vga_seg [faults::bar_above_top $dir vga_seg]
    dict create cell vga_seg gates {drc_magic drc_klayout}
}
