# sta.tcl: static timing of one digital block, one view, one spec corner, with OpenSTA (`sta` on PATH).
#   tclsh flow/sta.tcl BENCH VIEW CORNER ?-netlist FILE? ?-top MODULE? ?-spef FILE? ?-liberty NAME? ?-sdc FILE?
#                      ?-rundir DIR? ?-result FILE?
#     BENCH   sta_<block> (flow/cells.tcl): the block's netlist of the view, timed at the corner
#     VIEW    sch: the synthesized netlist, no wires | pex: the routed netlist with the SPEF of the corner's RC
#     CORNER  an id of spec/corners.tsv; spec/timing.tsv pairs it with a kit Liberty and an RC corner
#     -netlist -top -spef -liberty -sdc   replace what the bench and the table give (tests/test_sdc.tcl's cases)
#   -> build/runs/VIEW/BENCH/CORNER/ (run folder: block.sdc, probe.v, sta.tcl, sta.log, back.sdc), and
#      build/results/VIEW/BENCH/CORNER.txt in the header format of flow/bench.tcl, with the figures
#      setup_slack_ns hold_slack_ns (worst over every check of that kind: setup and recovery, hold and removal),
#      setup_endpoints hold_endpoints (the three worst endpoints, pin:slack), cq_cells (the flops the block uses,
#      cell:instances), and the clock-to-Q of each flop that a clock-to-Q bench checks (a bench of the block whose
#      kit_cell is that flop: cells/<block>/) as the run reports it at the point cq_slew, cq_load (a probe design
#      of those cells): sta_cq_ns, against lib_cq_ns (flow/liberty.tcl at the same point; both cell:rise/fall,...)
#      and cq_sta_diff_pct (the largest |difference| of the two over cells and edges, % of the Liberty figure)
# The log is read whole (sta::log_errors: the script's own lines, its report markers and its last line STA_DONE).
# What the run really used is read back from OpenSTA, not from our own inputs: the library it loaded, the
# temperature, supply and units it reports, the path type of every setup and hold report, the cells it linked and
# the SDC it wrote back. Each must match spec/timing.tsv, and every flop the block uses must be one a clock-to-Q
# bench holds to its Liberty (the rows of that bench then hold for the cells this run times). Any warning or error
# OpenSTA prints fails the run unless allowed_warnings names it. Any miss, a figure not measured or a failed tool
# run leaves no result but CORNER.failed (status failed, with what was measured) and exits 1.
source [file join [file dirname [info script]] cells.tcl]
source [file join [file dirname [info script]] sdc.tcl]
source [file join [file dirname [info script]] digital.tcl]

namespace eval sta {
    namespace import ::files::rel
    variable top $::spec::top
    variable probe_top cq_probe
    # figures that are text, not numbers
    variable text_figures {setup_endpoints hold_endpoints cq_cells sta_cq_ns lib_cq_ns}
    # The warnings OpenSTA may print on a run, each for a known reason; any other warning or error fails it.
    # Each entry: a regexp the whole line must match, and the proc that must accept what its first group names.
    #   Warning 198 (read_verilog): the routed netlist (view pex) holds the digital flow's physical-only cells, the
    #     tap and fill cells of flow/digital.tcl (tap_cell, fillers: decaps have a Liberty view and draw no warning).
    #     They have no logic and no Liberty view, so OpenSTA links each as a black box; they carry no signal and
    #     time nothing. Allowed for those cells only: a logic cell missing from the Liberty still fails the run.
    variable allowed_warnings {
        {^Warning 198: \S+ line \d+, module (\S+) not found\. Creating black box for \S+\.$} sta::is_physical_only
    }
}

# A cell the digital flow places for the layout only (tap, fill), which the Liberty LIBFILE does not describe.
proc sta::is_physical_only {cell libfile} {
    return [expr {$cell in [concat [list $::digital::tap_cell] $::digital::fillers] &&
                  [liberty::named_body $libfile cell $cell] eq ""}]
}

