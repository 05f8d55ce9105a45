# lib.tcl: what the test scripts share. Each script sets test_name, then reports every group of checks with
# `group NAME ERRORS`: one VERDICT line per group (PASS when ERRORS is empty), the errors indented below it.
# misses counts the errors over all groups; a script ends with `exit [expr {$misses > 0}]`.
# committed_versions TOP FILE WORK: every committed version of the repository file FILE, oldest first, as a list of
# {short-hash path} with each version written under WORK (empty outside a git checkout).
# descends TOP A B: 1 when commit B is A or descends from it (git merge-base --is-ancestor), else 0.
# For the tests that write a results tree and run the flow's scripts on it (they source flow/verdict.tcl first):
# inside LO HI: a figure inside a limit; write_result DIR VIEW BENCH CORNER FIGURES ?EXTRA?: a result file with the
# header the verdicts ask for (verdict::want_header) and the EXTRA header keys, ending with sim_s as every result does; write PATH LINES: a text file;
# inside_tree DIR ?EXTRA?: every (view, bench, corner) of the spec rows with a bench written under DIR with every
# figure inside its row's limits -> the dict {view bench corner} -> figures; run ARGS: a Tcl script of the flow run in a child tclsh -> {exit-status output}; count PATTERN TEXT: its lines
# matching PATTERN.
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

proc inside {lo hi} {
    if {$lo ne "" && $hi ne ""} { return [expr {($lo + $hi) / 2.0}] }
    if {$lo ne ""} { return [expr {$lo > 0 ? 2.0 * $lo : ($lo == 0 ? 1.0 : $lo / 2.0)}] }
    return [expr {$hi > 0 ? $hi / 2.0 : ($hi == 0 ? 0 : 2.0 * $hi)}]
}

proc write_result {dir view bench corner figures {extra {}}} {
    set path [verdict::result_path $view $bench $corner $dir]
    file mkdir [file dirname $path]
    set fh [open $path w]
    dict for {k v} [dict merge [verdict::want_header $view $bench $corner] $extra] { puts $fh "$k $v" }
    dict for {k v} $figures { puts $fh "$k $v" }
    # every result ends with its run time (flow/bench.tcl): a file without it reads as cut short
    puts $fh "sim_s 0.0"
    close $fh
}

proc write {path lines} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
}

proc run {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] {*}$args 2>@1} out opts]} {
        set status 1
        if {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} { set status [lindex [dict get $opts -errorcode] 2] }
    }
    return [list $status $out]
}

proc count {pattern text} { return [llength [regexp -all -inline -line $pattern $text]] }

proc inside_tree {dir {extra {}}} {
    set files [dict create]
    foreach row [spec::rows] {
        if {![verdict::has_bench $row]} continue
        foreach view [spec::row_views $row] {
            foreach corner [spec::row_corners $row] {
                dict set files [list $view [dict get $row bench] $corner] [dict get $row measure] \
                    [inside [dict get $row lo] [dict get $row hi]]
            }
        }
    }
    dict for {key figures} $files { write_result $dir {*}$key $figures $extra }
    return $files
}
