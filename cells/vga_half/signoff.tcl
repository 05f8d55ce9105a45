# signoff.tcl of vga_half: the sign-off declarations its views cannot give (flow/cells.tcl reads them; the commands
# are described there).

# The R-2R ratio rests on matching identical strips: the ladder units and the two dummy strips stand in one closed
# P+ substrate ring, which flow/guard.py checks around every ladder_unit of the layout. vga places vga_half four
# times, so the one ring drawn here is the ring of every ladder of the VGA.
guard ladder_unit

# The pins vin and vcm of vga_half (neighbouring tracks at the west edge) joined on their layer: the input tied to
# the ladder's return. LVS must see the short.
fault vga_half_short {dir} {
    set labels [faults::mag_labels [file join $dir mag vga_half.mag]]
    lassign [dict get $labels vin] layer ax0 ay0 ax1 ay1
    lassign [dict get $labels vcm] layer2 bx0 by0 bx1 by1
    if {$layer ne $layer2} {error "vin and vcm are on different layers ($layer, $layer2)"}
    set box [faults::box [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] [expr {max($ax1, $bx1)}] \
                 [expr {max($ay1, $by1)}]]
    faults::magic_edit $dir vga_half "$box\npaint $layer"
    dict create cell vga_half gates lvs
}

# The out track of vga_half cut 0.5 um east of its pin at the west edge: the second stage's output no longer
# reaches the pin. LVS must see the open.
fault vga_half_open {dir} {
    set mag [file join $dir mag vga_half.mag]
    lassign [dict get [faults::mag_labels $mag] out] layer x0 y0 x1 y1
    lassign [faults::extent [faults::mag_rects $mag $layer]] ex0
    if {$x0 != $ex0} {error "pin out is not at the west edge of the $layer of vga_half"}
    set x [expr {$x1 + 100}]
    faults::magic_edit $dir vga_half "[faults::box [expr {$x - 30}] [expr {$y0 - 40}] [expr {$x + 30}] [expr {$y1 + 40}]]
        erase $layer"
    dict create cell vga_half gates lvs
}
