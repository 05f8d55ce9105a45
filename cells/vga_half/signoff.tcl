# signoff.tcl of vga_half: the sign-off declarations its views cannot give (flow/cells.tcl reads them; the commands
# are described there). The planted faults of vga_half are deliberate test bugs under tests/faults/vga_half/.

# The R-2R ratio rests on matching identical strips: the ladder units and the two dummy strips stand in one closed
# P+ substrate ring, which flow/guard.py checks around every ladder_unit of the layout. vga places vga_half four
# times, so the one ring drawn here is the ring of every ladder of the VGA.
guard ladder_unit
