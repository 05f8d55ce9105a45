# Deliberate test bug: nothing (a case of tests/test_fault_defs.tcl: it declares a fault named other than its file).
fault fd_other {dir} { dict create cell lvga_n2 gates lvs }
