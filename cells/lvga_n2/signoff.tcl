# signoff.tcl of lvga_n2: the sign-off declarations its views cannot give (flow/cells.tcl reads them; the commands
# are described there). The planted faults of lvga_n2 are deliberate test bugs under tests/faults/lvga_n2/.

# The R-2R ratio rests on matching identical strips: the ladder units stand in one closed P+ substrate ring
# (docs/architecture.md), which flow/guard.py checks around every ladder_unit of the layout.
guard ladder_unit
