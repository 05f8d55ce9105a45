# test_spec_gates.tcl: the spec judge fails just past every limit and passes just inside, fails nan, text and a
# missing file, and the verdict, unmet, release and datasheet scripts behave on a results tree made here.
# Run:  tclsh tests/test_spec_gates.tcl        (a step of make test; writes build/test/spec_gates/)
# Calls the real verdict::judge and the real scripts, never a copy. One VERDICT line per group; exit 1 on a miss.
set top [file normalize [file join [file dirname [info script]] ..]]
# The judge is tested in its full form (every corner of both views): CI, which runs this test with CI set, would
# otherwise judge the extracted view at ci_pex_corners only (spec::view_corners), here and in the scripts it calls.
unset -nocomplain env(CI)
source [file join $top flow verdict.tcl]
set work [file join $top build test spec_gates]
file delete -force $work
file mkdir $work

set test_name spec_gates
source [file join $top tests lib.tcl]

# One unit of the last printed digit of a limit as written in spec.tsv: 5.72 -> 0.01, 30 -> 1, 1.5e-3 -> 1e-4.
proc last_digit {text} {
    set exp 0
    regexp -nocase {^[^e]*e([-+]?\d+)$} $text -> exp
    set mant [regsub -nocase {e.*$} $text ""]
    set decimals [expr {[regexp {\.(\d+)$} $mant -> frac] ? [string length $frac] : 0}]
    return [expr {10.0 ** ($exp - $decimals)}]
}

# eps: a thousandth of the limit, and one unit of its last printed digit (a limit of 0 has only the digit).
proc eps_list {limit} {
    set out [list [last_digit $limit]]
    if {$limit != 0} { lappend out [expr {abs($limit) * 1e-3}] }
    return $out
}

proc expect {row value want} {
    set got [verdict::judge $value $row]
    if {$got ne $want} { return [list "[dict get $row id]: value '$value' lo=[dict get $row lo] hi=[dict get $row hi]: $got, want $want"] }
    return {}
}

set rows [spec::rows]

set errs {}
set cases 0
foreach row $rows {
    set lo [dict get $row lo]
    set hi [dict get $row hi]
    if {$lo ne ""} {
        lappend errs {*}[expect $row $lo PASS]
        incr cases
        foreach eps [eps_list $lo] {
            lappend errs {*}[expect $row [expr {$lo - $eps}] FAIL]
            incr cases
            if {$hi eq "" || $lo + $eps <= $hi} { lappend errs {*}[expect $row [expr {$lo + $eps}] PASS]; incr cases }
        }
    }
    if {$hi ne ""} {
        lappend errs {*}[expect $row $hi PASS]
        incr cases
        foreach eps [eps_list $hi] {
            lappend errs {*}[expect $row [expr {$hi + $eps}] FAIL]
            incr cases
            if {$lo eq "" || $hi - $eps >= $lo} { lappend errs {*}[expect $row [expr {$hi - $eps}] PASS]; incr cases }
        }
    }
    foreach bad {nan NaN -nan inf -Inf "" missing 6.0x} {
        lappend errs {*}[expect $row $bad FAIL]
        incr cases
    }
}
if {$cases == 0} { lappend errs "no row with a limit: nothing judged" }
group "limits ($cases cases)" $errs

