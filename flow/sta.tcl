# sta.tcl: static timing of one digital block, one view, one spec corner, with OpenSTA (`sta` on PATH).
#   tclsh flow/sta.tcl BENCH VIEW CORNER ?-netlist FILE? ?-top MODULE? ?-spef FILE? ?-liberty NAME? ?-sdc FILE?
#                      ?-rundir DIR? ?-result FILE?
#     BENCH   sta_<block> (flow/cells.tcl): the block's netlist of the view, timed at the corner
#     VIEW    sch: the synthesized netlist, no wires | pex: the routed netlist with the SPEF of the corner's RC
#     CORNER  an id of spec/corners.tsv; spec/timing.tsv pairs it with a kit Liberty and an RC corner
#     -netlist -top -spef -liberty -sdc   replace what the bench and the table give (tests/test_sdc.tcl's cases)
#   -> build/runs/VIEW/BENCH/CORNER/ (run folder: block.sdc, sta.tcl, sta.log, back.sdc), and
#      build/results/VIEW/BENCH/CORNER.txt in the header format of flow/bench.tcl, with the figures
#      setup_slack_ns hold_slack_ns (worst over every check of that kind: setup and recovery, hold and removal),
#      setup_endpoints hold_endpoints (the three worst endpoints, pin:slack), and the clock-to-Q of the flop cell
#      cq_cell of the table as the run reports it: sta_cq_rise_ns sta_cq_fall_ns at the point cq_slew, cq_load (a probe
#      design of that one cell), lib_cq_rise_ns lib_cq_fall_ns (flow/liberty.tcl at the same point), cq_sta_diff_pct
#      (larger |difference| of the two, % of the Liberty figure), cq_cell_count (its instances in the block)
# What the run really used is read back from OpenSTA, not from our own inputs: the library it loaded, the
# temperature, supply and units it reports, the path type of every setup and hold report, and the SDC it wrote back.
# Each must match spec/timing.tsv; any miss, a figure not measured or a failed tool run leaves no result but
# CORNER.failed (status failed, with what was measured) and exits 1.
source [file join [file dirname [info script]] cells.tcl]
source [file join [file dirname [info script]] sdc.tcl]
source [file join [file dirname [info script]] liberty.tcl]

namespace eval sta {
    variable top $::spec::top
    variable probe_top cq_probe
    variable probe_inst dut
}

proc sta::rel {path} {
    variable top
    set path [file normalize $path]
    if {[string first $top/ $path] == 0} { return [string range $path [string length $top/] end] }
    return $path
}

# The probe: one instance of the cell, every pin on a port of the pin's own name.
proc sta::probe_verilog {cell pins} {
    variable probe_top
    variable probe_inst
    set decl {}
    set conn {}
    dict for {p info} $pins {
        lappend decl "  [lindex $info 0] $p;"
        lappend conn ".$p\($p\)"
    }
    return "module $probe_top ([join [dict keys $pins] {, }]);\n[join $decl \n]\n  $cell $probe_inst ([join $conn {, }]);\nendmodule\n"
}

# The OpenSTA script: the block first, then the probe (a design of its own, linked after the block's reports).
proc sta::script {lib netlist top spef sdc back probe clk out cq_slew cq_load} {
    variable probe_top
    variable probe_inst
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
        "write_sdc -digits 6 {$back}" \
        "read_verilog {$probe}" "link_design $probe_top" \
        "create_clock -name probe_clk -period 100 \[get_ports $clk\]" \
        "set_propagated_clock \[get_clocks probe_clk\]" \
        "set_input_transition $cq_slew \[get_ports $clk\]" \
        "set_load -pin_load $cq_load \[get_ports $out\]" \
        "puts \"DCALC\"" \
        "report_dcalc -from \[get_pins $probe_inst/$clk\] -to \[get_pins $probe_inst/$out\] -digits 6" \
        "exit"
    return "[join $s \n]\n"
}