# The warning and error lines of TEXT that allowed_warnings does not allow.
proc sta::unexpected_messages {text libfile} {
    variable allowed_warnings
    set out {}
    foreach line [split $text \n] {
        if {![regexp {^(Error|Warning)( \d+)?: } $line]} continue
        set ok 0
        foreach {re check} $allowed_warnings {
            if {[regexp $re $line - name] && [$check $name $libfile]} { set ok 1; break }
        }
        if {!$ok} { lappend out $line }
    }
    return $out
}

# The clock-to-Q benches of a block at a corner: dict kit cell -> bench (benches in cells/<block>/ whose DUT is a
# kit cell with a clock pin, run by a spec row at the corner).
proc sta::cq_benches {block corner libfile} {
    set out [dict create]
    foreach b [cells::benches] {
        set info [cells::bench $b]
        set cell [dict get $info kit_cell]
        if {[dict get $info block] ne $block || $cell eq ""} continue
        if {![dict size [dict get [liberty::cell $libfile $cell] ff]]} continue
        set corners [concat {*}[lmap v [dict keys $cells::views] {cells::bench_corners $b $v}]]
        if {$corner in $corners} { dict set out $cell $b }
    }
    return $out
}

# The flops among the cells OpenSTA linked: dict cell -> instances.
proc sta::flops {parsed libfile} {
    set out [dict create]
    set lib [liberty::cells $libfile [dict get $parsed cells]]
    foreach c [dict get $parsed cells] {
        if {[dict exists $lib $c] && [dict size [dict get $lib $c ff]]} { dict incr out $c }
    }
    return $out
}

# The probe: one instance per cell, p<k>, every pin on a port p<k>_<pin>; returns {verilog {cell {inst clk out}}}.
proc sta::probe_verilog {cells libfile} {
    variable probe_top
    set ports {}
    set decl {}
    set insts {}
    set arcs [dict create]
    set k 0
    foreach cell $cells {
        set inst p$k
        incr k
        lassign [liberty::clock_arc $libfile $cell] clk out
        set conn {}
        dict for {p info} [dict get [liberty::cell $libfile $cell] pins] {
            lappend ports ${inst}_$p
            lappend decl "  [dict get $info dir] ${inst}_$p;"
            lappend conn ".$p\(${inst}_$p\)"
        }
        lappend insts "  $cell $inst ([join $conn {, }]);"
        dict set arcs $cell [list $inst $clk $out]
    }
    return [list "module $probe_top ([join $ports {, }]);\n[join $decl \n]\n[join $insts \n]\nendmodule\n" $arcs]
}

# The OpenSTA script: the block first, then the probe (a design of its own, linked after the block's reports).
# arcs: dict cell -> {inst clk out} of the probe.
proc sta::script {lib netlist top spef sdc back probe arcs cq_slew cq_load} {
    variable probe_top
    set s {}
    lappend s "read_liberty {$lib}" "read_verilog {$netlist}" "link_design $top"
    if {$spef ne ""} { lappend s "read_spef {$spef}" }
    lappend s "read_sdc {$sdc}" \
        {foreach l [get_libs *] { puts "LIBRARY [get_name $l]" }} \
        "report_units" \
        {foreach c [get_cells *] { puts "CELL [get_property $c ref_name]" }} \
        {foreach p [get_ports *] { puts "PORT [get_full_name $p] [get_property $p direction]" }} \
        {foreach k {max min} {
            foreach e [find_timing_paths -path_delay $k -group_path_count 3 -endpoint_path_count 1 -sort_by_slack] {
                puts "PATH $k [get_full_name [$e pin]] [expr {[$e slack] * 1e9}] [$e check_role]"
            }
        }} \
        "puts \"REPORT max\"" "report_checks -path_delay max -digits 4" \
        "puts \"REPORT min\"" "report_checks -path_delay min -digits 4" \
        "puts \"REPORT end\"" \
        "write_sdc -digits 6 {$back}"
    if {[dict size $arcs]} {
        set clks [lmap {c a} $arcs {string cat [lindex $a 0] _ [lindex $a 1]}]
        set outs [lmap {c a} $arcs {string cat [lindex $a 0] _ [lindex $a 2]}]
        lappend s "read_verilog {$probe}" "link_design $probe_top" \
            "create_clock -name probe_clk -period 100 \[get_ports {$clks}\]" \
            "set_propagated_clock \[get_clocks probe_clk\]" \
            "set_input_transition $cq_slew \[get_ports {$clks}\]" \
            "set_load -pin_load $cq_load \[get_ports {$outs}\]"
        dict for {cell a} $arcs {
            lassign $a inst clk out
            lappend s "puts \"DCALC $cell\"" \
                "report_dcalc -from \[get_pins $inst/$clk\] -to \[get_pins $inst/$out\] -digits 6"
        }
    }
    # the log's last line: a log without it was cut short (sta::log_errors)
    lappend s "puts \"STA_DONE\"" "exit"
    return "[join $s \n]\n"
}

