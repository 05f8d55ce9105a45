# test_garbled.tcl: every judge of a file fails when its input is missing, empty, cut short or holds a line it does
# not understand, and passes the same input untouched (its twin). Each judge is the product's own proc or script,
# called as the product calls it, on copies under build/test/garbled/ of what the steps before this one made (make's
# own reports and outputs) or of committed files; no tool runs but OpenSTA (the STA gate on the block's routed
# netlist, as make poststa runs it) and the generators of schgen's check.
# The cases of each gate (twin PASS; every other case FAIL):
#   drc_magic     Magic's log of ladder_unit (build/signoff/drc_magic/, drc_magic::judge): missing, empty, cut at
#                 half, a line inserted in the driver's DRC section. Magic's own lines around it are free text.
#   drc_klayout   KLayout's report database of ladder_unit and its log (build/reports/, drc_klayout::judge): the
#                 report missing, empty, cut at half, a line inserted at its middle line, its front-end rules gone
#                 (a deck run with feol off); the log missing, empty, cut at half, its "Writing report database"
#                 line removed. The log is free text otherwise.
#   lvs           netgen's JSON, report (.out) and console log of ladder_unit (build/reports/, lvs::judge_files):
#                 the JSON missing, empty, cut at half, a line inserted at its middle (the default one, and one of
#                 words alone, which tcllib's json2dict reads past); the report missing, empty,
#                 cut at half, its final result line removed; the log missing, cut at half. The report and the log
#                 are free text otherwise.
#   guard         lvga_n2's GDS (build/gds/, flow/guard.py with the unit ladder_unit): missing, empty, cut at half,
#                 bytes inserted at its middle.
#   pex           the extracted netlist of lvga_n2 (build/pex/, pex::judge against build/netlist/): missing, empty,
#                 cut at half, a line inserted at its middle.
#   spec          a result file (tests/cases/spec_good, verdict::judge_file of make verdicts): missing, empty, cut
#                 at half, a line inserted at its middle (shaped as a key and value: a key its bench does not write),
#                 a line that is no key and value, a key written twice with two values.
#   unmet         flow/unmet.tcl with copies of spec/misses.tsv and spec/unbuilt.tsv (-misses, -unbuilt): each
#                 missing, empty, cut at half, a line inserted among its entries (exit 1, "cannot make the list").
#   release       flow/release.tcl in scratch trees (a git repository with flow/, a spec of two rows, one of them a
#                 miss judged out of reach, a built entry of spec/unbuilt.tsv, results): each record missing, empty,
#                 cut at half, garbled, and one result file missing, empty, cut at half, garbled: refused, no tag.
#   hand          the stale-note check of make hand-check (hand::check_note, the committed note against a fresh
#                 one; the fresh one is the committed note itself here): the committed note missing, empty, cut at
#                 half, a line inserted at its middle, a line inserted inside its run-time table.
#   plots         flow/plot.tcl on a tree of two results of real benches (a curve and a samples key): no results
#                 folder, a tree with no plottable key, one result file empty, cut at half, a line inserted at its
#                 middle (a key its bench does not write).
#   sdc           sdc::errors on the SDC OpenSTA wrote back in the twin STA run: missing, empty, cut at half, a
#                 line inserted at its middle.
#   sta           sta::run (sta_trim, pex, tt) with the routed block's SPEF and with the SDC of the flow, each
#                 missing, empty, cut at half, garbled; sta::log_file_errors on the twin run's log: missing, empty,
#                 cut at half, a script line garbled (PATH), its REPORT min marker removed. OpenSTA's own report
#                 lines are free text.
#   netlist       flow/netlist.tcl check seg_pair (make netlist-check): the committed view and the fresh netlist
#                 each missing, empty, cut at half, garbled.
#   schgen        flow/schgen.tcl check of vga_seg on a copy of its .sch: missing, empty, cut at half, garbled.
#   synth         digital::check_cells on trim's synthesized netlist: missing, empty, cut at half, garbled.
#   pnr           digital::check_pnr on trim's figures (missing, empty, cut at half, garbled) and router report
#                 (missing, garbled; the twin's is empty: the block routes clean).
#   summary       flow/verdict_lines.tcl (make's sign-off summaries) on a report: missing, empty, cut at half, its
#                 VERDICT line cut before its state, its VERDICT line garbled (no VERDICT line left).
# "Cut at half": the first half of the bytes. "Garbled": the line `garbled line 1.0 of no format` inserted after the
# middle line (of the entries, where the file has comments above them), or what the case says.
#   tclsh tests/test_garbled.tcl      (a step of make test, after pnr, layout, drc, lvs, guard, pex; 6 s on this machine)
# One VERDICT line per gate and case (tests/lib.tcl); exit 1 on any miss.
set top [file normalize [file join [file dirname [info script]] ..]]
# judged in the full form, as tests/test_spec_gates.tcl does: CI's short form would judge fewer corners
unset -nocomplain env(CI)
foreach f {drc_magic drc_klayout lvs pex verdict digital sta} { source [file join $top flow $f.tcl] }
source [file join $top hand hand.tcl]
set signoff::quiet 1
set test_name garbled
source [file join $top tests lib.tcl]

