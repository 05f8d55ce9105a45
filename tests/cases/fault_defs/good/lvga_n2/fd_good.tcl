# Deliberate test bug: nothing (a case of tests/test_fault_defs.tcl: a well-formed definition, never planted).
# Its plant returns what a plant returns and writes nothing; the discovery must find it.
fault fd_good {dir} { dict create cell lvga_n2 gates lvs }
