# signoff.tcl of vga_seg: the sign-off declarations its views cannot give (flow/cells.tcl reads them; the commands
# are described there). Each fault is planted by flow/faults.tcl in a copy of the built views under $dir and returns
# what must catch it: {cell C gates {G ...}}.

# A metal1 bar 0.10 um (met1.2 asks 0.14 um) above the pair's fb bar and its via pad, the topmost metal1 of vga_seg (nothing else
# of the cell's metal1 is near it): both decks must flag the spacing in the segment pair cell.
fault vga_seg_spacing {dir} {
    faults::magic_edit $dir vga_seg [faults::bar_above_top $dir vga_seg]
    dict create cell vga_seg gates {drc_magic drc_klayout}
}
