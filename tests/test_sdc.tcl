# test_sdc.tcl: the timing of the digital blocks against spec/timing.tsv and the spec rows, and the cases that prove
# each of its gates bites.
#   tclsh tests/test_sdc.tcl        (a step of make test; needs the kit, OpenSTA and ngspice; about half a minute)
# One corner failing alone (group one_corner, about 10 s): for each view and each kind (setup, hold) one SDC for
# every corner makes the corner of least slack miss by 1 ps (or, its twin, meet by 1 ps) while the others keep their
# margin; the slack rows judged over every corner and view (verdict::row_checks) fail that one item alone, and
# nothing in the twin.
# What the flow really used is read back, not taken from its inputs: the SDC OpenSTA writes back, the library it
# reports loading, the temperature and supply it reports timing at, and the path type of its setup and hold reports;
# the clock-to-Q benches' headers and Liberty. Runs on tests/cases/sta_tiny (a netlist synthesized by Yosys: two
# dfrtp_1, one dfstp_1 and a mux, and a SPEF of a star per net written here) with the bench sta_trim's conditions; only the check of
# OpenSTA's messages also reads the block's own routed runs (make poststa, run before it by tests/run.tcl), whose
# physical-only cells give the warnings the allow-list of flow/sta.tcl names. One VERDICT line per group
# (tests/lib.tcl); exits 1 on any miss.
set top [file normalize [file join [file dirname [info script]] ..]]
set test_name sdc
source [file join $top tests lib.tcl]

if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) sky130A libs.ref]]} {
    puts "nokit: no sky130A kit at \$PDK_ROOT ([expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : {unset}}])"
    group kit [list "nokit: no sky130A kit at \$PDK_ROOT"]
    exit 1
}
source [file join $top flow sta.tcl]
source [file join $top flow bench.tcl]
source [file join $top flow verdict.tcl]

set work [file join $top build test sdc]
file delete -force $work
file mkdir $work
set case_dir [file join $top tests cases sta_tiny]
set case_netlist [file join $case_dir sta_tiny.v]
set case_spef [file join $work sta_tiny.spef]
set bench sta_trim
# the clock-to-Q benches of the block: every bench of cells/trim/ whose DUT is a kit cell
set cq_benches [lmap b [cells::benches] {
    set i [cells::bench $b]
    if {[dict get $i block] eq [cells::bench_block $bench] && [dict get $i kit_cell] ne ""} {set b} else continue
}]

proc write_file {path text} { files::write $path $text; return $path }
# The case's SPEF, written here (no SPEF is committed): a star of wire per net of the netlist, its centre node
# <net>:1 of 1 fF reached from the driver (an input port or a cell output) through 20 Ohm, each load (a cell input,
# an output port) of 2 fF beyond 40 Ohm. Pin directions from the Liberty.
proc star_spef {netlist_v libfile path} {
    set n [digital::read_netlist $netlist_v]
    set lib [liberty::cells $libfile [lmap i [dict get $n insts] {lindex $i 1}]]
    set drivers [dict create]
    set loads [dict create]
    foreach p [dict get $n ports] {
        if {[dict get $n dirs $p] eq "input"} { dict set drivers $p [list "*P $p I" $p] }
    }
    foreach i [dict get $n insts] {
        lassign $i inst cell conns
        dict for {pin net} $conns {
            set dir [dict get $lib $cell pins $pin dir]
            set conn [list "*I $inst:$pin [expr {$dir eq "output" ? "O" : "I"}] *D $cell" $inst:$pin]
            if {$dir eq "output"} { dict set drivers $net $conn } else { dict lappend loads $net $conn }
        }
    }
    foreach p [dict get $n ports] {
        if {[dict get $n dirs $p] eq "output"} { dict lappend loads $p [list "*P $p O" $p] }
    }
    set out [list {*SPEF "IEEE 1481-1998"} "*DESIGN \"[dict get $n module]\"" {*DATE "written by tests/test_sdc.tcl"} \
        {*VENDOR "iprssi_tile"} {*PROGRAM "star_spef"} {*VERSION "1"} {*DESIGN_FLOW "PIN_CAP NONE"} \
        {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]} {*T_UNIT 1 NS} {*C_UNIT 1 PF} {*R_UNIT 1 OHM} \
        {*L_UNIT 1 HENRY} "" {*PORTS}]
    foreach p [dict get $n ports] { lappend out "$p [expr {[dict get $n dirs $p] eq "input" ? "I" : "O"}]" }
    dict for {net drv} $drivers {
        set ld [expr {[dict exists $loads $net] ? [dict get $loads $net] : {}}]
        lappend out "" "*D_NET $net [format %.4f [expr {0.001 + 0.002 * [llength $ld]}]]" "*CONN" [lindex $drv 0]
        foreach l $ld { lappend out [lindex $l 0] }
        lappend out "*CAP" "1 $net:1 0.001"
        set k 1
        foreach l $ld { lappend out "[incr k] [lindex $l 1] 0.002" }
        lappend out "*RES" "1 [lindex $drv 1] $net:1 20"
        set k 1
        foreach l $ld { lappend out "[incr k] $net:1 [lindex $l 1] 40" }
        lappend out "*END"
    }
    files::write $path "[join $out \n]\n"
    return $path
}

