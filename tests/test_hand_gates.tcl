# test_hand_gates.tcl: the two gates of the design note bite. (1) A hand figure just past its spec limit FAILs its
# VERDICT hand line and just inside PASSes (hand::limits_check on the real spec rows); (2) the stale-note check
# (hand::compare) fails on one changed digit and ignores a changed run time. (A note missing, empty, cut short or
# with a garbled line: tests/test_garbled.tcl.)
#   tclsh tests/test_hand_gates.tcl        (a step of make test; no simulation)
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top hand hand.tcl]
set test_name hand_gates
source [file join $top tests lib.tcl]

# Every limit of a row mapped to one hand figure: the figure at the limit passes, one part in 1e4 past fails.
proc check_row {id name value want} {
    set hand::limits_map [list $id $name]
    set hand::fig [dict create]
    hand::put $name $value %.6g
    lassign [hand::limits_check] fails lines
    set got [expr {$fails ? "FAIL" : "PASS"}]
    if {[string match "STRETCH*" [lindex $lines 0]]} { set got [expr {[string match "* met *" [lindex $lines 0]] ? "PASS" : "FAIL"}] }
    if {$got ne $want} { return [list "$id = $value: $got, want $want ([lindex $lines 0])"] }
    return {}
}
set errs {}
set n 0
foreach r [spec::rows] {
    if {[dict get $r kind] eq "stretch"} continue
    set id [dict get $r id]
    foreach side {lo hi} sign {-1 1} {
        set lim [dict get $r $side]
        if {$lim eq ""} continue
        set eps [expr {$lim == 0 ? 1e-4 : abs($lim) * 1e-4}]
        lappend errs {*}[check_row $id f_$id $lim PASS]
        lappend errs {*}[check_row $id f_$id [expr {$lim + $sign * $eps}] FAIL]
        incr n 2
        # just inside exists only when the two limits differ
        if {[dict get $r lo] ne [dict get $r hi]} {
            lappend errs {*}[check_row $id f_$id [expr {$lim - $sign * $eps}] PASS]
            incr n
        }
    }
}
group "limits ($n cases)" $errs

set note [read [set fh [open [file join $top docs hand-analysis.md]]]][close $fh]
set errs {}
if {[hand::compare $note $note] ne ""} { lappend errs "the note differs from itself" }
# one figure's digit changed: the first number of section 0's table
if {![regexp -indices {\| (\d+) \(\d+\), } $note -> idx]} {
    lappend errs "no N in the decisions table"
} else {
    set changed [string replace $note [lindex $idx 0] [lindex $idx 1] 9]
    if {[hand::compare $note $changed] eq ""} { lappend errs "a changed figure passes the stale-note check" }
}
# a run time changed inside its marks: still the same note (the first marked span that is a number: inside a span
# only the numbers are left out, hand::compare)
if {![regexp -indices {<!--v-->([0-9.]+)<!--/v-->} $note -> idx]} {
    lappend errs "no marked run time in the note"
} else {
    set timed [string replace $note [lindex $idx 0] [lindex $idx 1] 12345]
    if {[hand::compare $note $timed] ne ""} { lappend errs "a changed run time fails the stale-note check" }
}
group stale_note $errs
exit [expr {$misses > 0}]
