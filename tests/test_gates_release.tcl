# test_gates_release.tcl: the release gate (flow/release.tcl) tags on its passing path and refuses on each of its
# refusals, in scratch trees under build/test/gates_release/: each a fresh `git init` with one commit, a copy of
# flow/ taken from the working tree now (never a committed copy), a spec/ (with its records of known misses and of
# what is not built) and a block cells/blk/ (a schematic, a layout generator and two benches, never run) written
# here, and a results tree written here (its own, not the project's: the project's rows are unmet today).
#   pass          every row met, one figure at its lower limit and one at its upper limit: exit 0,
#                 "release: tagged v-test", `git tag` lists v-test
#   short_form    the same with CI set: refused (the short form)
#   no_tag        the same tree without a tag: refused (no tag), no tag made
#   past          one figure one unit of its last digit past its upper limit at one (view, corner), not in the
#                 record of known misses: refused, that row listed, no tag made
#   listed        the same miss listed in spec/misses.tsv as a miss: refused all the same
#   out_of_reach  the same miss listed as out of reach with its three attempts: tagged (the one miss a release
#                 may carry)
#   missing       one result file removed: refused, that row listed with "no result file", no tag made
#   no_bench      one binding row more, with no bench: refused, that row listed with "no bench yet", no tag made
#   pending       the block without its layout generator, its extracted view "not built yet" by its entry in
#                 spec/unbuilt.tsv: refused, the row listing pex and the entry listed
#   pending_bench the block with its layout, one bench's extracted view "not built yet" by its entry (tb_b.pex):
#                 refused, that bench's row listing pex and the entry listed
#   no_generator  the block without its layout generator and without that entry: refused, the row's pex view
#                 fails ("cannot be built")
#   unbuilt       every row met, one document of spec/unbuilt.tsv not written: refused, the entry listed
# Run:  tclsh tests/test_gates_release.tcl
# One VERDICT line per case; a script that broke (no refusal line, a Tcl error) is a miss like a wrong outcome.
# Exit 1 on any miss.
set top [file normalize [file join [file dirname [info script]] ..]]
set work [file join $top build test gates_release]
file delete -force $work
file mkdir $work

set test_name gates_release
source [file join $top tests lib.tcl]

# git in the scratch trees reads no user or system configuration (no signing, no hooks of the host).
set env(GIT_CONFIG_GLOBAL) /dev/null
set env(GIT_CONFIG_NOSYSTEM) 1
set tag v-test

# The spec of the scratch trees: a derived row with a lower limit, a binding row with an upper limit over two views, a
# stretch row with no bench (never unmet). Two corners.
set header [join {id kind block figure unit min max bench measure corners views} \t]
set spec_rows [list \
    [join {gain derived blk {gain of the block} dB 10 {} tb_a gain_db all sch} \t] \
    [join {idd binding blk {supply current} uA {} 150 tb_b idd_ua all sch,pex} \t] \
    [join {area_x stretch blk {area (stretch)} mm2 {} 0.04 - - tt pex} \t]]
set no_bench_row [join {settle binding blk {settling} us {} 10 - - all pex} \t]
set misses_header [join {id view corner seed figure state reason run attempts} \t]
set unbuilt_header [join {item kind block what built_when reason} \t]
set miss_idd [join {idd pex ff_cold - 150.1 miss {a miss for the test} {tests/test_gates_release.tcl} {}} \t]
set reach_idd [join {idd pex ff_cold - 150.1 out-of-reach {out of reach for the test} {tests/test_gates_release.tcl}
    {tried a: 150.3 | tried b: 150.2 | tried c: 150.1}} \t]
set view_entry [join {blk.pex view blk {the extracted view of blk} layout:blk {no layout yet}} \t]
set plan_entry [join {plan document blk {a plan} file:docs/plan.md {not written yet}} \t]
set bench_entry [join {tb_b.pex view blk {tb_b on the extracted view of blk} file:docs/blk_pex.md {its benches come later}} \t]
set corners [list [join {id fet rc temp vdd note} \t] [join {tt tt tt 27 1.80 nominal} \t] \
                 [join {ff_cold ff ll -40 1.98 {fast cold}} \t]]
set conditions [list [join {name value unit note} \t] [join {vcm 0.90 V {common mode}} \t] [join {ci_pex_corners tt list {CI short form}} \t]]

# Result files: {view bench corner} -> {measure value}; every figure inside, two of them exactly at their limit.
set results [dict create \
    {sch tb_a tt} {gain_db 10} {sch tb_a ff_cold} {gain_db 12.5} \
    {sch tb_b tt} {idd_ua 150} {sch tb_b ff_cold} {idd_ua 120} \
    {pex tb_b tt} {idd_ua 149.9} {pex tb_b ff_cold} {idd_ua 130}]
set corner_of {tt {tt tt 27 1.80} ff_cold {ff ll -40 1.98}}


