# test_spec_gates.tcl: the spec judge fails just past every limit and passes just inside, fails nan, text and a
# missing file, and the verdict, unmet, release and datasheet scripts behave on a results tree made here.
# One item failing alone (groups one_item_value, one_item_header; about 12 s of the step's 20 s): a tree where every
# (row, view, corner) passes but one: a figure just past a lower limit (one corner of one view) and just past an upper
# limit (another row, view and corner), each with its twin just inside; each header field the verdict asks of any
# bench wrong, and absent, in one result file (temp and vdd also just past and just inside their tolerance on both
# sides). flow/verdict.tcl must fail exactly that item (every row of that file for a header field) and no other.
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

# --- One item failing alone ------------------------------------------------------------------------------------
# A tree where every (row, view, corner) passes but one item: the verdict must fail exactly that item, and its twin
# just inside must pass the whole tree. The items: a figure one unit of its limit's last printed digit below a
# lower limit (a row with a min, on the last live view at the row's first corner) and above an upper limit (another
# row with a max, on the first live view at its last corner); then, for each header field verdict::want_header asks
# of any bench (bench, view, corner, the corner's conditions, seed, seeds, models, beside, the Liberty, the RC
# corner, the SPEF, netlist, status), one result file with that field wrong: every row of that file fails there and
# no other; temp and vdd, compared as numbers within 1e-9, also fail 2e-9 off on either side and pass 5e-10 off.
# Each case is one run of flow/verdict.tcl on the tree (its exit status and VERDICT lines); the tree is restored
# after each.
set one [file join $work one_item]
set ofiles [inside_tree $one {commit 0123456789}]

# The items (row view corner) flow/verdict.tcl fails on DIR, with its exit status: {status {item ...} passes}.
proc verdict_fails {dir} {
    lassign [run [file join $::top flow verdict.tcl] -results $dir] status out
    set fails [lmap {- id v c} [regexp -all -inline -line {^VERDICT spec (\S+) (\S+) (\S+) FAIL } $out] {list $id $v $c}]
    return [list $status [lsort $fails] [count {^VERDICT spec \S+ \S+ \S+ PASS } $out] $out]
}
# The file of KEY (view bench corner) rewritten with FIGURES merged into the inside ones and HEADER merged into the
# header it must carry (a value "-absent-" drops the key).
proc rewrite {key {figures {}} {header {}}} {
    global one ofiles
    lassign $key view bench corner
    set path [verdict::result_path $view $bench $corner $one]
    set h [dict merge [verdict::want_header $view $bench $corner] {commit 0123456789} $header]
    set lines [lmap {k v} $h {if {$v eq "-absent-"} continue; string cat $k " " $v}]
    set figs [dict merge [dict get $ofiles $key] $figures]
    # a result ends with its sim_s line (the verdict reads a file without it as cut short)
    set sim [expr {[dict exists $figs sim_s] ? [dict get $figs sim_s] : 1}]
    dict for {k v} [dict remove $figs sim_s] { lappend lines "$k $v" }
    lappend lines "sim_s $sim"
    write $path $lines
}
# The checks of the tree as judged (non-stretch rows of the key's bench at its view and corner): {row view corner}.
proc items_of {key} {
    lassign $key view bench corner
    set out {}
    foreach r [spec::rows] {
        if {[dict get $r bench] ne $bench || [dict get $r kind] eq "stretch" || $view ni [cells::live_views $r]} continue
        if {$corner in [spec::view_corners $r $view]} { lappend out [list [dict get $r id] $view $corner] }
    }
    return [lsort $out]
}
# The same judged in this process by the procs verdict.tcl's main calls (verdict::row_checks, verdict::state) for the
# cases of many runs: {status {item ...} {why ...}}, status 1 on any FAIL of a non-stretch row.
proc judge_tree {dir} {
    set fails {}
    set whys {}
    set record [record::misses]
    foreach row [spec::rows] {
        if {![verdict::has_bench $row] || [dict get $row kind] eq "stretch"} continue
        foreach c [verdict::row_checks $row {} $dir $record] {
            if {[verdict::state $c] ne "FAIL"} continue
            lappend fails [list [dict get $row id] [dict get $c view] [dict get $c corner]]
            lappend whys [dict get $c why]
        }
    }
    return [list [expr {[llength $fails] > 0}] [lsort $fails] $whys]
}
# One case: the tree with KEY rewritten; WANT the items that must fail (none: the whole tree passes), each with a
# why matching WHY. HOW: script (flow/verdict.tcl run on the tree) or judge (judge_tree).
proc one_case {how name key figures header want {why *}} {
    rewrite $key $figures $header
    if {$how eq "script"} {
        lassign [verdict_fails $::one] status fails passes out
        set whys [lmap l [regexp -all -inline -line {^VERDICT spec \S+ \S+ \S+ FAIL .*$} $out] {set l}]
    } else {
        lassign [judge_tree $::one] status fails whys
    }
    rewrite $key
    if {![llength $want]} {
        if {$status != 0 || [llength $fails]} { return [list "$name: exit $status, FAIL on $fails (want none)"] }
        return {}
    }
    if {$status == 0 || $fails ne [lsort $want]} {
        return [list "$name: exit $status, FAIL on {$fails}, want {[lsort $want]}"]
    }
    foreach w $whys { if {![string match $why $w]} { return [list "$name: failed for another reason: $w"] } }
    return {}
}