proc near {a b {tol 1e-6}} { expr {[string is double -strict $a] && [string is double -strict $b] && abs($a - $b) <= $tol * max(1.0, abs($b))} }

# One STA run of the case; returns {ok result-dict error}: the result of a failed run is its .failed file.
proc sta_case {name view corner args} {
    global work bench case_netlist case_spef
    set result [file join $work results $name $view $bench $corner.txt]
    set ok [expr {![catch {sta::run $bench $view $corner -netlist $case_netlist -top sta_tiny -spef $case_spef \
        -rundir [file join $work runs $name $view $corner] -result $result {*}$args} err]}]
    set file [expr {$ok ? $result : "[file rootname $result].failed"}]
    set res [expr {[file exists $file] ? [spec::read_result $file] : {}}]
    return [list $ok $res [expr {$ok ? "" : $err}]]
}

star_spef $case_netlist [timing::liberty_file [timing::value liberty tt]] $case_spef

# --- the table: each corner the timed rows use has its Liberty and RC corner, and the Liberty is what it says ----
# rows: rows of spec/timing.tsv; returns the misses.
proc table_errors {rows corners} {
    set errs {}
    set get [dict create]
    foreach r $rows { dict set get [dict get $r name],[dict get $r corner] [dict get $r value] }
    # slow FETs with the largest RC, fast with the smallest: a swap would time setup or hold on the wrong side
    set rc_of {tt nom ss max ff min}
    foreach c $corners {
        set fet [dict get [spec::corner $c] fet]
        foreach k {liberty lib_temp lib_vdd rc} {
            if {![dict exists $get $k,$c]} { lappend errs "corner $c: no $k in spec/timing.tsv"; continue }
        }
        if {![dict exists $get liberty,$c] || ![dict exists $get rc,$c]} continue
        set name [dict get $get liberty,$c]
        if {[catch {timing::liberty_file $name} lib]} { lappend errs "corner $c: $lib"; continue }
        if {![string match *__${fet}_* $name]} { lappend errs "corner $c (fet $fet): Liberty $name is of another process corner" }
        foreach {attr key} {nom_temperature lib_temp nom_voltage lib_vdd} {
            set v [liberty::attr $lib $attr]
            if {![dict exists $get $key,$c] || ![near $v [dict get $get $key,$c]]} {
                lappend errs "corner $c: $name has $attr $v, the table [expr {[dict exists $get $key,$c] ? [dict get $get $key,$c] : {none}}]"
            }
        }
        if {[liberty::attr $lib default_operating_conditions] ne [string range $name [string first __ $name]+2 end]} {
            lappend errs "corner $c: $name operates at [liberty::attr $lib default_operating_conditions]"
        }
        foreach {attr want} {time_unit 1ns} {
            if {[liberty::attr $lib $attr] ne $want} { lappend errs "corner $c: $name has $attr [liberty::attr $lib $attr], figures assume $want" }
        }
        set rc [dict get $get rc,$c]
        if {$rc ne [dict get $rc_of $fet]} { lappend errs "corner $c (fet $fet): RC corner $rc, not [dict get $rc_of $fet]" }
        set rules [file join $::env(PDK_ROOT) sky130A libs.tech openlane rules.openrcx.sky130A.$rc.calibre]
        if {![file exists $rules]} { lappend errs "corner $c: no openrcx rules for RC corner $rc" }
    }
    return $errs
}