# The figures and the read-back of one OpenSTA log: dict with keys libraries units cells ports paths (list of
# {kind pin slack role}) path_types (dict max/min -> the Path Type words of that report), pvt (the {P V T} first
# reported) and dcalc (dict cell -> dict rise fall (delays), pvt, library).
proc sta::parse_log {log} {
    set d [dict create libraries {} units {} cells {} ports {} paths {} path_types {max {} min {}} dcalc {}]
    set section ""
    set cell ""
    set arc ""
    foreach line [split $log \n] {
        set w [regexp -all -inline {\S+} $line]
        switch -glob -- $line {
            "LIBRARY *" { dict lappend d libraries [lindex $w 1] }
            "CELL *"    { dict lappend d cells [lindex $w 1] }
            "PORT *"    { dict lappend d ports [lindex $w 1] [lindex $w 2] }
            "PATH *"    { dict lappend d paths [lrange $w 1 end] }
            "REPORT *"  { set section [lindex $w 1] }
            "DCALC *"   { set section dcalc; set cell [lindex $w 1]; dict set d dcalc $cell [dict create] }
        }
        if {[regexp {^\s*(time|capacitance)\s+(\S+)\s*$} $line - k v] && $section eq ""} { dict set d units $k $v }
        if {$section in {max min} && [regexp {^Path Type:\s*(\S+)} $line - t]} {
            dict set d path_types $section [concat [dict get $d path_types $section] $t]
        }
        if {$section eq "dcalc"} {
            if {[regexp {^Library:\s*(\S+)} $line - lib]} { dict set d dcalc $cell library $lib }
            if {[regexp {^\S+ \^ -> \S+ (\^|v)\s*$} $line - edge]} { set arc [expr {$edge eq "^" ? "rise" : "fall"}] }
            if {[regexp {^P = (\S+) V = (\S+) T = (\S+)} $line - p v t]} {
                dict set d dcalc $cell pvt [list $p $v $t]
                if {![dict exists $d pvt]} { dict set d pvt [list $p $v $t] }
            }
            if {$arc ne "" && [regexp {^Delay = (\S+)} $line - x]} { dict set d dcalc $cell $arc $x; set arc "" }
        }
    }
    return $d
}

# What is wrong with the form of an OpenSTA log of sta::script, as a list of errors. OpenSTA's reports are free text
# and not judged line by line; the script's own lines are: LIBRARY <name>, CELL <cell>, PORT <name> <direction>,
# PATH <max|min> <pin> <slack> <role> (a role may be two words: output setup), DCALC <cell>, each with its words; the markers REPORT max, REPORT min,
# REPORT end once each and in that order, a DCALC section per clock-to-Q probe cell with its delays, and STA_DONE,
# the script's last line (a log cut short lacks it). COVERED: the cells the probe reports.
proc sta::log_errors {log covered} {
    set errs {}
    set reports {}
    set dcalc {}
    foreach line [split $log \n] {
        set w [regexp -all -inline {\S+} $line]
        switch -regexp -- [lindex $w 0] {
            {^LIBRARY$} - {^CELL$} - {^DCALC$} { set ok [expr {[llength $w] == 2}]; if {[lindex $w 0] eq "DCALC"} { lappend dcalc [lindex $w 1] } }
            {^PORT$}    { set ok [expr {[llength $w] == 3 && [lindex $w 2] in {input output bidirect tristate internal}}] }
            {^PATH$}    { set ok [expr {[llength $w] >= 5 && [lindex $w 1] in {max min} && [string is double -strict [lindex $w 3]]}] }
            {^REPORT$}  { set ok [expr {[llength $w] == 2 && [lindex $w 1] in {max min end}}]; lappend reports [lindex $w 1] }
            {^STA_DONE$} { set ok [expr {[llength $w] == 1}] }
            default     { set ok 1 }
        }
        if {!$ok} { lappend errs "a line of the script not understood: '[string range $line 0 60]'" }
    }
    if {$reports ne {max min end}} { lappend errs "the reports marked [list $reports], want {max min end}" }
    foreach c $covered { if {$c ni $dcalc} { lappend errs "no clock-to-Q section (DCALC) of $c" } }
    if {![regexp -line {^STA_DONE$} $log]} { lappend errs "the log does not end with STA_DONE (cut short)" }
    return $errs
}

