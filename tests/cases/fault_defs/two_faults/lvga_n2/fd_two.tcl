# Deliberate test bug: nothing (a case of tests/test_fault_defs.tcl: a file that declares two faults).
fault fd_two {dir} { dict create cell lvga_n2 gates lvs }
fault fd_two_more {dir} { dict create cell lvga_n2 gates lvs }
