# signoff.tcl of squarer_quad: the sign-off declarations its views cannot give (flow/cells.tcl reads them; the
# commands are described there). The planted faults of squarer_quad are deliberate test bugs under
# tests/faults/squarer_quad/.

# The six Gilbert leaves are matched by placement (common centroid, I and Q in the middle column): they stand in one
# closed P+ substrate ring, which flow/guard.py checks around every sq_cell of the layout.
guard sq_cell
