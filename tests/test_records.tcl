# test_records.tcl: the two records beside the spec table (flow/record.tcl) and the gates that read them.
#   spec/misses.tsv   the known misses: the committed record is well formed, and its rules bite (made-up entries: an
#                     unknown row, view or corner, a figure that meets its limit, no reason or run, out of reach with
#                     fewer than three attempts, a seed where none belongs, a duplicate); make verdicts on a results
#                     tree written here fails an unlisted miss, passes a listed one (LISTED line), fails a listed one
#                     that misses by more than its record and one listed at another corner, fails on a record that
#                     names an unknown row, is malformed or missing, and prints a listed miss that now passes; the
#                     unmet list tells listed from unlisted and cannot be made from a malformed record.
#   spec/unbuilt.tsv  what is not built yet: the committed record is well formed, its built_when tests answer right
#                     on what exists and what does not, its rules bite; a row's extracted view is pending while the
#                     entry of its bench or block is not built, live otherwise where the block has its layout
#                     (the missing view of a block without layout: tests/test_gates_release.tcl, no_generator).
# Run:  tclsh tests/test_records.tcl        (a step of make test; writes build/test/records/)
# Calls the real flow procs and scripts, never a copy. One VERDICT line per group; exit 1 on a miss.
set top [file normalize [file join [file dirname [info script]] ..]]
# judged in the full form (every corner of both views), as tests/test_spec_gates.tcl does
unset -nocomplain env(CI)
source [file join $top flow verdict.tcl]
set work [file join $top build test records]
file delete -force $work
file mkdir $work

set test_name records
source [file join $top tests lib.tcl]


# The committed records
set errs {}
if {[catch {record::misses_errors [record::misses]} e]} { set e [list $e] }
group misses_record $e
if {[catch {record::unbuilt_errors [record::unbuilt]} e]} { set e [list $e] }
group unbuilt_record $e

# Made-up entries of the misses record against the real rows.
set header $record::misses_columns
proc entry {args} {
    dict merge [dict create id bias_vmid view sch corner sf_hl seed - figure 0.335 state miss reason why run {make}\
        attempts ""] $args
}
set mc_row ""
foreach r [spec::rows] {
    if {[dict get $r kind] ne "stretch" && ![catch {cells::bench [dict get $r bench]} info] && [dict get $info mc] &&
        [dict get $r hi] ne ""} { set mc_row $r; break }
}
set errs {}
if {$mc_row eq ""} { lappend errs "no Monte Carlo row with an upper limit: the seed cases judge nothing" }
set mc_id [dict get $mc_row id]
set mc_past [expr {[dict get $mc_row hi] * 2 + 1}]
set three "tried a: 1 | tried b: 2 | tried c: 3"
foreach {name entries want} [list \
    good            [list [entry]] 0 \
    unknown_row     [list [entry id no_such_row]] 1 \
    unknown_view    [list [entry view lay]] 1 \
    unknown_corner  [list [entry corner tt_hot]] 1 \
    meets_limit     [list [entry figure 0.36]] 1 \
    at_the_limit    [list [entry figure 0.34]] 1 \
    just_past_lo    [list [entry figure 0.3399]] 0 \
    just_past_hi    [list [entry figure 0.3801]] 0 \
    not_a_number    [list [entry figure nan]] 1 \
    no_reason       [list [entry reason ""]] 1 \
    no_run          [list [entry run ""]] 1 \
    bad_state       [list [entry state waived]] 1 \
    reach_two       [list [entry state out-of-reach attempts "tried a: 1 | tried b: 2"]] 1 \
    reach_three     [list [entry state out-of-reach attempts $three]] 0 \
    seed_not_mc     [list [entry seed 7031]] 1 \
    seed_mc         [list [entry id $mc_id corner tt seed 7031 figure $mc_past]] 0 \
    seed_fixed      [list [entry id $mc_id corner tt seed [spec::cond mc_seed] figure $mc_past]] 1 \
    seed_text       [list [entry id $mc_id corner tt seed abc figure $mc_past]] 1 \
    stretch_row     [list [entry id log_range_x corner tt figure 30]] 1 \
    duplicate       [list [entry] [entry]] 1 \
] {
    set got [expr {[llength [record::misses_errors $entries]] > 0}]
    if {$got != $want} { lappend errs "case $name: flagged=$got, want $want ([record::misses_errors $entries])" }
}
group misses_rules $errs