# log_errors of the log file PATH; a missing file is an error of its own.
proc sta::log_file_errors {path covered} {
    if {![file exists $path]} { return [list "no log [rel $path]"] }
    return [log_errors [files::read $path] $covered]
}

# The misses of one run against what it was asked: libraries, units, conditions, path types, and the flops the
# block uses against those a clock-to-Q bench checks (covered: their cells).
proc sta::run_errors {parsed want_lib want_temp want_vdd covered} {
    set errs {}
    if {[dict get $parsed libraries] ne [list $want_lib]} {
        lappend errs "libraries loaded: [dict get $parsed libraries] (table: $want_lib)"
    }
    foreach {k u} {time 1ns capacitance 1pF} {
        if {![dict exists $parsed units $k] || [dict get $parsed units $k] ne $u} {
            lappend errs "$k unit [expr {[dict exists $parsed units $k] ? [dict get $parsed units $k] : {not reported}}] (figures are in $u)"
        }
    }
    if {![dict size [dict get $parsed dcalc]]} { lappend errs "no operating conditions reported (no clock-to-Q probe)" }
    dict for {cell dc} [dict get $parsed dcalc] {
        if {![dict exists $dc pvt]} {
            lappend errs "$cell: no operating conditions reported"
        } else {
            lassign [dict get $dc pvt] p v t
            if {abs($t - $want_temp) > 1e-6 || abs($v - $want_vdd) > 1e-6} {
                lappend errs "$cell timed at $t C $v V (table: $want_temp C $want_vdd V)"
            }
        }
        if {![dict exists $dc library] || [dict get $dc library] ne $want_lib} {
            lappend errs "clock-to-Q of $cell from library [expr {[dict exists $dc library] ? [dict get $dc library] : {none}}] (table: $want_lib)"
        }
    }
    foreach k {max min} {
        set types [lsort -unique [dict get $parsed path_types $k]]
        if {$types ne [list $k]} { lappend errs "the [expr {$k eq "max" ? "setup" : "hold"}] report has path type(s) '$types', not $k" }
    }
    dict for {cell n} [flops $parsed [timing::liberty_file $want_lib]] {
        if {$cell ni $covered} {
            lappend errs "the block uses $cell ($n), which no clock-to-Q bench checks (a bench of the block with kit_cell $cell, run at this corner)"
        }
    }
    return $errs
}

# cell:a/b,... of a dict cell -> {a b}
proc sta::cell_text {d} { return [join [lmap {c v} $d {string cat $c : [join [lmap x $v {format %.6g $x}] /]}] ,] }

# The text figure cell:a/b,... back as a dict cell -> {a b}.
proc sta::cell_figure {text} {
    set out [dict create]
    foreach item [split $text ,] {
        if {[regexp {^(\S+):(\S+)$} $item - c v]} { dict set out $c [split $v /] }
    }
    return $out
}

# The slack figures of the parsed log's paths ({kind pin slack role} each): setup_slack_ns and hold_slack_ns, the
# least slack of the max (setup, recovery) and min (hold, removal) paths, and setup_endpoints hold_endpoints, the
# three of least slack, least first. A kind without a path gives no figure.
proc sta::slack_figures {paths} {
    set f [dict create]
    foreach {k role_name} {max setup min hold} {
        set these [lmap p $paths {if {[lindex $p 0] eq $k} {set p} else continue}]
        set these [lsort -real -index 2 $these]
        if {[llength $these]} {
            dict set f ${role_name}_slack_ns [lindex $these 0 2]
            dict set f ${role_name}_endpoints [join [lmap p [lrange $these 0 2] {format %s:%.4f [lindex $p 1] [lindex $p 2]}] ,]
        }
    }
    return $f
}

