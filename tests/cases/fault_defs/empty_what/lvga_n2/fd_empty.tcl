# Deliberate test bug:
# The first line names nothing it damages (a case of tests/test_fault_defs.tcl).
fault fd_empty {dir} { dict create cell lvga_n2 gates lvs }
