# signoff.tcl of vga_half: the sign-off declarations its views cannot give (flow/cells.tcl reads them; the commands
# are described there).

# The R-2R ratio rests on matching identical strips: the ladder units and the two dummy strips stand in one closed
# P+ substrate ring, which flow/guard.py checks around every ladder_unit of the layout. vga places vga_half four
# times, so the one ring drawn here is the ring of every ladder of the VGA.
guard ladder_unit

# The pins vin and vcm of vga_half (neighbouring tracks at the west edge) joined on their layer: the input tied to
# the ladder's return. LVS must see the short.
fault vga_half_short {dir} { faults::pin_short $dir vga_half vin vcm }

# The out track of vga_half cut 0.5 um east of its pin at the west edge: the second stage's output no longer
# reaches the pin. LVS must see the open.
fault vga_half_open {dir} { faults::pin_open $dir vga_half out }