proc git {dir args} { exec git -C $dir {*}$args 2>@1 }

# A scratch tree NAME with spec rows ROWS and the results dict RES; returns {tree results-dir}.
proc scratch {name rows res {layout 1} {misses {}} {unbuilt {}}} {
    global work top header corners conditions corner_of misses_header unbuilt_header
    set dir [file join $work $name]
    file mkdir $dir
    file copy [file join $top flow] [file join $dir flow]
    write [file join $dir spec spec.tsv] [concat [list "# scratch spec of tests/test_gates_release.tcl" $header] $rows]
    write [file join $dir spec corners.tsv] $corners
    write [file join $dir spec conditions.tsv] $conditions
    write [file join $dir spec misses.tsv] [concat [list $misses_header] $misses]
    write [file join $dir spec unbuilt.tsv] [concat [list $unbuilt_header] $unbuilt]
    # the block behind the benches: a schematic to be their DUT, and each bench a deck with its figure script
    # (the verdicts ask each result's header for the netlist of the block's view)
    write [file join $dir cells blk blk.sch] [list "v {xschem version=3.4.7 file_version=1.2}"]
    # and its layout generator (never run): without one the block's extracted view is pending by its entry of
    # spec/unbuilt.tsv (case pending), or missing without it (case no_generator)
    if {$layout} { write [file join $dir cells blk blk.tcl] [list "namespace eval blk {}" "proc blk::draw {{params {}}} {}"] }
    foreach b {tb_a tb_b} {
        write [file join $dir cells blk $b.spice] [list "* $b: a bench of the scratch tree (never run)" ".end"]
        write [file join $dir cells blk $b.tcl] [list "namespace eval $b {}" "proc ${b}::post {lines ref} { return {} }"]
    }
    set rdir [file join $dir results]
    dict for {key figures} $res {
        lassign $key view bench corner
        lassign [dict get $corner_of $corner] fet rc temp vdd
        set netlist [dict get {sch build/netlist/blk.spice pex build/pex/blk.spice} $view]
        set lines [list "bench $bench" "view $view" "corner $corner" "fet $fet" "rc $rc" "temp $temp" "vdd $vdd" \
                       "seed 0" "netlist $netlist" "status ok"]
        dict for {k v} $figures {lappend lines "$k $v"}
        lappend lines "sim_s 0.0"
        write [file join $rdir $view $bench $corner.txt] $lines
    }
    git $dir init -q
    git $dir add -A
    git $dir -c user.name=gates -c user.email=gates@example.invalid commit -q -m "scratch tree"
    list $dir $rdir
}

