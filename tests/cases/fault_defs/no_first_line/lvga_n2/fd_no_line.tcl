# A definition whose first line does not say it is a deliberate test bug (a case of tests/test_fault_defs.tcl).
fault fd_no_line {dir} { dict create cell lvga_n2 gates lvs }