# Result files: a right one passes, nan fails, a missing file fails; a file whose header differs from what was asked
# fails its row: made at another temp than its corner, on another view's netlist, with a status other than ok, or
# (Monte Carlo) with another seed than mc_seed.
proc expect_header_fail {row view corner case what} {
    global cases
    set c [verdict::judge_file $row $view $corner [file join $cases $case]]
    if {[dict get $c status] ne "FAIL" || ![string match "*header:*$what=*" [dict get $c why]]} {
        return [list "[dict get $row id]: $case $view/$corner: [dict get $c status] ([dict get $c why]), want FAIL on $what"]
    }
    return {}
}
set errs {}
set cases [file join $top tests cases]
set judged 0
foreach row $rows {
    if {[dict get $row bench] ne "tb_lvga_n2_mc" || "sch" ni [spec::row_views $row]} continue
    incr judged
    lappend errs {*}[expect_header_fail $row sch tt spec_wrong_seed seed]
}
if {$judged == 0} { lappend errs "no sch row of tb_lvga_n2_mc: the seed case judges nothing" }
set judged 0
foreach row $rows {
    if {[dict get $row bench] ne "tb_lvga_n2_ac" || "sch" ni [spec::row_views $row]} continue
    incr judged
    set id [dict get $row id]
    set c [verdict::judge_file $row sch tt [file join $cases spec_good]]
    if {[dict get $c status] ne "PASS"} { lappend errs "$id: spec_good sch/tt: [dict get $c status] ([dict get $c why])" }
    lappend errs {*}[expect_header_fail $row sch ss_hot spec_wrong_temp temp]
    lappend errs {*}[expect_header_fail $row sch tt spec_wrong_netlist netlist]
    lappend errs {*}[expect_header_fail $row sch tt spec_wrong_status status]
    set c [verdict::judge_file $row sch ff_cold [file join $cases spec_good]]
    if {[dict get $c status] ne "FAIL" || [dict get $c value] ne "missing"} { lappend errs "$id: missing file: [dict get $c status]" }
    if {$id eq "lvga_step"} {
        set c [verdict::judge_file $row sch tt [file join $cases spec_nan]]
        if {[dict get $c status] ne "FAIL"} { lappend errs "$id: spec_nan sch/tt (step_db nan): [dict get $c status]" }
    }
}
if {$judged == 0} { lappend errs "no sch row of tb_lvga_n2_ac: the case files judge nothing" }
group result_cases $errs

# A full results tree at every (row, view, corner) with a bench, every figure inside its limits, right headers.
set tree [file join $work results]
set files [inside_tree $tree {commit 0123456789}]
set expected 0
set gated {}
foreach row $rows {
    if {![verdict::has_bench $row] || [dict get $row kind] eq "stretch"} continue
    # a pending view (cells::view_state: the extracted view of a block without a layout) is not judged
    foreach view [cells::live_views $row] {
        foreach corner [spec::row_corners $row] { incr expected; lappend gated $row }
    }
}


set errs {}
set verdict [file join $top flow verdict.tcl]
if {$expected == 0} { lappend errs "no binding or derived row with a bench: verdict.tcl judges nothing" }
lassign [run $verdict -results $tree] status out
if {$status != 0 || [count {^VERDICT spec \S+ \S+ \S+ PASS value=} $out] != $expected || [count {^VERDICT.* FAIL} $out]} {
    lappend errs "all inside: exit $status, [count {^VERDICT.* PASS} $out] PASS of $expected, [count {^VERDICT.* FAIL} $out] FAIL"
}
lassign [run $verdict -views sch -results $tree] status out
if {$status != 0 || [count {^VERDICT spec \S+ pex } $out] || ![count {^VERDICT spec \S+ sch } $out]} {
    lappend errs "-views sch: exit $status, judged pex or no sch"
}
# One figure pushed past its limit: exactly that (row, view, corner) fails, and the script exits non-zero.
# (the first gated row whose last live view and corner the record of known misses does not list: a listed one is a
# known miss, which tests/test_records.tcl tries)
set record [record::misses]
set gated [lmap r $gated {
    if {[llength [record::lookup $record [dict get $r id] [lindex [cells::live_views $r] end] [lindex [spec::row_corners $r] end]]]} continue
    set r
}]
if {[llength $gated]} {
    set row [lindex $gated 0]
    set corner [lindex [spec::row_corners $row] end]
    set view [lindex [cells::live_views $row] end]
    set lo [dict get $row lo]
    set hi [dict get $row hi]
    set past [expr {$hi ne "" ? $hi + [lindex [eps_list $hi] 0] : $lo - [lindex [eps_list $lo] 0]}]
    set key [list $view [dict get $row bench] $corner]
    write_result $tree {*}$key [dict replace [dict get $files $key] [dict get $row measure] $past] {commit 0123456789}
    lassign [run $verdict -results $tree] status out
    set want "^VERDICT spec [dict get $row id] $view $corner FAIL value=$past "
    if {$status == 0 || [count {^VERDICT.* FAIL} $out] != 1 || ![count $want $out]} {
        lappend errs "[dict get $row id] $view/$corner at $past: exit $status, FAIL lines:\
            [regexp -all -inline -line {^VERDICT.* FAIL.*$} $out]"
    }
    # The unmet list names that row, every non-stretch row without a bench, every one with a pending view and every
    # one the record of known misses holds at another Monte Carlo seed, then every entry of spec/unbuilt.tsv not
    # built; release refuses; exit 0 and a count.
    set want_unmet [list [dict get $row id]]
    foreach r $rows {
        if {[dict get $r kind] eq "stretch"} continue
        if {![verdict::has_bench $r] || [llength [spec::row_views $r]] != [llength [cells::live_views $r]]} {
            lappend want_unmet [dict get $r id]
        }
    }
    foreach e $record { if {[dict get $e seed] ne "-"} { lappend want_unmet [dict get $e id] } }
    set want_items [lmap e [record::open_items [record::unbuilt]] {dict get $e item}]
    lassign [run [file join $top flow unmet.tcl] -results $tree] status out
    set listed [lmap {- id} [regexp -all -inline -line {^UNMET (\S+) } $out] {set id}]
    set items [lmap {- id} [regexp -all -inline -line {^UNBUILT (\S+) } $out] {set id}]
    set n [expr {[llength $listed] + [llength $items]}]
    if {$status != 0 || [lsort $listed] ne [lsort -unique $want_unmet] || [lsort $items] ne [lsort $want_items] ||
        ![count "^unmet: $n \\([llength $listed] rows, [llength $items] not built\\)\$" $out]} {
        lappend errs "unmet: exit $status, listed [lsort $listed] + [lsort $items], want [lsort -unique $want_unmet] + [lsort $want_items]"
    }
    foreach r $rows {
        if {[dict get $r kind] eq "stretch" && ![verdict::has_bench $r] && ![count "^stretch [dict get $r id]: .*not measured\$" $out]} {
            lappend errs "unmet: stretch row [dict get $r id] not printed as not measured"
        }
    }
    lassign [run [file join $top flow release.tcl] v0-test -results $tree] status out
    if {$status == 0 || ![string match "*refused*" $out]} { lappend errs "release with unmet rows: exit $status" }
}
group scripts $errs