set work [file join $top build test garbled]
file delete -force $work
file mkdir $work
set t0 [clock milliseconds]
set garbled_line "garbled line 1.0 of no format"

proc slurp {path} { set fh [open $path rb]; set d [read $fh]; close $fh; return $d }
proc spit {path data} { file mkdir [file dirname $path]; set fh [open $path wb]; puts -nonewline $fh $data; close $fh; return $path }
# DATA cut at its middle, inside a line: a cut that fell just after a newline would leave a whole, shorter file, which
# no reader can tell from a record with fewer lines (the case would then depend on where the middle falls).
proc cut {data} {
    set end [expr {[string length $data] / 2 - 1}]
    while {$end > 0 && [string index $data $end] eq "\n"} { incr end -1 }
    string range $data 0 $end
}
# DATA with LINE inserted after its middle line; with SKIP, the lines matching it (comments) do not count.
proc garble {data {line ""} {skip ""}} {
    if {$line eq ""} { set line $::garbled_line }
    set lines [split $data \n]
    set idx {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {$skip eq "" || ![regexp $skip [lindex $lines $i]]} { lappend idx $i }
    }
    set at [lindex $idx [expr {[llength $idx] / 2}]]
    return [join [linsert $lines [expr {$at + 1}] $line] \n]
}
# The copies of SRC under DIR: name -> path for twin, missing (no file), empty, truncated and garbled (the text
# GARBLED, or the default garbling). Each has the file name of SRC, in a folder of its own.
proc variants {src dir {garbled ""}} {
    set data [slurp $src]
    set name [file tail $src]
    if {$garbled eq ""} { set garbled [garble $data] }
    set out [dict create missing [file join $dir missing $name]]
    foreach {case d} [list twin $data empty "" truncated [cut $data] garbled $garbled] {
        dict set out $case [spit [file join $dir $case $name] $d]
    }
    return $out
}
# One case: its verdict line, PASS when the judge said WANT. GOT: PASS, FAIL or ERROR (the judge broke: a crash, no
# verdict of its own), which is a miss whatever was wanted: a judge must say why it fails.
proc case {gate name want got detail} {
    set ok [expr {$want eq $got}]
    group "$gate $name" [expr {$ok ? {} : [list "want $want, got $got: $detail"]}]
}
proc need {path} {
    if {![file exists $path]} { error "no [files::rel $path]: the step that makes it did not run" }
    return $path
}
# Runs CMD (a Tcl body) of one gate; a missing input of the test itself is a miss of every case of the gate.
proc gate {name body} {
    if {[catch {uplevel 1 $body} err]} { group "$name inputs" [list $err] }
}

# --- Magic DRC: the log of make drc's run ------------------------------------------------------------------------
gate drc_magic {
    set log [need [signoff::path build signoff drc_magic ladder_unit drc.log]]
    set data [slurp $log]
    set v [variants $log [file join $work drc_magic] [regsub -line {^(DRC_COUNT .*)$} $data "\\1\n$garbled_line"]]
    foreach c {twin missing empty truncated garbled} {
        lassign [drc_magic::judge ladder_unit [dict get $v $c] [file join $work drc_magic $c.txt]] ok count
        case drc_magic $c [expr {$c eq "twin" ? "PASS" : "FAIL"}] [expr {$ok ? "PASS" : "FAIL"}] \
            [lindex [split [signoff::read_file [file join $work drc_magic $c.txt]] \n] 0]
    }
}

