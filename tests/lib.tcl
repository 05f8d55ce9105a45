# lib.tcl: what the test scripts share. Each script sets test_name, then reports every group of checks with
# `group NAME ERRORS`: one VERDICT line per group (PASS when ERRORS is empty), the errors indented below it.
# misses counts the errors over all groups; a script ends with `exit [expr {$misses > 0}]`.
# committed_versions TOP FILE WORK: every committed version of the repository file FILE, oldest first, as a list of
# {short-hash path} with each version written under WORK (empty outside a git checkout).
# descends TOP A B: 1 when commit B is A or descends from it (git merge-base --is-ancestor), else 0.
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

proc committed_versions {top file work} {
    set out {}
    if {[catch {exec git -C $top log --format=%H -- $file 2>/dev/null} hashes]} { return $out }
    file mkdir $work
    foreach h [lreverse $hashes] {
        set f [file join $work [file tail $file].$h]
        if {[catch {exec git -C $top show $h:$file > $f 2>/dev/null}]} continue
        lappend out [list [string range $h 0 9] $f]
    }
    return $out
}

proc descends {top a b} {
    return [expr {![catch {exec git -C $top merge-base --is-ancestor $a $b 2>/dev/null}]}]
}
