# signoff.tcl of bias: the sign-off declarations its views cannot give (flow/cells.tcl reads them; the commands are
# described there). The planted faults of bias are deliberate test bugs under tests/faults/bias/.

# The VR string's strips (res_high_po_0p69, the cell the generator makes for XRV0..21) set the spacing by their
# ratio: they stand in one closed P+ substrate ring, which flow/guard.py checks around every one of them. The name
# is the kit generator's cell for that strip's parameters: a new strip length renames it (and fails here until
# this line follows).
guard bias_r0p69_bb398b