# --- KLayout DRC: report database and log of make drc's run ------------------------------------------------------
gate drc_klayout {
    set rdb [need [signoff::path build reports drc_klayout_ladder_unit.lyrdb]]
    set log [need [signoff::path build reports drc_klayout_ladder_unit.klayout_log]]
    set d [file join $work drc_klayout]
    set rv [variants $rdb [file join $d rdb]]
    # the deck with feol off: no front-end rule among the categories
    set text [slurp $rdb]
    dict set rv no_feol [spit [file join $d rdb no_feol ladder_unit.lyrdb] \
        [regsub -all {<category>\s*<name>poly[^<]*</name>\s*<description>[^<]*</description>\s*<categories>\s*</categories>\s*</category>\s*} $text ""]]
    set lv [variants $log [file join $d log]]
    dict set lv no_report_line [spit [file join $d log no_report_line [file tail $log]] \
        [regsub -line {^Writing report database: .*\n} [slurp $log] ""]]
    set cases {}
    foreach c {twin missing empty truncated garbled no_feol} { lappend cases rdb_$c [dict get $rv $c] [dict get $lv twin] }
    foreach c {missing empty truncated no_report_line} { lappend cases log_$c [dict get $rv twin] [dict get $lv $c] }
    foreach {c r l} $cases {
        set report [file join $d $c.txt]
        lassign [drc_klayout::judge ladder_unit $r $l $report] ok count
        case drc_klayout $c [expr {$c eq "rdb_twin" ? "PASS" : "FAIL"}] [expr {$ok ? "PASS" : "FAIL"}] \
            [lindex [split [signoff::read_file $report] \n] 0]
    }
}

# --- LVS: netgen's JSON, report and console log of make lvs's run ------------------------------------------------
gate lvs {
    set base [signoff::path build reports lvs_ladder_unit]
    set d [file join $work lvs]
    set jv [variants [need $base.json] [file join $d json]]
    # a line of words alone: tcllib's json2dict reads past it
    dict set jv garbled_words [spit [file join $d json garbled_words lvs_ladder_unit.json] \
        [garble [slurp $base.json] "garbled line of no format"]]
    set ov [variants [need $base.out] [file join $d out]]
    dict set ov no_final [spit [file join $d out no_final lvs_ladder_unit.out] \
        [regsub -line {^Final result:.*$} [slurp $base.out] ""]]
    set gv [variants [need $base.netgen_log] [file join $d log]]
    set J [dict get $jv twin]; set O [dict get $ov twin]; set L [dict get $gv twin]
    set cases [list twin $J $O $L]
    foreach c {missing empty truncated garbled garbled_words} { lappend cases json_$c [dict get $jv $c] $O $L }
    foreach c {missing empty truncated no_final} { lappend cases out_$c $J [dict get $ov $c] $L }
    foreach c {missing truncated} { lappend cases log_$c $J $O [dict get $gv $c] }
    foreach {c j o l} $cases {
        lassign [lvs::judge_files ladder_unit $j $o $l [file join $d $c.txt]] ok reason
        case lvs $c [expr {$c eq "twin" ? "PASS" : "FAIL"}] [expr {$ok ? "PASS" : "FAIL"}] $reason
    }
}

# --- guard: the GDS of make layout, read by flow/guard.py ----------------------------------------------------------
gate guard {
    set gds [need [signoff::path build gds lvga_n2.gds]]
    set data [slurp $gds]
    set mid [expr {[string length $data] / 2}]
    set v [variants $gds [file join $work guard] \
        [string cat [string range $data 0 [expr {$mid - 1}]] "\x00\x08garbled\n" [string range $data $mid end]]]
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    foreach c {twin missing empty truncated garbled} {
        set rc [catch {exec $python [file join $top flow guard.py] [dict get $v $c] lvga_n2 ladder_unit \
                           [file join $work guard $c.txt] 2>@1} out]
        set state [lindex [regexp -inline {VERDICT guard \S+ (PASS|FAIL)} $out] 1]
        set got [expr {$state eq "" || ($state eq "PASS") == $rc ? "ERROR" : $state}]
        case guard $c [expr {$c eq "twin" ? "PASS" : "FAIL"}] $got [lindex [split $out \n] end]
    }
}