# The clock-to-Q difference of largest size, signed, in % of the Liberty figure, over the cells and both edges of
# sta and lib (dicts cell -> {rise fall}, the same cells in the same order); empty when there is none. Of two of
# the same size the first (in cell order, rise before fall) is kept.
proc sta::cq_diff_pct {sta lib} {
    set worst ""
    dict for {cell s} $sta {
        foreach x $s l [dict get $lib $cell] {
            set diff [expr {100.0 * ($x - $l) / $l}]
            if {$worst eq "" || abs($diff) > abs($worst)} { set worst $diff }
        }
    }
    return $worst
}

# figures of the parsed log: slacks, endpoints, flops, clock-to-Q against the Tcl Liberty reader.
proc sta::figures {parsed libname} {
    set f [slack_figures [dict get $parsed paths]]
    set flops [flops $parsed [timing::liberty_file $libname]]
    if {[dict size $flops]} { dict set f cq_cells [join [lmap {c n} $flops {string cat $c : $n}] ,] }
    set sta [dict create]
    set lib [dict create]
    dict for {cell dc} [dict get $parsed dcalc] {
        if {![dict exists $dc rise] || ![dict exists $dc fall]} continue
        set l [timing::cq_liberty $libname $cell]
        dict set sta $cell [list [dict get $dc rise] [dict get $dc fall]]
        dict set lib $cell [list [dict get $l rise] [dict get $l fall]]
    }
    if {[dict size $sta]} {
        dict set f sta_cq_ns [cell_text $sta]
        dict set f lib_cq_ns [cell_text $lib]
        dict set f cq_sta_diff_pct [cq_diff_pct $sta $lib]
    }
    return $f
}

