# test_harness.tcl: the harness (tests/run.tcl) fails a step on any VERDICT line whose state is not PASS: ERROR, a
# word of its own such as CAUGHT, or no state word at all; STRETCH lines stay informational. It runs the harness on
# the case steps of tests/cases/harness_steps.tcl and compares its PASS/FAIL line per step with the case's want.
#   tclsh tests/test_harness.tcl
# One VERDICT line per case (tests/lib.tcl); the cases' own VERDICT lines stay in the nested run's output only.
set top [file normalize [file join [file dirname [info script]] ..]]
set test_name harness
source [file join $top tests lib.tcl]

set cases [file join $top tests cases harness_steps.tcl]
source $cases
catch {exec [info nameofexecutable] [file join $top tests run.tcl] -steps $cases 2>@1} out
foreach {name state} $want {
    set got [expr {[regexp -line "^(PASS|FAIL) $name\\M" $out -> s] ? $s : "no line"}]
    group $name [expr {$got eq $state ? {} : [list "harness said $got, want $state"]}]
}
set n [expr {[llength $want] / 2}]
set passes [llength [lsearch -all [dict values $want] PASS]]
if {![regexp -line {^(\d+) passed, (\d+) failed$} $out -> p f] || $p + $f != $n + 1} {
    group count [list "closing count: [expr {[info exists p] ? "$p passed, $f failed" : "missing"}], want $n steps and the kit"]
} else {
    group count {}
}
exit [expr {$misses > 0}]
