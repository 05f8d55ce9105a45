# Deliberate test bug: nothing (a case of tests/test_fault_defs.tcl: a file that declares no fault).
proc plant {dir} { dict create cell lvga_n2 gates lvs }