# The figures and the read-back of one OpenSTA log: dict with keys libraries units cells paths (list of
# {kind pin slack role}) path_types (dict max/min -> the Path Type words of that report) and dcalc (dict rise/fall
# -> delay, pvt -> {P V T}, library).
proc sta::parse_log {log} {
    set d [dict create libraries {} units {} cells {} ports {} paths {} path_types {max {} min {}} dcalc {}]
    set section ""
    set arc ""
    foreach line [split $log \n] {
        set w [regexp -all -inline {\S+} $line]
        switch -glob -- $line {
            "LIBRARY *" { dict lappend d libraries [lindex $w 1] }
            "CELL *"    { dict lappend d cells [lindex $w 1] }
            "PORT *"    { dict lappend d ports [lindex $w 1] [lindex $w 2] }
            "PATH *"    { dict lappend d paths [lrange $w 1 end] }
            "REPORT *"  { set section [lindex $w 1] }
            "DCALC"     { set section dcalc }
        }
        if {[regexp {^\s*(time|capacitance)\s+(\S+)\s*$} $line - k v] && $section eq ""} { dict set d units $k $v }
        if {$section in {max min} && [regexp {^Path Type:\s*(\S+)} $line - t]} {
            dict set d path_types $section [concat [dict get $d path_types $section] $t]
        }
        if {$section eq "dcalc"} {
            if {[regexp {^Library:\s*(\S+)} $line - lib]} { dict set d dcalc library $lib }
            if {[regexp {^\S+ \^ -> \S+ (\^|v)\s*$} $line - edge]} { set arc [expr {$edge eq "^" ? "rise" : "fall"}] }
            if {[regexp {^P = (\S+) V = (\S+) T = (\S+)} $line - p v t]} { dict set d dcalc pvt [list $p $v $t] }
            if {$arc ne "" && [regexp {^Delay = (\S+)} $line - x]} { dict set d dcalc $arc $x; set arc "" }
        }
    }
    return $d
}

# The misses of one run against what it was asked: libraries, units, conditions, path types, cell use.
proc sta::run_errors {parsed want_lib want_temp want_vdd cq_cell} {
    set errs {}
    if {[dict get $parsed libraries] ne [list $want_lib]} {
        lappend errs "libraries loaded: [dict get $parsed libraries] (table: $want_lib)"
    }
    foreach {k u} {time 1ns capacitance 1pF} {
        if {![dict exists $parsed units $k] || [dict get $parsed units $k] ne $u} {
            lappend errs "$k unit [expr {[dict exists $parsed units $k] ? [dict get $parsed units $k] : {not reported}}] (figures are in $u)"
        }
    }
    if {![dict exists $parsed dcalc pvt]} {
        lappend errs "no operating conditions reported"
    } else {
        lassign [dict get $parsed dcalc pvt] p v t
        if {abs($t - $want_temp) > 1e-6 || abs($v - $want_vdd) > 1e-6} {
            lappend errs "timed at $t C $v V (table: $want_temp C $want_vdd V)"
        }
    }
    if {[dict exists $parsed dcalc library] && [dict get $parsed dcalc library] ne $want_lib} {
        lappend errs "clock-to-Q from library [dict get $parsed dcalc library] (table: $want_lib)"
    }
    foreach k {max min} {
        set types [lsort -unique [dict get $parsed path_types $k]]
        if {$types ne [list $k]} { lappend errs "the [expr {$k eq "max" ? "setup" : "hold"}] report has path type(s) '$types', not $k" }
    }
    set n [llength [lsearch -all -exact [dict get $parsed cells] $cq_cell]]
    if {$n == 0} { lappend errs "the block uses no $cq_cell: the clock-to-Q point is of another flop" }
    return $errs
}