# release.tcl of the tree; returns {status output}. It runs without CI in its environment (a release stands on the
# full form; CI, which runs this test, sets CI) unless `-ci` comes first.
proc release {dir args} {
    set status 0
    set saved [expr {[info exists ::env(CI)] ? $::env(CI) : ""}]
    if {[lindex $args 0] eq "-ci"} {
        set args [lrange $args 1 end]
        set ::env(CI) true
    } else {
        unset -nocomplain ::env(CI)
    }
    set failed [catch {exec [info nameofexecutable] [file join $dir flow release.tcl] {*}$args 2>@1} out opts]
    if {$saved ne ""} { set ::env(CI) $saved } else { unset -nocomplain ::env(CI) }
    if {$failed} {
        set code [dict get $opts -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    list $status $out
}

# The errors of one refusal: exit 1, the refusal line, each wanted line, no tag made.
proc refused {dir status out want} {
    set errs {}
    if {$status != 1} {lappend errs "exit $status, want 1"}
    foreach pattern $want {
        if {![regexp -line $pattern $out]} {lappend errs "no line matching {$pattern}"}
    }
    if {[regexp -line {^release: tagged} $out]} {lappend errs "says tagged"}
    set tags [git $dir tag -l]
    if {$tags ne ""} {lappend errs "tags made: $tags"}
    if {[llength $errs]} {lappend errs "output: [string map {\n { | }} $out]"}
    return $errs
}

# pass: every row met.
set t0 [clock milliseconds]
lassign [scratch pass $spec_rows $results] dir rdir
lassign [release $dir $tag -results $rdir] status out
set errs {}
if {$status != 0} {lappend errs "exit $status, want 0"}
if {![regexp -line "^release: tagged $tag\$" $out]} {lappend errs "no line 'release: tagged $tag'"}
if {[git $dir tag -l] ne $tag} {lappend errs "git tag lists {[git $dir tag -l]}, want $tag"}
if {[llength $errs]} {lappend errs "output: [string map {\n { | }} $out]"}
group pass $errs

# short_form: the same met tree with CI set (the extracted view judged at ci_pex_corners only).
lassign [scratch short_form $spec_rows $results] dir rdir
lassign [release $dir -ci $tag -results $rdir] status out
group short_form [refused $dir $status $out {{^release: refused: CI is set}}]

# no_tag: the same met tree, no tag given.
lassign [scratch no_tag $spec_rows $results] dir rdir
lassign [release $dir -results $rdir] status out
group no_tag [refused $dir $status $out {{^release: refused: no tag}}]

# past: idd at pex/ff_cold one unit of its last digit past its upper limit 150, not in the record.
set past_res [dict replace $results {pex tb_b ff_cold} {idd_ua 150.1}]
lassign [scratch past $spec_rows $past_res] dir rdir
lassign [release $dir $tag -results $rdir] status out
group past [refused $dir $status $out {{^release: refused: 1 figure\(s\) unmet, 0 item\(s\) not built:$}
    {^  idd: FAIL, not in the record: value=150.1: pex/ff_cold$}}]

# listed: the same miss in the record of known misses: a known miss is still a miss.
lassign [scratch listed $spec_rows $past_res 1 [list $miss_idd]] dir rdir
lassign [release $dir $tag -results $rdir] status out
group listed [refused $dir $status $out {{^release: refused: 1 figure\(s\) unmet, 0 item\(s\) not built:$}
    {^  idd: listed miss \(spec/misses.tsv\): 150.1 at pex/ff_cold$}}]

# out_of_reach: the same miss judged out of reach with its three attempts: the release may carry it.
lassign [scratch out_of_reach $spec_rows $past_res 1 [list $reach_idd]] dir rdir
lassign [release $dir $tag -results $rdir] status out
set errs {}
if {$status != 0 || ![regexp -line "^release: tagged $tag\$" $out] || [git $dir tag -l] ne $tag} {
    lappend errs "exit $status, tags {[git $dir tag -l]}; output: [string map {\n { | }} $out]"
}
group out_of_reach $errs

# missing: the result file of gain at sch/ff_cold removed.
lassign [scratch missing $spec_rows [dict remove $results {sch tb_a ff_cold}]] dir rdir
lassign [release $dir $tag -results $rdir] status out
group missing [refused $dir $status $out {{^release: refused: 1 figure\(s\) unmet, 0 item\(s\) not built:$}
    {^  gain: FAIL, not in the record: no result file: sch/ff_cold$}}]

# no_bench: a binding row with no bench, every other row met.
lassign [scratch no_bench [concat $spec_rows [list $no_bench_row]] $results] dir rdir
lassign [release $dir $tag -results $rdir] status out
group no_bench [refused $dir $status $out {{^release: refused: 1 figure\(s\) unmet, 0 item\(s\) not built:$}
    {^  settle: no bench yet$}}]

# pending: the met tree whose block has no layout, its extracted view not built yet by its entry: the row listing pex
# is unmet however its schematic figures fare, and the entry stands on the list
lassign [scratch pending $spec_rows $results 0 {} [list $view_entry]] dir rdir
lassign [release $dir $tag -results $rdir] status out
group pending [refused $dir $status $out {{^release: refused: 1 figure\(s\) unmet, 1 item\(s\) not built:$}
    {^  idd: view pex not built yet \(spec/unbuilt.tsv\)$} {^  blk.pex \(view\): not built yet: no layout yet$}}]

# pending_bench: the met tree whose block has its layout, but the entry of one bench's extracted view (tb_b.pex) is
# not built yet: the row of that bench listing pex stays unmet, and the entry stands on the list
lassign [scratch pending_bench $spec_rows $results 1 {} [list $bench_entry]] dir rdir
lassign [release $dir $tag -results $rdir] status out
group pending_bench [refused $dir $status $out {{^release: refused: 1 figure\(s\) unmet, 1 item\(s\) not built:$}
    {^  idd: view pex not built yet \(spec/unbuilt.tsv\)$} {^  tb_b.pex \(view\): not built yet: its benches come later$}}]

# no_generator: the same block without its layout generator and without the entry: the pex view fails
lassign [scratch no_generator $spec_rows $results 0] dir rdir
lassign [release $dir $tag -results $rdir] status out
group no_generator [refused $dir $status $out {{^release: refused: 1 figure\(s\) unmet, 0 item\(s\) not built:$}
    {^  idd: FAIL, not in the record: view pex of blk cannot be built: .*pex/tt, pex/ff_cold$}}]

# unbuilt: every row met, a document of the specification not written
lassign [scratch unbuilt $spec_rows $results 1 {} [list $plan_entry]] dir rdir
lassign [release $dir $tag -results $rdir] status out
group unbuilt [refused $dir $status $out {{^release: refused: 0 figure\(s\) unmet, 1 item\(s\) not built:$}
    {^  plan \(document\): not built yet: not written yet$}}]

puts "test_gates_release: [expr {$misses ? "$misses miss(es)" : "all checks pass"}] ([expr {[clock milliseconds] - $t0}] ms)"
exit [expr {$misses > 0}]