# The datasheet and the cross-check report: the same file from the same results, no host path, no date; the
# datasheet holds every row of the circuit's figures and no cross-check, the report every cross-check.
set errs {}
foreach {script name kinds} {datasheet.tcl datasheet {binding stretch derived} xcheck_report.tcl xcheck xcheck} {
    set script [file join $top flow $script]
    foreach n {1 2} { lassign [run $script -o [file join $work $name$n.md] -results $tree] dstat($n) out }
    if {$dstat(1) || $dstat(2)} {
        lappend errs "[file tail $script] exit $dstat(1) / $dstat(2): $out"
        continue
    }
    set a [read [set fh [open [file join $work ${name}1.md]]]][close $fh]
    set b [read [set fh [open [file join $work ${name}2.md]]]][close $fh]
    if {$a ne $b} { lappend errs "$name: two runs differ" }
    if {[string first $top $a] >= 0 || [string first $work $a] >= 0} { lappend errs "host path in the $name" }
    if {[regexp {\d{4}-\d\d-\d\d|\d\d:\d\d:\d\d} $a]} { lappend errs "a date or time in the $name" }
    # the run line: the command and form, the commit the results name, the corners, the Monte Carlo seed
    set want "^Run: `make` \\(full form: every spec corner of both views\\), sources at commit 0123456789, corners sch tt\
        ss_hot ff_cold sf_hl fs_lh; pex tt ss_hot ff_cold sf_hl fs_lh, Monte Carlo seed [spec::cond mc_seed]( \\(\[0-9\]+ runs\\))?\\.\$"
    if {$name eq "xcheck"} { set want "^Run: `make` \\(full form: every spec corner of both views\\), sources at commit 0123456789, " }
    if {![regexp -line $want $a]} { lappend errs "$name: no run line matching {$want}: [regexp -inline -line {^Run: .*$} $a]" }
    foreach row $rows {
        set listed [expr {[string first "| [dict get $row id] |" $a] >= 0}]
        if {$listed != ([dict get $row kind] in $kinds)} {
            lappend errs "$name: row [dict get $row id] ([dict get $row kind]) [expr {$listed ? "listed" : "not listed"}]"
        }
    }
}
group datasheet $errs

puts "test_spec_gates: [expr {$misses ? "$misses miss(es)" : "all checks pass"}]"
exit [expr {$misses > 0}]
