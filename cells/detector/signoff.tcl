# signoff.tcl of detector: its guard units and the reduced extraction of its pex view (flow/cells.tcl reads them;
# the commands are described there). The planted faults of the detector are deliberate test bugs under
# tests/faults/detector/.

# In the flattened detector: the squarer's six Gilbert leaves in their closed P+ ring, each of the four ladders of
# the VGA in its own, and the bias's VR string in its own.
guard {sq_cell ladder_unit bias_r0p69_bb398b}

# The pex view of the detector leaves out the resistor networks of its supply nets (their capacitance kept): with
# them (13725 resistors on vss, most of them Magic's mesh of the p-substrate and the wells between the taps, 1877 on
# vdd, of 21666) a transient of the extracted detector took about five times as long as without. The full extraction
# stays beside it (build/pex/detector.full.spice), and tb_detector_reduce holds the one against the other
# (det_reduce_*_xcheck, docs/detector.md).
pex_lumped {vdd vss}