set timed_corners {}
foreach r [spec::rows] {
    if {[dict get $r bench] in [concat $bench $cq_benches]} { lappend timed_corners {*}[spec::row_corners $r] }
}
set timed_corners [lsort -unique $timed_corners]
set trows [timing::rows]
group table [expr {[llength $timed_corners] ? [table_errors $trows $timed_corners] : [list "no spec row names $bench or any of $cq_benches"]}]

# the table check bites: an RC corner swapped between ss_hot and ff_cold, a Liberty of another corner, a wrong
# temperature
set errs {}
foreach {what from to} {
    rc_swap         {rc ss_hot max}         {rc ss_hot min}
    liberty_corner  {liberty ss_hot sky130_fd_sc_hd__ss_100C_1v60} {liberty ss_hot sky130_fd_sc_hd__ff_n40C_1v95}
    temperature     {lib_temp tt 25}        {lib_temp tt 27}
    supply          {lib_vdd ff_cold 1.95}  {lib_vdd ff_cold 1.98}
} {
    lassign $from n c v
    lassign $to - - w
    set made [lmap r $trows {
        if {[dict get $r name] eq $n && [dict get $r corner] eq $c} { dict set r value $w }
        set r
    }]
    if {![llength [table_errors $made $timed_corners]]} { lappend errs "case $what: $n $c = $w not flagged" }
}
group table_cases $errs

# --- the SDC as written from the table --------------------------------------------------------------------------
set sdc_file [write_file [file join $work block.sdc] [sdc::text]]
group sdc_written [sdc::errors $sdc_file]

# --- STA of the case at every corner and view: what it read back ------------------------------------------------
set runs [dict create]
set errs {}
foreach view {sch pex} {
    foreach corner $timed_corners {
        lassign [sta_case good $view $corner] ok res err
        if {!$ok} { lappend errs "$view $corner: $err"; continue }
        dict set runs $view,$corner $res
        # the header against what the bench asks at this corner (the netlist is the case's)
        foreach e [verdict::header_errors $res $view $bench $corner] {
            if {![string match netlist=* $e] && ![string match spef=* $e]} { lappend errs "$view $corner header: $e" }
        }
        set rundir [file join $work runs good $view $corner]
        foreach e [sdc::errors [file join $rundir back.sdc]] { lappend errs "$view $corner SDC read back: $e" }
        set parsed [sta::parse_log [files::read [file join $rundir sta.log]]]
        if {[dict get $parsed libraries] ne [list [timing::value liberty $corner]]} {
            lappend errs "$view $corner: OpenSTA loaded [dict get $parsed libraries], the table pairs [timing::value liberty $corner]"
        }
        if {[lsort -unique [dict get $parsed path_types max]] ne "max" || [lsort -unique [dict get $parsed path_types min]] ne "min"} {
            lappend errs "$view $corner: path types of the setup / hold reports: [dict get $parsed path_types]"
        }
        if {$view eq "pex" && ![regexp -line {^read_spef } [files::read [file join $rundir sta.tcl]]]} {
            lappend errs "pex $corner: no SPEF read"
        }
        foreach k {setup_slack_ns hold_slack_ns} {
            if {![verdict::is_number [verdict::field $res $k nan]]} { lappend errs "$view $corner: $k not a number" }
        }
        set row [spec::row trim_cq_sta_xcheck]
        if {[verdict::judge [verdict::field $res [dict get $row measure] nan] $row] ne "PASS"} {
            lappend errs "$view $corner: OpenSTA's clock-to-Q differs from flow/liberty.tcl's by [dict get $res cq_sta_diff_pct] %"
        }
    }
}
group sta_runs $errs
puts "  slacks of the case (ns): [join [lmap k [lsort [dict keys $runs]] {format "%s setup %.4g hold %.4g" $k [dict get $runs $k setup_slack_ns] [dict get $runs $k hold_slack_ns]}] {; }]"

# The wires of the extracted view must count: each slack differs from the schematic view's at the same corner.
set errs {}
foreach corner $timed_corners {
    if {![dict exists $runs sch,$corner] || ![dict exists $runs pex,$corner]} continue
    if {[dict get $runs sch,$corner hold_slack_ns] == [dict get $runs pex,$corner hold_slack_ns]} {
        lappend errs "$corner: the SPEF changed no hold slack"
    }
}
group sta_spef $errs

