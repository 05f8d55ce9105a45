# signoff.tcl of vga: the sign-off declarations its views cannot give (flow/cells.tcl reads them).

# Each of the four ladders stands in its own closed P+ substrate ring (drawn in vga_half): flow/guard.py checks a
# ring around each group of ladder_unit instances of the whole VGA, so all four ladders are checked where they sit.
guard ladder_unit