# The verdicts, the unmet list and the release gate on a results tree written here: every figure inside its limits
# (as tests/test_spec_gates.tcl writes it), then one pushed just past its limit at one (view, corner).
set tree [file join $work results]
set files [inside_tree $tree]
# the row pushed past: bias_vmid on sch at sf_hl, one unit of the last digit below its min
set row [spec::row bias_vmid]
set past [expr {[dict get $row lo] - 0.001}]
set key {sch tb_bias_dc sf_hl}
write_result $tree {*}$key [dict replace [dict get $files $key] vmid_v $past]

proc record_file {name entries} {
    global work header
    set path [file join $work $name.tsv]
    set lines [list [join $header \t]]
    foreach e $entries { lappend lines [join [lmap k $header {dict get $e $k}] \t] }
    write $path $lines
    return $path
}
set verdict [file join $top flow verdict.tcl]
set unmet [file join $top flow unmet.tcl]
set item "spec bias_vmid sch sf_hl"
set errs {}
# unlisted: that one item fails, nothing else, exit 1
lassign [run $verdict -results $tree -misses [record_file empty {}]] status out
if {$status == 0 || [count {^VERDICT.* FAIL} $out] != 1 || ![count "^VERDICT $item FAIL value=$past " $out]} {
    lappend errs "unlisted miss: exit $status, FAIL lines [regexp -all -inline -line {^VERDICT.* FAIL.*$} $out]"
}
# listed at its figure: a LISTED line, no FAIL, exit 0
lassign [run $verdict -results $tree -misses [record_file listed [list [entry figure $past]]]] status out
if {$status != 0 || [count {^VERDICT.* FAIL} $out] || ![count "^LISTED $item MISS value=$past " $out]} {
    lappend errs "listed miss: exit $status, [count {^VERDICT.* FAIL} $out] FAIL, LISTED lines [regexp -all -inline -line {^LISTED.*$} $out]"
}
# listed, but the figure now misses by more than recorded (recorded 0.3395, now 0.339): FAIL
lassign [run $verdict -results $tree -misses [record_file worse [list [entry figure 0.3395]]]] status out
if {$status == 0 || ![count "^VERDICT $item FAIL .*misses by more than its record" $out]} {
    lappend errs "listed miss grown worse: exit $status, [regexp -all -inline -line {^(VERDICT.* FAIL|LISTED).*$} $out]"
}
# the tolerance of record::worse, a tenth of the recorded distance past the limit, from each side: now 0.339 (0.001
# past 0.34); recorded 0.33908 (0.00092 past: 1.087 times) is within it, recorded 0.3391 (0.0009 past: 1.111 times)
# is not
lassign [run $verdict -results $tree -misses [record_file within [list [entry figure 0.33908]]]] status out
if {$status != 0 || ![count "^LISTED $item MISS " $out]} { lappend errs "listed miss 8.7 % worse: exit $status, want a LISTED line" }
lassign [run $verdict -results $tree -misses [record_file beyond [list [entry figure 0.3391]]]] status out
if {$status == 0 || ![count "^VERDICT $item FAIL .*misses by more than its record" $out]} {
    lappend errs "listed miss 11 % worse: exit $status, want a FAIL"
}
# listed at another corner only: the miss at sf_hl still fails
lassign [run $verdict -results $tree -misses [record_file other_corner [list [entry corner fs_lh figure $past]]]] status out
if {$status == 0 || ![count "^VERDICT $item FAIL " $out]} { lappend errs "listed at another corner: exit $status" }
# a record naming an unknown row fails the verdicts, however the results fare
lassign [run $verdict -results $tree -misses [record_file unknown [list [entry figure $past] [entry id no_such_row]]]] status out
if {$status == 0 || ![count {^VERDICT spec misses-record FAIL .*no_such_row} $out]} { lappend errs "record with an unknown row: exit $status" }
# a malformed record (a column missing) and no record at all fail
set bad [file join $work malformed.tsv]
write $bad [list [join [lrange $header 0 end-1] \t] [join {bias_vmid sch sf_hl - 0.339 miss why make} \t]]
foreach {name file} [list malformed $bad missing [file join $work no_such_record.tsv]] {
    lassign [run $verdict -results $tree -misses $file] status out
    if {$status == 0 || ![count {^VERDICT spec misses-record FAIL} $out]} { lappend errs "$name record: exit $status" }
    lassign [run $unmet -results $tree -misses $file] status out
    if {$status == 0 || ![string match "*cannot make the list*" $out]} { lappend errs "unmet with a $name record: exit $status" }
}
# listed, passing now: its PASS line and a LISTED ... PASSES line, exit 0
lassign [run $verdict -results $tree -misses [record_file passes [list [entry figure $past] [entry corner tt figure 0.3]]]] status out
if {$status != 0 || ![count {^VERDICT spec bias_vmid sch tt PASS } $out] || ![count {^LISTED spec bias_vmid sch tt PASSES } $out]} {
    lappend errs "listed miss passing now: exit $status, [regexp -all -inline -line {^LISTED.*$} $out]"
}
# the unmet list: the listed miss says so; the unlisted one says it is not in the record; the passing one is named
lassign [run $unmet -results $tree -misses [file join $work passes.tsv]] status out
if {$status != 0 || ![count "^UNMET bias_vmid .*listed miss \\(spec/misses.tsv\\): $past at sch/sf_hl" $out] ||
    ![count {^listed in spec/misses.tsv but met now.*bias_vmid sch/tt} $out]} {
    lappend errs "unmet with a listed miss: exit $status, [regexp -all -inline -line {^(UNMET bias_vmid|listed).*$} $out]"
}
lassign [run $unmet -results $tree -misses [file join $work empty.tsv]] status out
if {$status != 0 || ![count {^UNMET bias_vmid .*FAIL, not in the record: value=} $out]} { lappend errs "unmet with an unlisted miss: exit $status" }
# a Monte Carlo miss at another seed stands on the list from the record alone
lassign [run $unmet -results $tree -misses [record_file seed [list [entry figure $past] \
    [entry id $mc_id corner tt seed 7031 figure $mc_past]]]] status out