proc sta::run {bench view corner_id args} {
    variable top
    variable text_figures
    set opt [dict create -netlist "" -top "" -spef "" -liberty "" -sdc "" -rundir "" -result ""]
    foreach {k v} $args {
        if {![dict exists $opt $k]} { error "sta: unknown option '$k' (known: [dict keys $opt])" }
        dict set opt $k $v
    }
    set info [cells::bench $bench]
    if {[dict get $info kind] ne "sta"} { error "sta: $bench is not an STA bench (sta_<block>)" }
    set block [dict get $info block]
    set cond [cells::conditions $bench $view $corner_id]
    set netlist [file join $top [cells::bench_netlist $view $bench]]
    if {[dict get $opt -netlist] ne ""} { set netlist [file normalize [dict get $opt -netlist]] }
    set design [expr {[dict get $opt -top] ne "" ? [dict get $opt -top] : $block}]
    set spef ""
    if {$view eq "pex"} {
        set spef [file join $top [dict get $cond spef]]
        if {[dict get $opt -spef] ne ""} { set spef [file normalize [dict get $opt -spef]] }
    }
    set libname [expr {[dict get $opt -liberty] ne "" ? [dict get $opt -liberty] : [dict get $cond liberty]}]
    set libfile [timing::liberty_file $libname]
    set rundir [dict get $opt -rundir]
    if {$rundir eq ""} { set rundir [file join $top build runs $view $bench $corner_id] }
    set result [dict get $opt -result]
    if {$result eq ""} { set result [file join $top build results $view $bench $corner_id.txt] }
    set rundir [file normalize $rundir]
    set result [file normalize $result]
    set failed_file [file rootname $result].failed
    file delete -force $result $failed_file $rundir
    file mkdir $rundir [file dirname $result]
    foreach f [list $netlist {*}[expr {$spef ne "" ? [list $spef] : {}}]] {
        if {![file exists $f]} { error "sta: no [rel $f] for view $view of $block" }
    }

    set sdcfile [file join $rundir block.sdc]
    if {[dict get $opt -sdc] ne ""} {
        if {![file exists [dict get $opt -sdc]]} { error "sta: no SDC [rel [dict get $opt -sdc]]" }
        file copy -force [dict get $opt -sdc] $sdcfile
    } else {
        files::write $sdcfile [sdc::text]
    }
    # the probe holds the flops the block's clock-to-Q benches check at this corner
    set covered [dict keys [cq_benches $block $corner_id $libfile]]
    lassign [probe_verilog $covered $libfile] probe arcs
    files::write [file join $rundir probe.v] $probe
    set back [file join $rundir back.sdc]
    files::write [file join $rundir sta.tcl] [script $libfile $netlist $design $spef $sdcfile $back \
        [file join $rundir probe.v] $arcs [timing::ns cq_slew] [timing::value cq_load]]

    set t0 [clock milliseconds]
    set tool_failed [catch {exec sh -c "cd '$rundir' && exec sta -no_init -exit sta.tcl < /dev/null > sta.log 2> sta.err"} msg]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set logfile [file join $rundir sta.log]
    set log [expr {[file exists $logfile] ? [files::read $logfile] : ""}]
    set parsed [parse_log $log]
    set figs [figures $parsed $libname]

    set errs {}
    if {$tool_failed} { lappend errs "sta failed in [rel $rundir] (see sta.log and sta.err)" }
    foreach e [log_file_errors $logfile $covered] { lappend errs "sta.log: $e" }
    foreach m [unexpected_messages "[files::read [file join $rundir sta.err]]\n$log" $libfile] {
        lappend errs "sta said: $m"
    }
    # held to the table's pair, whatever library the run was given
    lappend errs {*}[run_errors $parsed [dict get $cond liberty] [dict get $cond temp] [dict get $cond vdd] $covered]
    if {[file exists $back]} {
        foreach e [sdc::errors $back] { lappend errs "SDC read back: $e" }
        set ins {}
        set outs {}
        dict for {p dir} [dict get $parsed ports] {
            if {$dir eq "input"} { lappend ins $p } elseif {$dir eq "output"} { lappend outs $p }
        }
        if {![llength $ins] || ![llength $outs]} { lappend errs "no ports reported" }
        foreach e [sdc::coverage_errors $back $ins $outs] { lappend errs "SDC read back: $e" }
    } else {
        lappend errs "no SDC written back"
    }
    set want {}
    foreach r [spec::rows] { if {[dict get $r bench] eq $bench} { lappend want [dict get $r measure] } }
    lappend want {*}[dict get $info extras]
    set lines {}
    foreach k [lsort -unique $want] {
        set v nan
        if {[dict exists $figs $k]} { set v [dict get $figs $k] }
        if {$k in $text_figures ? $v in {nan ""} : ![bench_num $v]} { lappend errs "not measured: $k" }
        # not expr's ?: here: an expression whose value is nan is a Tcl error ("domain error"), which ended the
        # run before it could write what it measured
        if {[bench_num $v]} { set v [format %.6g $v] }
        lappend lines "$k $v"
    }
    lappend lines "sim_s [format %.1f $secs]"

    # the header says what was run: temperature and supply as OpenSTA reported them, the library it loaded
    set c [spec::corner $corner_id]
    lassign [expr {[dict exists $parsed pvt] ? [dict get $parsed pvt] : {- nan nan}}] - v t
    set header [list bench $bench view $view corner $corner_id fet [dict get $c fet] rc [dict get $c rc] \
        temp $t vdd $v seed 0 netlist [rel $netlist] \
        liberty [join [dict get $parsed libraries] ,] rc_corner [dict get $cond rc_corner] \
        spef [expr {$spef eq "" ? "-" : [rel $spef]}] commit [files::commit]]
    lappend header status [expr {[llength $errs] ? "failed" : "ok"}]
    set text "[join [concat [lmap {k v} $header {string cat $k " " $v}] $lines] \n]\n"
    if {[llength $errs]} {
        files::write $failed_file $text
        error "sta: $bench $view $corner_id: [join $errs {; }]; no result, what was measured is in [rel $failed_file]"
    }
    files::write $result $text
    return $result
}

proc sta::bench_num {x} { return [expr {[string is double -strict $x] && ![regexp -nocase {nan|inf} $x]}] }

files::main [info script] "tclsh flow/sta.tcl BENCH VIEW CORNER ?-netlist FILE? ?-top MODULE? ?-spef FILE? ?-liberty NAME? ?-sdc FILE? ?-rundir DIR? ?-result FILE?" 3 sta::run