set record [record::misses]
# the gated (row, view, corner) not in the record of known misses, for a row of the given side
proc pick {side views_at corner_at exclude} {
    global rows record
    set best {}
    foreach r $rows {
        if {![verdict::has_bench $r] || [dict get $r kind] eq "stretch" || [dict get $r id] in $exclude} continue
        if {[dict get $r $side] eq "" || ![llength [cells::live_views $r]]} continue
        set view [lindex [cells::live_views $r] $views_at]
        set corner [lindex [spec::view_corners $r $view] $corner_at]
        if {[llength [record::lookup $record [dict get $r id] $view $corner]]} continue
        # a row with this limit alone first, then a row with both (its twin must stay inside the other one)
        set other [expr {$side eq "lo" ? "hi" : "lo"}]
        set item [list $r $view $corner]
        if {[dict get $r $other] eq ""} { return $item }
        if {$best eq "" && [dict get $r lo] < [dict get $r hi]} { set best $item }
    }
    return $best
}
set errs {}
set ncases 0
lassign [verdict_fails $one] status fails passes
if {$status != 0 || [llength $fails]} { lappend errs "the untouched tree: exit $status, FAIL on $fails" }
set picked {}
foreach {side at_view at_corner sign} {lo end 0 -1 hi 0 end 1} {
    set item [pick $side $at_view $at_corner $picked]
    if {$item eq ""} { lappend errs "no row with a $side limit to plant a case on"; continue }
    lassign $item r view corner
    lappend picked [dict get $r id]
    set limit [dict get $r $side]
    set eps [tcl::mathfunc::min {*}[eps_list $limit]]
    set key [list $view [dict get $r bench] $corner]
    set past [expr {$limit + $sign * $eps}]
    set in [expr {$limit - $sign * $eps}]
    # every row of the file that reads this figure and misses with it (the row picked among them)
    set want {}
    foreach r2 $rows {
        if {[dict get $r2 bench] ne [dict get $r bench] || [dict get $r2 measure] ne [dict get $r measure]} continue
        if {[dict get $r2 kind] eq "stretch" || $view ni [cells::live_views $r2] || $corner ni [spec::view_corners $r2 $view]} continue
        if {[verdict::judge $past $r2] eq "FAIL"} { lappend want [list [dict get $r2 id] $view $corner] }
    }
    if {[list [dict get $r id] $view $corner] ni $want} { lappend errs "[dict get $r id]: $past is not past its limit"; continue }
    lappend errs {*}[one_case script "[dict get $r id] $view/$corner $side past ($past)" $key [list [dict get $r measure] $past] {} $want]
    lappend errs {*}[one_case script "[dict get $r id] $view/$corner $side inside ($in)" $key [list [dict get $r measure] $in] {} {}]
    puts "  one item: [dict get $r id] $view/$corner [dict get $r measure] $past fails alone, $in passes (limit $side $limit)"
    incr ncases 2
}
group "one_item_value ($ncases cases)" $errs