if {$status != 0 || ![count "^UNMET $mc_id .*at seed 7031.*$mc_past at sch/tt" $out]} { lappend errs "unmet with a miss at another seed: exit $status" }
# the release gate refuses a listed miss that is not out of reach
lassign [run [file join $top flow release.tcl] v0-test -results $tree] status out
if {$status == 0 || ![string match "*refused*" $out]} { lappend errs "release with a listed miss: exit $status" }
group verdict_cases $errs

# Made-up entries of the unbuilt record and its built_when tests on what this tree holds.
proc item {args} {
    dict merge [dict create item x kind cell block x what "a thing" built_when cell:no_such_cell reason why] $args
}
set errs {}
foreach {test want} {
    layout:lvga_n2 1  layout:detector 1  layout:no_such_cell 0  cell:bias 1  cell:trim 1  cell:no_such_cell 0  file:README.md 1
    file:docs/no_such_file.md 0  guard:bias 1  guard:no_such_cell 0  fault:bias/startup_cut 1  fault:bias/no_such 0
    step:drc 1  step:no_such_step 0  harmless 1
} {
    if {[catch {record::built [item built_when $test]} got]} { set got "error: $got" }
    if {$got ne $want} { lappend errs "built_when $test: $got, want $want" }
}
# caught:<fault>/<gate> on made-up reports of make faults: built only when the report holds that fault's PASS line for
# that very gate (not another gate's, not a FAIL, not a prefix of the gate's name); no report, an undeclared fault or
# a test without a gate is not built
set cells::faults_report [file join $work faults_report.txt]
foreach {case report test want} {
    pass    {VERDICT fault iq_short PASS caught by spec:ripple ripple_mv=80 limits=[,30]}  caught:iq_short/spec:ripple 1
    other   {VERDICT fault iq_short PASS caught by spec:settle_en settle_us=16}           caught:iq_short/spec:ripple 0
    fail    {VERDICT fault iq_short FAIL missed by spec:ripple (pass: ripple_mv=0.4)}      caught:iq_short/spec:ripple 0
    prefix  {VERDICT fault iq_short PASS caught by spec:ripple ripple_mv=80 limits=[,30]}  caught:iq_short/spec:rip 0
    listed  {LISTED fault iq_short missed by spec:ripple (ripple_mv=0.4)}                  caught:iq_short/spec:ripple 0
    undecl  {VERDICT fault no_such PASS caught by spec:ripple ripple_mv=80 limits=[,30]}   caught:no_such/spec:ripple 0
    none    {}                                                                              caught:iq_short/spec:ripple 0
    no_gate {VERDICT fault iq_short PASS caught by spec:ripple ripple_mv=80 limits=[,30]}  caught:iq_short error
} {
    file delete $cells::faults_report
    if {$case ne "none"} { write $cells::faults_report [list $report] }
    if {[catch {record::built [item built_when $test]} got]} { set got error }
    if {$got ne $want} { lappend errs "built_when $test ($case report): $got, want $want" }
}
unset cells::faults_report
foreach {name entries want} [list \
    good           [list [item]] 0 \
    bad_test       [list [item built_when exists:x]] 1 \
    bad_kind       [list [item kind widget]] 1 \
    no_reason      [list [item reason ""]] 1 \
    no_what        [list [item what ""]] 1 \
    harmless_cell  [list [item built_when harmless]] 1 \
    harmless_surv  [list [item kind survivor built_when harmless]] 0 \
    view_name      [list [item kind view item detector]] 1 \
    duplicate      [list [item] [item]] 1 \
] {
    set got [expr {[llength [record::unbuilt_errors $entries]] > 0}]
    if {$got != $want} { lappend errs "case $name: flagged=$got, want $want" }
}
if {[lmap e [record::open_items [list [item] [item item y built_when file:README.md]]] {dict get $e item}] ne "x"} {
    lappend errs "open_items: a built entry listed, or an unbuilt one dropped"
}
group unbuilt_rules $errs

