# lib.tcl: what the test scripts share. Each script sets test_name, then reports every group of checks with
# `group NAME ERRORS`: one VERDICT line per group (PASS when ERRORS is empty), the errors indented below it.
# misses counts the errors over all groups; a script ends with `exit [expr {$misses > 0}]`.
set misses 0
proc group {name errs} {
    global misses test_name
    if {[llength $errs]} {
        puts "VERDICT $test_name $name FAIL misses=[llength $errs]"
        foreach e $errs { puts "  $e" }
        incr misses [llength $errs]
    } else {
        puts "VERDICT $test_name $name PASS"
    }
}
