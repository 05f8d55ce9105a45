# Deliberate test bug: nothing (a case of tests/test_fault_defs.tcl: a file that does not load, a brace left open).
fault fd_broken {dir} { dict create cell lvga_n2 gates lvs