# --- gates of the slack rows: a slack of -0.001 ns fails, +0.001 ns passes (setup and hold) --------------------
# The case SDC moves the clock period (setup) or the hold uncertainty (hold) by exactly the slack found plus or
# minus 1 ps: a slack moves one for one with either. The run itself must fail too (its SDC is not the table's).
proc sdc_with {changes} {
    set text [sdc::text]
    foreach {pattern replacement} $changes { set text [regsub -line -- $pattern $text $replacement] }
    return $text
}
set errs {}
set corner ss_hot
if {[dict exists $runs sch,$corner]} {
    set s [dict get $runs sch,$corner setup_slack_ns]
    set h [dict get $runs sch,$corner hold_slack_ns]
    set period [timing::ns clock_period]
    set unc [timing::ns uncertainty_hold]
    foreach {kind row past figure} [list \
        setup trim_setup_slack -0.001 [list {-period \S+} "-period [expr {$period - $s - 0.001}]"] \
        setup trim_setup_slack  0.001 [list {-period \S+} "-period [expr {$period - $s + 0.001}]"] \
        hold  trim_hold_slack  -0.001 [list {-hold \S+} "-hold [expr {$unc + $h + 0.001}]"] \
        hold  trim_hold_slack   0.001 [list {-hold \S+} "-hold [expr {$unc + $h - 0.001}]"]] {
        set f [write_file [file join $work cases ${kind}_$past.sdc] [sdc_with $figure]]
        lassign [sta_case ${kind}_$past sch $corner -sdc $f] ok res err
        set v [verdict::field $res ${kind}_slack_ns nan]
        set want [expr {$past < 0 ? "FAIL" : "PASS"}]
        if {![near $v $past 1e-3]} { lappend errs "$kind case: slack $v ns, made to be $past ns" }
        set got [verdict::judge $v [spec::row $row]]
        if {$got ne $want} { lappend errs "$kind slack $v ns judged $got by $row, want $want" }
        if {$ok} { lappend errs "$kind case: a run with an SDC off the table passed" }
    }
} else {
    lappend errs "no run at $corner to make the cases from"
}
group slack_cases $errs