# figures of the parsed log: slacks, endpoints, clock-to-Q against the Tcl Liberty reader.
proc sta::figures {parsed libfile cq_cell clk out cq_slew cq_load} {
    set f [dict create]
    foreach {k role_name} {max setup min hold} {
        set paths [lmap p [dict get $parsed paths] {if {[lindex $p 0] eq $k} {set p} else continue}]
        set paths [lsort -real -index 2 $paths]
        if {[llength $paths]} {
            dict set f ${role_name}_slack_ns [lindex $paths 0 2]
            dict set f ${role_name}_endpoints [join [lmap p [lrange $paths 0 2] {format %s:%.4f [lindex $p 1] [lindex $p 2]}] ,]
        }
    }
    dict set f cq_cell_count [llength [lsearch -all -exact [dict get $parsed cells] $cq_cell]]
    set arc [lindex [liberty::clock_arc $libfile $cq_cell] 2]
    set diffs {}
    foreach e {rise fall} {
        set lib [liberty::lookup [dict get $arc cell_$e] $cq_slew $cq_load]
        dict set f lib_cq_${e}_ns $lib
        if {[dict exists $parsed dcalc $e]} {
            set got [dict get $parsed dcalc $e]
            dict set f sta_cq_${e}_ns $got
            lappend diffs [expr {100.0 * ($got - $lib) / $lib}]
        }
    }
    if {[llength $diffs] == 2} {
        dict set f cq_sta_diff_pct [expr {abs([lindex $diffs 0]) > abs([lindex $diffs 1]) ? [lindex $diffs 0] : [lindex $diffs 1]}]
    }
    return $f
}

# The cell's pins, its clock pin and the output its rising-edge arc drives, from the Liberty.
proc sta::cq_pins {libfile cell} {
    lassign [liberty::clock_arc $libfile $cell] clk out
    return [list [liberty::pins $libfile $cell] $clk $out]
}

proc sta::run {bench view corner_id args} {
    variable top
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
        file copy -force [dict get $opt -sdc] $sdcfile
    } else {
        files::write $sdcfile [sdc::text]
    }
    set cq_cell [timing::value cq_cell]
    set cq_slew [timing::ns cq_slew]
    set cq_load [timing::value cq_load]
    lassign [cq_pins $libfile $cq_cell] pins clk out
    files::write [file join $rundir probe.v] [probe_verilog $cq_cell $pins]
    set back [file join $rundir back.sdc]
    files::write [file join $rundir sta.tcl] [script $libfile $netlist $design $spef $sdcfile $back \
        [file join $rundir probe.v] $clk $out $cq_slew $cq_load]

    set t0 [clock milliseconds]
    set tool_failed [catch {exec sh -c "cd '$rundir' && exec sta -no_init -exit sta.tcl > sta.log 2> sta.err"} msg]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set log [files::read [file join $rundir sta.log]]
    set parsed [parse_log $log]
    set figs [figures $parsed $libfile $cq_cell $clk $out $cq_slew $cq_load]

    set errs {}
    if {$tool_failed} { lappend errs "sta failed in [rel $rundir] (see sta.log and sta.err)" }
    if {[regexp -line {^(Error|Warning): .*} [files::read [file join $rundir sta.err]]$log m]} {
        lappend errs "sta said: $m"
    }
    # held to the table's pair, whatever library the run was given
    lappend errs {*}[run_errors $parsed [dict get $cond liberty] [dict get $cond temp] [dict get $cond vdd] $cq_cell]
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
        if {[string match *_endpoints $k] ? $v in {nan ""} : ![bench_num $v]} { lappend errs "not measured: $k" }
        lappend lines "$k [expr {[bench_num $v] ? [format %.6g $v] : $v}]"
    }
    lappend lines "sim_s [format %.1f $secs]"

    # the header says what was run: temperature and supply as OpenSTA reported them, the library it loaded
    set c [spec::corner $corner_id]
    lassign [expr {[dict exists $parsed dcalc pvt] ? [dict get $parsed dcalc pvt] : {- nan nan}}] - v t
    set header [list bench $bench view $view corner $corner_id fet [dict get $c fet] rc [dict get $c rc] \
        temp $t vdd $v seed 0 netlist [rel $netlist] \
        liberty [join [dict get $parsed libraries] ,] rc_corner [dict get $cond rc_corner] \
        spef [expr {$spef eq "" ? "-" : [rel $spef]}]]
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

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh flow/sta.tcl BENCH VIEW CORNER ?-netlist FILE? ?-top MODULE? ?-spef FILE? ?-liberty NAME? ?-sdc FILE? ?-rundir DIR? ?-result FILE?"
        exit 2
    }
    lassign $argv bench view corner
    if {[catch { sta::run $bench $view $corner {*}[lrange $argv 3 end] } msg]} {
        puts stderr $msg
        exit 1
    }
    puts "[sta::rel $msg]: written"
}
