# test_gates_netlist.tcl: the stale-view gate (flow/netlist.tcl check) fails one character past a fresh netlist and
# passes on an equal one. The committed view of seg_pair is the case; its stale twin (XMD W=4 -> W=5) is made here.
#   tclsh tests/test_gates_netlist.tcl      (after make netlist)
# The gate's own expected FAIL line is kept out of the output: the harness would read it as a design failure.
set top [file normalize [file join [file dirname [info script]] ..]]
set test_name gates_netlist
source [file join $top tests lib.tcl]

set fresh [file join $top build netlist seg_pair.spice]
set view [file join $top cells seg_pair seg_pair.spice]
set work [file join $top build test gates_netlist]
file mkdir $work

proc gate {view} {
    global top fresh
    set rc [catch {exec tclsh [file join $top flow netlist.tcl] check seg_pair $fresh $view} out]
    return [list $rc [lindex [regexp -inline -line {^VERDICT netlist seg_pair (PASS|FAIL)} $out] 1]]
}

set fh [open $view r]; set text [read $fh]; close $fh
set stale_text [regsub {(XMD bn bn vss vss \S+ L=1) W=4 } $text {\1 W=5 }]
set stale [file join $work seg_pair.spice]
set fh [open $stale w]; puts -nonewline $fh $stale_text; close $fh

lassign [gate $view] rc state
group equal_view_passes [expr {$rc == 0 && $state eq "PASS" ? {} : [list "exit $rc, state '$state'"]}]
lassign [gate $stale] rc state
group stale_view_fails [expr {$stale_text ne $text && $rc != 0 && $state eq "FAIL" ? {} : [list "exit $rc, state '$state'"]}]
exit [expr {$misses > 0}]