# --- one corner failing alone: the slack rows judged over every corner and view (verdict::row_checks) ----------
# For each view and kind (setup, hold) the case's corner of least slack is made to miss by 1 ps and, in its twin, to
# meet by 1 ps, with ONE SDC for every corner (the period, or the hold uncertainty, moved by that corner's slack plus
# or minus 1 ps), so the other corners keep the margin they have over it. Each corner is run (OpenSTA, the case
# netlist); the figures of the runs are written under the header the verdict asks of sta_trim at that view and corner
# (the runs themselves fail, their SDC being off the table: slack_cases), the other view's from the good runs. The
# judge must fail exactly that (row, view, corner) in the case and nothing in its twin; the other slack row passes
# everywhere in both.
set slack_rows [lmap r [spec::rows] {if {[dict get $r bench] eq $bench && [dict get $r kind] ne "stretch"} {set r} else continue}]
# a results tree of every view and corner: FIGS dict view,corner -> result dict
proc sta_tree {dir figs} {
    global slack_rows bench
    file delete -force $dir
    dict for {vc res} $figs {
        lassign [split $vc ,] view corner
        set f [dict create]
        foreach r $slack_rows { dict set f [dict get $r measure] [verdict::field $res [dict get $r measure] nan] }
        write_result $dir $view $bench $corner $f
    }
}
# the (row view corner) the judge fails on DIR, judged in its full form (every corner of both views: CI's short form
# would judge the extracted view at ci_pex_corners only, spec::view_corners)
proc sta_fails {dir} {
    global slack_rows env
    set ci [expr {[info exists env(CI)] ? [list $env(CI)] : {}}]
    unset -nocomplain env(CI)
    set out {}
    foreach r $slack_rows {
        foreach c [verdict::row_checks $r {} $dir {}] {
            if {[verdict::state $c] eq "FAIL"} { lappend out [list [dict get $r id] [dict get $c view] [dict get $c corner]] }
        }
    }
    if {[llength $ci]} { set env(CI) [lindex $ci 0] }
    return [lsort $out]
}
set errs {}
set ncases 0
set judged_corners [lsort -unique [concat {*}[lmap r $slack_rows {spec::row_corners $r}]]]
if {[lsort [dict keys $runs]] ne [lsort [concat {*}[lmap v {sch pex} {lmap c $judged_corners {string cat $v , $c}}]]]} {
    lappend errs "the good runs ([lsort [dict keys $runs]]) are not every view and corner of the slack rows ($judged_corners)"
} else {
    sta_tree [file join $work one_corner good] $runs
    set f [sta_fails [file join $work one_corner good]]
    if {[llength $f]} { lappend errs "the good runs fail: $f" }
    foreach view {sch pex} {
        foreach kind {setup hold} {
            set fig ${kind}_slack_ns
            set worst [lindex [lsort -real -index 1 [lmap c $judged_corners {list $c [dict get $runs $view,$c $fig]}]] 0 0]
            set s [dict get $runs $view,$worst $fig]
            set next [lsort -real [lmap c $judged_corners {if {$c eq $worst} continue; dict get $runs $view,$c $fig}]]
            if {[lindex $next 0] - $s <= 0.002} {
                lappend errs "$view $kind: the corners' slacks ($s at $worst, $next) are too close to single one out"
                continue
            }
            foreach past {-0.001 0.001} {
                set change [expr {$kind eq "setup" ?
                    [list {-period \S+} "-period [expr {[timing::ns clock_period] - $s + $past}]"] :
                    [list {-hold \S+} "-hold [expr {[timing::ns uncertainty_hold] + $s - $past}]"]}]
                set name one_${view}_${kind}_$past
                set sdc [write_file [file join $work cases $name.sdc] [sdc_with $change]]
                set figs [dict filter $runs key "[expr {$view eq "sch" ? "pex" : "sch"}],*"]
                foreach c $judged_corners {
                    lassign [sta_case $name $view $c -sdc $sdc] ok res err
                    if {![dict size $res]} { lappend errs "$name $c: no figures ($err)"; continue }
                    dict set figs $view,$c $res
                }
                if {[dict size $figs] != 2 * [llength $judged_corners]} continue
                set v [dict get $figs $view,$worst $fig]
                if {![verdict::is_number $v] || abs($v - $past) > 1e-4} { lappend errs "$name: slack $v ns at $worst, made to be $past ns" }
                set tree [file join $work one_corner $name]
                sta_tree $tree $figs
                set got [sta_fails $tree]
                set want [expr {$past < 0 ? [list [list trim_${kind}_slack $view $worst]] : {}}]
                if {$got ne $want} { lappend errs "$name: the judge fails {$got}, want {$want}" }
                puts "  one corner: $view $kind slack $v ns at $worst ([join [lmap c $judged_corners {if {$c eq $worst} continue; format "%s %.4g" $c [dict get $figs $view,$c $fig]}] {, }]): [expr {[llength $got] ? "FAIL [join $got]" : "PASS"}]"
                incr ncases
            }
        }
    }
}
group "one_corner ($ncases cases)" $errs