# A row's extracted view stands pending while an entry of the unbuilt record for its bench (<bench>.pex) or its block
# (<block>.pex) is not built; a block with a layout is live without one. On the committed tree: the detector has its
# layout and its benches on the extracted view, so its sweep's rows and its operating point's row are live. With
# made-up records: no entry (every detector row live), a block entry not built (every one pending, the operating
# point's too), a block entry built (live), a bench entry of the sweep not built (its rows pending, the operating
# point's live), a bench entry of another bench (the sweep's rows live).
set errs {}
set sweep {}
set op {}
foreach r [spec::rows] {
    if {"pex" ni [spec::row_views $r]} continue
    if {[dict get $r bench] eq "tb_detector_sweep" && ![llength $sweep]} { set sweep $r }
    if {[dict get $r bench] eq "tb_detector_op" && ![llength $op]} { set op $r }
}
if {![llength $sweep] || ![llength $op]} { lappend errs "no pex row of tb_detector_sweep and of tb_detector_op to judge" }
proc state_with {entries row} {
    set saved $cells::unbuilt_file
    set cells::unbuilt_file [file join $::work unbuilt_views_[clock microseconds].tsv]
    write $cells::unbuilt_file [concat [list [join $record::unbuilt_columns \t]] [lmap e $entries {join $e \t}]]
    set got [cells::view_state $row pex]
    set cells::unbuilt_file $saved
    return $got
}
if {[llength $sweep] && [llength $op]} {
    foreach {what row want} [list committed_sweep $sweep live committed_op $op live] {
        if {[cells::view_state $row pex] ne $want} { lappend errs "$what: pex is [cells::view_state $row pex], want $want" }
    }
    set block_open  {detector.pex view detector {x} file:docs/no_such_file.md {why}}
    set block_built {detector.pex view detector {x} layout:detector {why}}
    set other_bench {tb_detector_probe.pex view detector {x} file:docs/no_such_file.md {why}}
    set bench_open  {tb_detector_sweep.pex view detector {x} file:docs/no_such_file.md {why}}
    foreach {what entries row want} [list \
        no_entry       {}                      $sweep live \
        block_open     [list $block_open]      $sweep pending \
        block_open_op  [list $block_open]      $op    pending \
        block_built    [list $block_built]     $sweep live \
        bench_open     [list $bench_open]      $sweep pending \
        bench_open_op  [list $bench_open]      $op    live \
        other_bench    [list $other_bench]     $sweep live \
    ] {
        set got [state_with $entries $row]
        if {$got ne $want} { lappend errs "$what: pex is $got, want $want" }
    }
}
group pending_views $errs

