# Deliberate test bug: nothing (a case of tests/test_fault_defs.tcl: its folder names no block of cells/).
fault fd_orphan {dir} { dict create cell lvga_n2 gates lvs }