# --- gates of the SDC: a derate, period, uncertainty, delay or load off the table fails, early and late swapped
# fails, a port left unconstrained fails --------------------------------------------------------------------------
set errs {}
foreach {what changes} [list \
    period_past      [list {-period \S+} "-period [expr {[timing::ns clock_period] + 0.001}]"] \
    derate_late      [list {-late \S+} "-late [expr {[timing::value derate_late] + 0.001}]"] \
    derate_early     [list {-early \S+} "-early [expr {[timing::value derate_early] - 0.001}]"] \
    derate_swapped   [list {-early \S+} "-early [timing::value derate_late]" {-late \S+} "-late [timing::value derate_early]"] \
    uncertainty      [list {-setup \S+} "-setup [expr {[timing::ns uncertainty_setup] - 0.001}]"] \
    input_delay_max  [list {-max \S+ -clock (\S+) \[all_inputs} "-max [expr {[timing::ns input_delay_max] - 0.001}] -clock \\1 \[all_inputs"] \
    output_delay_min [list {-min \S+ -clock (\S+) \[all_outputs} "-min [expr {[timing::ns output_delay_min] + 0.001}] -clock \\1 \[all_outputs"] \
    load             [list {-pin_load \S+} "-pin_load [expr {[timing::value output_load] * 1.01}]"] \
    transition       [list {^set_input_transition \S+} "set_input_transition [expr {[timing::ns input_transition] * 1.01}]"] \
    ideal_clock      [list {^set_propagated_clock.*$} ""] \
] {
    set f [write_file [file join $work cases sdc_$what.sdc] [sdc_with $changes]]
    if {[sdc::text] eq [files::read $f]} { lappend errs "case $what: the SDC was not changed"; continue }
    if {![llength [sdc::errors $f]]} { lappend errs "case $what: not flagged" }
}
# the derate swap through a whole run: OpenSTA's own write-back must show it and the run must fail
set f [write_file [file join $work cases run_derate_swapped.sdc] \
    [sdc_with [list {-early \S+} "-early [timing::value derate_late]" {-late \S+} "-late [timing::value derate_early]"]]]
lassign [sta_case derate_swapped sch tt -sdc $f] ok res err
if {$ok || ![string match *derate* $err]} { lappend errs "a run with early and late derates swapped: ok=$ok ($err)" }
# a port without its input delay in what OpenSTA wrote back
set back [files::read [file join $work runs good sch tt back.sdc]]
set cut [regsub -all -line {^set_input_delay .*get_ports \{sdi\}\]$} $back ""]
set f [write_file [file join $work cases back_no_sdi.sdc] $cut]
if {$cut eq $back || ![llength [sdc::coverage_errors $f {clk rst_n sdi ld} {sdo q}]]} { lappend errs "case no input delay on sdi: not flagged" }
if {[llength [sdc::coverage_errors [file join $work runs good sch tt back.sdc] {clk rst_n sdi ld} {sdo q}]]} {
    lappend errs "the good run's SDC flagged as uncovered"
}
group sdc_cases $errs

# --- gates of the corner pairing: the wrong Liberty for a corner fails (setup judged with the early, fast library;
# hold with the late, slow one); a report of the wrong path type or at the wrong temperature fails; a block with a
# flop no clock-to-Q bench checks fails ------------------------------------------------------------------------
set errs {}
foreach {corner wrong} {ss_hot sky130_fd_sc_hd__ff_n40C_1v95 ff_cold sky130_fd_sc_hd__ss_100C_1v60 tt sky130_fd_sc_hd__ss_100C_1v60} {
    lassign [sta_case wrong_lib_$corner sch $corner -liberty $wrong] ok res err
    if {$ok || ![string match "*libraries loaded*" $err]} { lappend errs "$corner timed with $wrong: ok=$ok ($err)" }
    set herrs [verdict::header_errors $res sch $bench $corner]
    if {![string match *liberty=* [join $herrs]]} { lappend errs "$corner timed with $wrong: the header check missed it ($herrs)" }
}
set log [files::read [file join $work runs good sch ss_hot sta.log]]
set swapped [string map {"Path Type: max" "Path Type: min" "Path Type: min" "Path Type: max"} $log]
set cond [timing::liberty_conditions ss_hot]
set libfile [timing::liberty_file [dict get $cond liberty]]
set covered [dict keys [sta::cq_benches [cells::bench_block $bench] ss_hot $libfile]]
proc log_errors {log} {
    global cond covered
    return [sta::run_errors [sta::parse_log $log] [dict get $cond liberty] [dict get $cond temp] [dict get $cond vdd] $covered]
}
set good_errs [log_errors $log]
if {[llength $good_errs]} { lappend errs "the good log flagged: $good_errs" }
if {![string match "*path type*" [join [log_errors $swapped]]]} { lappend errs "setup and hold reports of swapped path types not flagged" }
# every probed flop's conditions count: the last one reported at 125 C against a 100 C Liberty
set at [string last "T = 100.000000" $log]
set hot [string replace $log $at [expr {$at + 13}] "T = 125.000000"]
if {$at < 0 || ![string match "*timed at*" [join [log_errors $hot]]]} {
    lappend errs "a run reported at 125 C against a 100 C Liberty not flagged"
}
# a flop the block uses that no clock-to-Q bench checks: every flop of the case swapped for another drive strength
set flops [dict keys [sta::flops [sta::parse_log $log] $libfile]]
if {[lsort $flops] ne [lsort $covered]} { lappend errs "the case's flops ($flops) are not those the benches check ($covered)" }
set text [files::read $case_netlist]
foreach f $flops { set text [regsub -all "$f\\M" $text [regsub {_1$} $f _2]] }
set other [write_file [file join $work cases other_flops.v] $text]
set saved $case_netlist
set case_netlist $other
lassign [sta_case other_flops sch tt] ok res err
set case_netlist $saved
foreach f $flops {
    set f2 [regsub {_1$} $f _2]
    if {$ok || ![string match "*uses $f2 * which no clock-to-Q bench checks*" $err]} { lappend errs "a block with $f2: ok=$ok ($err)" }
}
group corner_cases $errs

# --- OpenSTA's messages: only the allowed warnings pass (the physical-only cells' black boxes of a routed netlist)
set errs {}
set tap $digital::tap_cell
set fill [lindex $digital::fillers end]
foreach {line want} [list \
    "Warning 198: x.v line 38, module $fill not found. Creating black box for FILLER_0_59." allowed \
    "Warning 198: x.v line 105, module $tap not found. Creating black box for TAP_TAPCELL_ROW_0_0." allowed \
    "Warning 198: x.v line 12, module [lindex $flops 0] not found. Creating black box for _12_." flagged \
    "Warning 198: x.v line 12, module sky130_fd_sc_hd__nosuch_1 not found. Creating black box for _12_." flagged \
    "Warning 198: x.v line 38, module $fill not found. Creating black box for FILLER_0_59. And more." flagged \
    "Warning 1640: x.spef line 3, instance FILLER_0_59 not found." flagged \
    "Warning: no clock" flagged \
    "Error: x.v line 1, syntax error" flagged] {
    set got [expr {[llength [sta::unexpected_messages $line $libfile]] ? "flagged" : "allowed"}]
    if {$got ne $want} { lappend errs "'$line': $got, want $want" }
}
# the block's routed runs (make poststa, a step before this one): their warnings are all of the allowed kind, and
# there are some (the allow-list is not dead)
set routed [file join $top build runs pex $bench]
# the corners the routed view runs at (in CI's short form, ci_pex_corners only: spec::view_corners)
set routed_corners {}
foreach r [spec::rows] {
    if {[dict get $r bench] eq $bench && "pex" in [spec::row_views $r]} { lappend routed_corners {*}[spec::view_corners $r pex] }
}
foreach corner [lsort -unique $routed_corners] {
    set plog [file join $routed $corner sta.log]
    if {![file exists $plog]} { lappend errs "no routed run build/runs/pex/$bench/$corner (make poststa)"; continue }
    set lines [regexp -all -inline -line {^Warning \d+: .*$} [files::read $plog]]
    if {![llength $lines]} { lappend errs "the routed run at $corner printed no warning: is the allow-list still needed?" }
    set bad [sta::unexpected_messages [join $lines \n] [timing::liberty_file [timing::value liberty $corner]]]
    if {[llength $bad]} { lappend errs "the routed run at $corner: [join $bad {; }]" }
}
group sta_messages $errs

# --- clock-to-Q: ngspice on the kit netlist against the Liberty, at each corner's Liberty, for every flop bench --
proc rows_of {b} { return [lmap r [spec::rows] {if {[dict get $r bench] eq $b} {set r} else continue}] }
set cq [dict create]
set errs {}
foreach cq_bench $cq_benches {
    set cell [dict get [cells::bench $cq_bench] kit_cell]
    foreach corner $timed_corners {
        set result [file join $work cq results sch $cq_bench $corner.txt]
        set rundir [file join $work cq runs $cq_bench $corner]
        if {[catch {bench::run $cq_bench sch $corner -rundir $rundir -result $result} err]} {
            lappend errs "$cq_bench $corner: $err"
            continue
        }
        dict set cq $cq_bench $corner [spec::read_result $result]
        foreach row [rows_of $cq_bench] {
            if {$corner ni [spec::row_corners $row]} continue
            set c [verdict::judge_file $row sch $corner [file join $work cq results]]
            if {[dict get $c status] ne "PASS"} { lappend errs "[dict get $row id] $corner: [dict get $c value] [dict get $c why]" }
        }
        set log [files::read [file join $rundir ngspice.log]]
        dict set cq $cq_bench $corner lines [bench::raw_lines $log]
        # ngspice's own word on what it simulated at
        set lc [timing::liberty_conditions $corner]
        if {![regexp {TEMP = (-?[0-9.]+)} $log - t] || abs($t - [dict get $lc temp]) > 1e-6} {
            lappend errs "$cq_bench $corner: ngspice ran at [expr {[info exists t] ? $t : {?}}] C, the Liberty is at [dict get $lc temp] C"
        }
        # the clock-to-Q OpenSTA reported for the same cell (same point, same corner) held against the independent one
        if {[dict exists $runs sch,$corner]} {
            set rep [sta::cell_figure [dict get $runs sch,$corner sta_cq_ns]]
            if {![dict exists $rep $cell]} { lappend errs "$corner: OpenSTA reported no clock-to-Q of $cell"; continue }
            foreach e {rise fall} rep_e [dict get $rep $cell] {
                set row [lindex [lmap r [rows_of $cq_bench] {if {[dict get $r measure] eq "cq_${e}_diff_pct"} {set r} else continue}] 0]
                set sim [dict get $cq $cq_bench $corner cq_${e}_ns]
                set d [expr {100.0 * ($sim - $rep_e) / $rep_e}]
                if {[verdict::judge $d $row] ne "PASS"} { lappend errs "$cq_bench $corner: ngspice $e $sim ns against OpenSTA's $rep_e ns: $d %" }
            }
        }
    }
}
group cq_bench $errs
dict for {cq_bench byc} $cq {
    dict for {corner r} $byc {
        puts [format "  %s %s (%s C, %s V): clk->Q rise %.4f ns (Liberty %.4f, %+.1f %%), fall %.4f ns (Liberty %.4f, %+.1f %%)" \
            $cq_bench $corner [dict get $r temp] [dict get $r vdd] [dict get $r cq_rise_ns] [dict get $r lib_cq_rise_ns] \
            [dict get $r cq_rise_diff_pct] [dict get $r cq_fall_ns] [dict get $r lib_cq_fall_ns] [dict get $r cq_fall_diff_pct]]
    }
}

# The cross-check bites, with the real RESULT lines of each bench and corner: a factor of 2 either way on either
# edge, a rise read for a fall, and the Liberty of any other corner (min for max and the rest) each fail at least
# one row of the bench.
proc rows_fail {b figs} {
    foreach row [rows_of $b] {
        set v [verdict::field $figs [dict get $row measure] nan]
        if {[verdict::judge $v $row] ne "PASS"} { return 1 }
    }
    return 0
}
proc with_raw {lines key value} {
    return [lmap l $lines {expr {[lindex $l 0] eq $key ? [list $key $value] : $l}}]
}
set errs {}
dict for {cq_bench byc} $cq {
    set post ::${cq_bench}::post
    dict for {corner r} $byc {
        set lines [dict get $r lines]
        set raw [bench::raw_dict $lines]
        if {[rows_fail $cq_bench [$post $lines {}]]} { lappend errs "$cq_bench $corner: the real lines fail" }
        foreach {what key factor} {rise_x2 cq_rise 2 rise_half cq_rise 0.5 fall_x2 cq_fall 2 fall_half cq_fall 0.5} {
            set made [with_raw $lines $key [expr {[dict get $raw $key] * $factor}]]
            if {![rows_fail $cq_bench [$post $made {}]]} { lappend errs "$cq_bench $corner: $what passes" }
        }
        set made [with_raw [with_raw $lines cq_rise [dict get $raw cq_fall]] cq_fall [dict get $raw cq_rise]]
        if {![rows_fail $cq_bench [$post $made {}]]} { lappend errs "$cq_bench $corner: rise and fall swapped passes" }
        foreach other [dict keys $byc] {
            if {$other eq $corner} continue
            set made [with_raw $lines liberty [timing::value liberty $other]]
            if {![rows_fail $cq_bench [$post $made {}]]} { lappend errs "$cq_bench $corner against the $other Liberty passes" }
        }
        # and the header: a result made at this corner but naming another Liberty
        set res [dict merge $r [dict create liberty [timing::value liberty [lindex [lsearch -all -inline -not -exact [dict keys $byc] $corner] 0]]]]
        if {![string match *liberty=* [join [verdict::header_errors $res sch $cq_bench $corner]]]} {
            lappend errs "$cq_bench $corner: a result naming another Liberty passes the header check"
        }
    }
}
# the bounds of the rows themselves: just past each side fails, just inside passes
foreach row [concat {*}[lmap b $cq_benches {rows_of $b}] [list [spec::row trim_cq_sta_xcheck]]] {
    foreach side {lo hi} sign {-1 1} {
        set b [dict get $row $side]
        if {$b eq ""} continue
        if {[verdict::judge [expr {$b + $sign * 0.001}] $row] ne "FAIL"} { lappend errs "[dict get $row id]: just past $side passes" }
        if {[verdict::judge [expr {$b - $sign * 0.001}] $row] ne "PASS" && [dict get $row lo] != [dict get $row hi]} {
            lappend errs "[dict get $row id]: just inside $side fails"
        }
    }
}
group cq_cases $errs

puts "test_sdc: [expr {$misses ? "$misses miss(es)" : "all checks pass"}]"
exit [expr {$misses > 0}]