# --- PEX: the extracted netlist of make pex against the schematic netlist -----------------------------------------
gate pex {
    set ref [need [signoff::path build netlist lvga_n2.spice]]
    set v [variants [need [signoff::path build pex lvga_n2.spice]] [file join $work pex]]
    foreach c {twin missing empty truncated garbled} {
        lassign [pex::judge lvga_n2 $ref [dict get $v $c] [file join $work pex $c.txt]] ok detail
        case pex $c [expr {$c eq "twin" ? "PASS" : "FAIL"}] [expr {$ok ? "PASS" : "FAIL"}] $detail
    }
}

# --- spec verdicts: a result file of tb_lvga_n2_ac at sch/tt ---------------------------------------------------------
gate spec {
    set src [file join $top tests cases spec_good sch tb_lvga_n2_ac tt.txt]
    set data [slurp $src]
    set row [lindex [lmap r [spec::rows] {if {[dict get $r bench] eq "tb_lvga_n2_ac" && "sch" in [spec::row_views $r] &&
        "tt" in [spec::row_corners $r]} {set r} else continue}] 0]
    if {$row eq ""} { error "no sch row of tb_lvga_n2_ac at tt" }
    set cases [list twin $data empty "" truncated [cut $data] garbled [garble $data "" {^#}] \
        not_key_value [garble $data "%% 1.0" {^#}] key_twice [garble $data "idd_ua 99.9" {^#}]]
    foreach {c text} [concat $cases missing {}] {
        set dir [file join $work spec $c]
        if {$c ne "missing"} { spit [file join $dir sch tb_lvga_n2_ac tt.txt] $text }
        set r [verdict::judge_file $row sch tt $dir]
        case spec $c [expr {$c eq "twin" ? "PASS" : "FAIL"}] [dict get $r status] "[dict get $row id]: [dict get $r why]"
    }
}

# --- the unmet list: flow/unmet.tcl on copies of the two records ----------------------------------------------------
gate unmet {
    set script [file join $top flow unmet.tcl]
    set results [file join $work unmet results]
    file mkdir $results
    set mv [variants [spec::path misses.tsv] [file join $work unmet misses] [garble [slurp [spec::path misses.tsv]] "" {^#}]]
    set uv [variants [spec::path unbuilt.tsv] [file join $work unmet unbuilt] [garble [slurp [spec::path unbuilt.tsv]] "" {^#}]]
    set cases [list twin [dict get $mv twin] [dict get $uv twin]]
    foreach c {missing empty truncated garbled} {
        lappend cases misses_$c [dict get $mv $c] [dict get $uv twin] unbuilt_$c [dict get $mv twin] [dict get $uv $c]
    }
    foreach {c m u} $cases {
        lassign [run $script -results $results -misses $m -unbuilt $u] status out
        set got [expr {$status == 0 && [regexp -line {^unmet: \d+ } $out] ? "PASS" :
                       ($status == 1 && [string match "*cannot make the list*" $out] ? "FAIL" : "ERROR")}]
        case unmet $c [expr {$c eq "twin" ? "PASS" : "FAIL"}] $got "exit $status: [lindex [split [string trim $out] \n] end]"
    }
}

# --- the release gate: flow/release.tcl in scratch trees ----------------------------------------------------------
# git in the scratch trees reads no user or system configuration (no signing, no hooks of the host)
set env(GIT_CONFIG_GLOBAL) /dev/null
set env(GIT_CONFIG_NOSYSTEM) 1
# A scratch tree NAME: flow/ of the working tree, a spec of two rows (gain met; idd a miss judged out of reach, its
# three attempts recorded), one built entry of the unbuilt record (a document that exists), a block with a
# schematic, a layout generator and the two benches (never run), the results; then the file PATH of it (relative)
# made missing, empty, truncated or garbled (ACTION).
proc release_tree {name {path ""} {action ""}} {
    global work top
    set dir [file join $work release $name]
    file mkdir $dir
    file copy [file join $top flow] [file join $dir flow]
    write [file join $dir README.md] [list "scratch tree of tests/test_garbled.tcl"]
    write [file join $dir spec spec.tsv] [list [join {id kind block figure unit min max bench measure corners views} \t] \
        [join {gain binding blk {gain of the block} dB 10 {} tb_a gain_db all sch} \t] \
        [join {idd binding blk {supply current} uA {} 150 tb_b idd_ua all sch} \t]]
    write [file join $dir spec corners.tsv] [list [join {id fet rc temp vdd note} \t] [join {tt tt tt 27 1.80 nominal} \t]]
    write [file join $dir spec conditions.tsv] [list [join {name value unit note} \t] [join {ci_pex_corners tt list {CI short form}} \t]]
    write [file join $dir spec misses.tsv] [list [join {id view corner seed figure state reason run attempts} \t] \
        [join {idd sch tt - 150.1 out-of-reach {out of reach for the test} {tests/test_garbled.tcl}
            {tried a: 150.3 | tried b: 150.2 | tried c: 150.1}} \t]]
    write [file join $dir spec unbuilt.tsv] [list [join {item kind block what built_when reason} \t] \
        [join {readme document blk {a readme} file:README.md {written with the tree}} \t]]
    write [file join $dir cells blk blk.sch] [list "v {xschem version=3.4.7 file_version=1.2}"]
    write [file join $dir cells blk blk.tcl] [list "namespace eval blk {}" "proc blk::draw {{params {}}} {}"]
    foreach {b key value} {tb_a gain_db 12.5 tb_b idd_ua 150.1} {
        write [file join $dir cells blk $b.spice] [list "* $b: a bench of the scratch tree (never run)" ".end"]
        write [file join $dir cells blk $b.tcl] [list "namespace eval $b {}" "proc ${b}::post {lines ref} { return {} }"]
        write [file join $dir results sch $b tt.txt] [list "bench $b" "view sch" "corner tt" "fet tt" "rc tt" "temp 27" \
            "vdd 1.80" "seed 0" "netlist build/netlist/blk.spice" "status ok" "$key $value" "sim_s 0.0"]
    }
    if {$path ne ""} {
        set f [file join $dir $path]
        switch -- $action {
            missing   { file delete $f }
            empty     { spit $f "" }
            truncated { spit $f [cut [slurp $f]] }
            garbled   { spit $f [garble [slurp $f]] }
        }
    }
    exec git -C $dir init -q
    exec git -C $dir add -A
    exec git -C $dir -c user.name=garbled -c user.email=garbled@example.invalid commit -q -m "scratch tree"
    return $dir
}
gate release {
    set cases {twin {} {}}
    foreach {what path} {misses spec/misses.tsv unbuilt spec/unbuilt.tsv result results/sch/tb_a/tt.txt} {
        foreach a {missing empty truncated garbled} { lappend cases ${what}_$a $path $a }
    }
    foreach {c path action} $cases {
        set dir [release_tree $c $path $action]
        set status 0
        if {[catch {exec [info nameofexecutable] [file join $dir flow release.tcl] v-test -results [file join $dir results] 2>@1} out opts]} {
            set status [expr {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : -1}]
        }
        set tags [exec git -C $dir tag -l]
        set got [expr {$status == 0 && [regexp -line {^release: tagged v-test$} $out] && $tags eq "v-test" ? "PASS" :
                       ($status == 1 && [regexp -line {^release: refused} $out] && $tags eq "" ? "FAIL" : "ERROR")}]
        case release $c [expr {$c eq "twin" ? "PASS" : "FAIL"}] $got "exit $status, tags {$tags}: [string map {\n { | }} $out]"
    }
}

# --- hand-check: the committed note against a fresh one -----------------------------------------------------------
gate hand {
    set note [file join $top docs hand-analysis.md]
    set fresh [slurp $note]
    set v [variants $note [file join $work hand]]
    # inside the run-time table (a marked span of lines): after its first row of benches
    set at [string first "<!--v-->\n|" $fresh]
    if {$at < 0} { error "no marked run-time table in the note" }
    set rows [split [string range $fresh $at end] \n]
    dict set v garbled_in_span [spit [file join $work hand garbled_in_span hand-analysis.md] [string cat \
        [string range $fresh 0 [expr {$at - 1}]] [join [linsert $rows 4 $garbled_line] \n]]]
    foreach c {twin missing empty truncated garbled garbled_in_span} {
        set diff [hand::check_note [dict get $v $c] $fresh]
        case hand $c [expr {$c eq "twin" ? "PASS" : "FAIL"}] [expr {$diff eq "" ? "PASS" : "FAIL"}] $diff
    }
}

# --- plots: flow/plot.tcl on a tree of results of real benches ----------------------------------------------------
gate plots {
    set cases_dir [file join $top tests cases plots_results sch]
    set curve [dict get [spec::read_result [file join $cases_dir tb_case_sweep tt.txt]] curve_gain_db_vs_vc]
    set samples [dict get [spec::read_result [file join $cases_dir tb_case_mc tt.txt]] samples_step_db]
    set tree [file join $work plots twin]
    write_result $tree sch tb_lvga_n2_sweep tt [dict create curve_gain_db_vs_vc $curve]
    write_result $tree sch tb_lvga_n2_mc tt [dict create samples_step_db $samples]
    set file [verdict::result_path sch tb_lvga_n2_sweep tt $tree]
    set data [slurp $file]
    set trees [list twin $tree missing [file join $work plots no_such_folder]]
    file mkdir [file join $work plots no_key sch tb_lvga_n2_ac]
    file copy [file join $top tests cases spec_good sch tb_lvga_n2_ac tt.txt] [file join $work plots no_key sch tb_lvga_n2_ac]
    lappend trees no_plottable_key [file join $work plots no_key]
    foreach {c text} [list empty_file "" truncated [cut $data] garbled [garble $data]] {
        set d [file join $work plots $c]
        file copy $tree $d
        spit [verdict::result_path sch tb_lvga_n2_sweep tt $d] $text
        lappend trees $c $d
    }
    foreach {c d} $trees {
        lassign [run [file join $top flow plot.tcl] -results $d -o [file join $work plots out_$c]] status out
        set pngs [glob -nocomplain -directory [file join $work plots out_$c] *.png]
        set got [expr {$status == 0 && [llength $pngs] == 2 ? "PASS" : ($status == 1 ? "FAIL" : "ERROR")}]
        case plots $c [expr {$c eq "twin" ? "PASS" : "FAIL"}] $got "exit $status, [llength $pngs] PNG: [lindex [split [string trim $out] \n] end]"
    }
}

# --- STA and SDC: the block's routed netlist timed with copies of its SPEF and SDC -------------------------------
gate sta {
    set spef [need [signoff::path build digital trim trim.nom.spef]]
    set sdcfile [file join $work sta trim.sdc]
    files::write $sdcfile [sdc::text]
    set d [file join $work sta]
    set sv [variants $spef [file join $d spef]]
    set cv [variants $sdcfile [file join $d sdc]]
    set cases [list twin [dict get $sv twin] [dict get $cv twin]]
    foreach c {missing empty truncated garbled} {
        lappend cases spef_$c [dict get $sv $c] [dict get $cv twin] sdc_$c [dict get $sv twin] [dict get $cv $c]
    }
    foreach {c s f} $cases {
        set rc [catch {sta::run sta_trim pex tt -spef $s -sdc $f -rundir [file join $d run_$c] \
                           -result [file join $d result_$c tt.txt]} err]
        # a failed run says why (sta: ...; one that ran leaves what it measured as tt.failed); any other error is a
        # crash
        set got [expr {!$rc ? "PASS" : ([string match "sta: *" $err] && ([string match *missing $c] ||
                                         [file exists [file join $d result_$c tt.failed]]) ? "FAIL" : "ERROR")}]
        case sta $c [expr {$c eq "twin" ? "PASS" : "FAIL"}] $got [string range $err 0 300]
    }
    # the twin's run folder: its log and the SDC OpenSTA wrote back
    set covered [dict keys [sta::cq_benches trim tt [timing::liberty_file [dict get [cells::conditions sta_trim pex tt] liberty]]]]
    set log [need [file join $d run_twin sta.log]]
    set text [slurp $log]
    set lv [variants $log [file join $d log] [regsub -line {^(PATH max .*)$} $text "PATH max garbled\n\\1"]]
    dict set lv no_min_report [spit [file join $d log no_min_report sta.log] [regsub -line {^REPORT min$} $text ""]]
    foreach c {twin missing empty truncated garbled no_min_report} {
        set errs [sta::log_file_errors [dict get $lv $c] $covered]
        case sta_log $c [expr {$c eq "twin" ? "PASS" : "FAIL"}] [expr {[llength $errs] ? "FAIL" : "PASS"}] [join $errs {; }]
    }
    set bv [variants [need [file join $d run_twin back.sdc]] [file join $d back]]
    foreach c {twin missing empty truncated garbled} {
        if {[catch {sdc::errors [dict get $bv $c]} errs]} { set errs [list "error: $errs"] }
        case sdc $c [expr {$c eq "twin" ? "PASS" : "FAIL"}] [expr {[llength $errs] ? "FAIL" : "PASS"}] [join $errs {; }]
    }
}

# --- netlist-check and schgen: the committed views against fresh ones ----------------------------------------------
gate netlist {
    set fresh [need [signoff::path build netlist seg_pair.spice]]
    set view [file join $top cells seg_pair seg_pair.spice]
    set vv [variants $view [file join $work netlist view]]
    set fv [variants $fresh [file join $work netlist fresh]]
    set cases [list twin [dict get $fv twin] [dict get $vv twin]]
    foreach c {missing empty truncated garbled} {
        lappend cases view_$c [dict get $fv twin] [dict get $vv $c] fresh_$c [dict get $fv $c] [dict get $vv twin]
    }
    foreach {c f w} $cases {
        lassign [run [file join $top flow netlist.tcl] check seg_pair $f $w] status out
        set state [lindex [regexp -inline -line {^VERDICT netlist seg_pair (PASS|FAIL)} $out] 1]
        set got [expr {$state eq "" || ($state eq "PASS") != ($status == 0) ? "ERROR" : $state}]
        case netlist $c [expr {$c eq "twin" ? "PASS" : "FAIL"}] $got $out
    }
}
gate schgen {
    set gen [file join $top cells vga_seg vga_seg_sch.tcl]
    set v [variants [file join $top cells vga_seg vga_seg.sch] [file join $work schgen]]
    foreach c {twin missing empty truncated garbled} {
        set dir [file dirname [dict get $v $c]]
        file mkdir $dir
        file copy -force [file join $top cells vga_seg vga_seg.sym] $dir
        lassign [run [file join $top flow schgen.tcl] check $gen $dir] status out
        set state [lindex [regexp -inline -line {^VERDICT schgen vga_seg (PASS|FAIL|ERROR)} $out] 1]
        set got [expr {$state eq "" || ($state eq "PASS") != ($status == 0) ? "ERROR" : $state}]
        case schgen $c [expr {$c eq "twin" ? "PASS" : "FAIL"}] $got $out
    }
}

# --- the digital block's checks: synthesis and place and route --------------------------------------------------
gate synth {
    set v [variants [need [signoff::path build digital trim trim.syn.v]] [file join $work synth]]
    foreach c {twin missing empty truncated garbled} {
        set report [file join $work synth $c.txt]
        set ok [digital::check_cells [dict get $v $c] trim $report]
        case synth $c [expr {$c eq "twin" ? "PASS" : "FAIL"}] [expr {$ok ? "PASS" : "FAIL"}] \
            [lindex [split [signoff::read_file $report] \n] 0]
    }
}
gate pnr {
    set dir [signoff::path build digital trim pnr]
    set fv [variants [need [file join $dir pnr_report.txt]] [file join $work pnr figures]]
    set drc [need [file join $dir route_drc.rpt]]
    set rv [variants $drc [file join $work pnr drc] [garble "[slurp $drc]\n"]]
    set cases [list twin [dict get $fv twin] [dict get $rv twin]]
    foreach c {missing empty truncated garbled} { lappend cases figures_$c [dict get $fv $c] [dict get $rv twin] }
    foreach c {missing garbled} { lappend cases drc_$c [dict get $fv twin] [dict get $rv $c] }
    foreach {c f r} $cases {
        set report [file join $work pnr $c.txt]
        set ok [digital::check_pnr trim $f $r $report]
        case pnr $c [expr {$c eq "twin" ? "PASS" : "FAIL"}] [expr {$ok ? "PASS" : "FAIL"}] \
            [lindex [split [signoff::read_file $report] \n] 0]
    }
}

# --- make's sign-off summaries: flow/verdict_lines.tcl on a report ----------------------------------------------
gate summary {
    set report [need [file join $work drc_magic twin.txt]]
    set data [slurp $report]
    set v [variants $report [file join $work summary] [regsub {^VERDICT} $data "VERDIKT"]]
    dict set v verdict_cut [spit [file join $work summary verdict_cut twin.txt] [string range $data 0 [string first " PASS" $data]]]
    foreach c {twin missing empty truncated verdict_cut garbled} {
        lassign [run [file join $top flow verdict_lines.tcl] [dict get $v $c]] status out
        case summary $c [expr {$c eq "twin" ? "PASS" : "FAIL"}] [expr {$status ? "FAIL" : "PASS"}] $out
    }
}

puts "test_garbled: [expr {$misses ? "$misses miss(es)" : "all cases as they must be"}] ([expr {[clock milliseconds] - $t0}] ms)"
exit [expr {$misses > 0}]
