
# Deliberate test bug: nothing (a case of tests/test_fault_defs.tcl: the line stands second, after a blank line).
fault fd_second {dir} { dict create cell lvga_n2 gates lvs }