# A gate that the unbuilt record lists as not catching a fault yet (caught:<fault>/<gate>) prints a LISTED line when
# it misses (no verdict: the unmet list holds it); the same miss unlisted, a listed gate whose untouched copy does not
# pass, and a listed gate that breaks each give a FAIL verdict; a gate that catches gives PASS either way. Made-up
# fault and gates (faults::run on a stub copy): the gate fake:<state> returns <state> on the planted copy and PASS on
# the untouched one, fake_base:<state> returns <state> on the untouched copy.
source [file join $top flow faults.tcl]
source [file join $top flow verdict_lines.tcl]
set errs {}
proc faults::copy {name} {
    set d [file join $::work faultcopy $name]
    file delete -force $d
    file mkdir [file join $d netlist]
    return $d
}
proc cells::fault_what {name} { return "a made-up fault of this test" }
proc faults::gate_fake {cell dir state} {
    return [list [expr {[string match *baseline* $dir] ? "PASS" : $state}] "fake=$state"]
}
proc faults::gate_fake_base {cell dir state} {
    return [list [expr {[string match *baseline* $dir] ? $state : "FAIL"}] "fake_base=$state"]
}
namespace eval ::fault::tf {}
proc ::fault::tf::plant {dir} {
    files::write [file join $dir netlist testblk.spice] "* the made-up fault's copy\n"
    return [dict create cell testblk gates [list $::tf_gate]]
}
set saved $cells::unbuilt_file
set cells::unbuilt_file [file join $work unbuilt_faults.tsv]
# case, the gate, whether the record lists that gate for tf, the line wanted (its first word and state)
foreach {case gate listed want} {
    listed_miss      fake:PASS       1 LISTED
    unlisted_miss    fake:PASS       0 {VERDICT FAIL}
    listed_caught    fake:FAIL       1 {VERDICT PASS}
    unlisted_caught  fake:FAIL       0 {VERDICT PASS}
    listed_bad_base  fake_base:FAIL  1 {VERDICT FAIL}
    listed_broken    fake:ERROR      1 {VERDICT FAIL}
} {
    set rows [list [join $record::unbuilt_columns \t]]
    if {$listed} { lappend rows [join [list testblk.tf fault testblk {a listed miss} caught:tf/$gate why] \t] }
    write $cells::unbuilt_file $rows
    set faults::baseline {}
    set ::tf_gate $gate
    set lines [faults::run testblk tf]
    set got [lindex [split [lindex $lines 0]] 0]
    if {$got eq "VERDICT"} { lappend got [verdict_lines::state [lindex $lines 0]] }
    if {[llength $lines] != 1 || $got ne $want} { lappend errs "$case: got {$got} ($lines), want {$want}" }
}
set cells::unbuilt_file $saved
group fault_listed $errs

puts "test_records: [expr {$misses ? "$misses miss(es)" : "all checks pass"}]"
exit [expr {$misses > 0}]
