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

# The generated-schematic gate (flow/schgen.tcl check): a copy of vga_seg's committed schematic passes, the same
# with one character changed (MD's W 4 -> 5) fails.
proc schgen_gate {dir} {
    global top
    set rc [catch {exec tclsh [file join $top flow schgen.tcl] check [file join $top cells vga_seg vga_seg_sch.tcl] $dir} out]
    return [list $rc [lindex [regexp -inline -line {^VERDICT schgen vga_seg (PASS|FAIL)} $out] 1]]
}
foreach kind {same stale} {
    set d [file join $work schgen_$kind]
    file mkdir $d
    foreach ext {sch sym} { file copy -force [file join $top cells vga_seg vga_seg.$ext] $d }
}
set sch [file join $work schgen_stale vga_seg.sch]
set fh [open $sch r]; set text [read $fh]; close $fh
set stale_sch [regsub {(name=MD\nL=1\nW=)4\n} $text "\\15\n"]
set fh [open $sch w]; puts -nonewline $fh $stale_sch; close $fh
lassign [schgen_gate [file join $work schgen_same]] rc state
group schgen_equal_passes [expr {$rc == 0 && $state eq "PASS" ? {} : [list "exit $rc, state '$state'"]}]
lassign [schgen_gate [file join $work schgen_stale]] rc state
group schgen_stale_fails [expr {$stale_sch ne $text && $rc != 0 && $state eq "FAIL" ? {} : [list "exit $rc, state '$state'"]}]
exit [expr {$misses > 0}]