# Every header field of any bench: the first file that carries it (by view, bench, corner), made wrong with the value
# another file carries for it (or a value no file carries), fails every row of that file and no other.
set errs {}
set ncases 0
set keys [lsort [dict keys $ofiles]]
set field_at [dict create]
set values [dict create]
foreach key $keys {
    dict for {k v} [verdict::want_header {*}$key] {
        if {![dict exists $field_at $k]} { dict set field_at $k $key }
        dict lappend values $k $v
    }
}
dict for {k key} $field_at {
    set w [dict get [verdict::want_header {*}$key] $k]
    set wrong [lindex [lsearch -all -inline -not -exact [lsort -unique [dict get $values $k]] $w] 0]
    if {$wrong eq ""} { set wrong "${w}_other" }
    if {$k in {temp vdd}} { set wrong [expr {$w + 1}] }
    # runs and seed_runs are least counts: one sample fewer at the first seed is wrong (more is checked below)
    if {$k in {runs seed_runs}} { set wrong [join [lreplace [split $w ,] 0 0 [expr {[lindex [split $w ,] 0] - 1}]] ,] }
    # the first field by the script itself (its exit status and lines), the rest by the same procs in this process
    set how [expr {$ncases ? "judge" : "script"}]
    set why [expr {$how eq "judge" ? "header: *$k=*" : "* (header: *$k=*)"}]
    lappend errs {*}[one_case $how "header $k=$wrong at [join $key /] (asked: $w)" $key {} [list $k $wrong] [items_of $key] $why]
    lappend errs {*}[one_case judge "header $k absent at [join $key /]" $key {} [list $k -absent-] [items_of $key] "header: *no '$k' in header*"]
    incr ncases 2
    if {$k in {temp vdd}} {
        foreach d {2e-9 -2e-9} { lappend errs {*}[one_case judge "header $k $w + ($d)" $key {} [list $k [expr {$w + $d}]] [items_of $key] "header: *$k=*"] }
        foreach d {5e-10 -5e-10} { lappend errs {*}[one_case judge "header $k $w + ($d)" $key {} [list $k [expr {$w + $d}]] {}] }
        incr ncases 4
    }
    if {$k in {runs seed_runs}} {
        # the twin: one sample more than asked at the first seed passes; a seed left out fails
        set more [join [lreplace [split $w ,] 0 0 [expr {[lindex [split $w ,] 0] + 1}]] ,]
        lappend errs {*}[one_case judge "header $k=$more at [join $key /] (asked: at least $w)" $key {} [list $k $more] {}]
        incr ncases
        if {[llength [split $w ,]] > 1} {
            set fewer [join [lrange [split $w ,] 1 end] ,]
            lappend errs {*}[one_case judge "header $k=$fewer at [join $key /] (a seed's count left out)" $key {} [list $k $fewer] [items_of $key] "header: *$k=*"]
            incr ncases
        }
    }
}
puts "  header fields: [join [dict keys $field_at] { }]"
if {[llength [dict keys $field_at]] < 10} { lappend errs "only [dict size $field_at] header fields found" }
group "one_item_header ($ncases cases)" $errs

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
    # the run line: the command and form, the commit the results name, the corners, the Monte Carlo seed and runs (the
    # fixed seed's mc_runs, and a bench with further seeds: every seed, mc_runs_full at each)
    set want "^Run: `make` \\(full form: every spec corner of both views\\), sources at commit 0123456789, corners sch tt\
        ss_hot ff_cold sf_hl fs_lh; pex tt ss_hot ff_cold sf_hl fs_lh, Monte Carlo seed [spec::cond mc_seed] \\([spec::cond mc_runs]\
        runs\\), seeds [join [concat [spec::cond mc_seed] [split [spec::cond mc_seeds_other] ,]] {, }]\
        \\([spec::cond mc_runs_full] runs each\\)\\.\$"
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
