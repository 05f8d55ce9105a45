# test_run_inputs.tcl: what the simulator was really given, against the spec tables.
# A result file's header is written by the same driver that wrote the deck, so checking the header alone would
# trust the driver. This test reads the run folder behind every result instead: the kit pieces the corner library
# includes (FET corner, res_high_po corner, cap_mim corner), the temperature ngspice reports it simulated at, the
# supply the deck applies, the netlist of the view (and of each block simulated with the DUT, a bench's `with`),
# mismatch on only in Monte Carlo, and the fixed seed (each seed
# of a bench that ran several, in its seed_<seed>/ folder, against the header's seeds); and
# compares each with spec/corners.tsv and spec/conditions.tsv. A Verilog bench (of a digital block) has no corner to
# check: its command file sim.f must name the kit's cell models in their functional form, the view's netlist and
# the block's RTL, and the simulation must have ended.
#   tclsh tests/test_run_inputs.tcl            (after make sim postsim mc)
# One VERDICT line per group of checks (tests/lib.tcl); exits 1 on any miss. The cases in tests/cases/run_inputs_* prove it bites,
# and for the Verilog runs a copy of a real one (build/test/run_inputs/), once as it is and once planted wrong.
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top flow cells.tcl]

proc slurp {path} { set fh [open $path r]; set t [read $fh]; close $fh; return $t }

# Kit file names for one letter of an rc pair (t = nominal).
proc rc_names {letter} {
    switch -- $letter {
        t { return {nom typical} }
        l { return {low low} }
        h { return {high high} }
    }
    error "rc letter '$letter'"
}

# The errors of the run folder of a Verilog bench made for (view, bench).
proc verilog_run_errors {rundir view bench} {
    set errs {}
    foreach f [list sim.f $bench.v sim.log] {
        if {![file exists [file join $rundir $f]]} { return [list "$f missing in $rundir"] }
    }
    set block [cells::bench_block $bench]
    set lines [split [string trim [slurp [file join $rundir sim.f]]] \n]
    if {"+define+FUNCTIONAL" ni $lines} { lappend errs "sim.f does not select the functional cell models" }
    set kit [expr {[info exists ::env(PDK_ROOT)] ? [file join $::env(PDK_ROOT) sky130A] : ""}]
    foreach m {primitives.v sky130_fd_sc_hd.v} {
        set want [file join $kit libs.ref sky130_fd_sc_hd verilog $m]
        if {$kit eq "" || $want ni $lines} { lappend errs "sim.f lacks the kit's $m (\$PDK_ROOT/sky130A/...)" }
    }
    set want_dut [cells::bench_netlist $view $bench]
    if {![llength [lsearch -all -glob $lines "*/$want_dut"]]} { lappend errs "view $view did not compile $want_dut" }
    set other [cells::bench_netlist [expr {$view eq "sch" ? "pex" : "sch"}] $bench]
    if {[llength [lsearch -all -glob $lines "*/$other"]]} { lappend errs "view $view compiled $other too" }
    if {"${block}_rtl.v" ni $lines || ![file exists [file join $rundir ${block}_rtl.v]]} {
        lappend errs "no ${block}_rtl.v (the RTL beside the netlist)"
    }
    if {![regexp -line {^RESULT done 1$} [slurp [file join $rundir sim.log]]]} { lappend errs "the simulation did not end" }
    return $errs
}

# The errors of one run folder made for (view, bench, corner id).
proc run_errors {rundir view bench cid {seed ""}} {
    if {$seed eq ""} { set seed [spec::cond mc_seed] }
    if {[dict get [cells::bench $bench] kind] eq "verilog"} { return [verilog_run_errors $rundir $view $bench] }
    set errs {}
    set c [spec::corner $cid]
    # temperature and supply: the corner's, or those the bench runs at instead (cells::conditions)
    set cond [cells::conditions $bench $view $cid]
    foreach f [list corner.lib $bench.spice dut.spice ngspice.log] {
        if {![file exists [file join $rundir $f]]} { return [list "$f missing in $rundir"] }
    }
    set lib [slurp [file join $rundir corner.lib]]
    set includes [lmap l [regexp -all -inline -line {^\.include\s+\S+} $lib] {file tail [lindex $l 1]}]
    # a bench on the kit's other model set (conditions: models ngspice): the kit's libs.tech/<set>/sky130.lib.spice at
    # the section of the corner's FETs, nothing of the reference set, no mismatch
    if {[dict exists $cond models] && [dict get $cond models] ne "combined"} {
        set set [dict get $cond models]
        set kit [expr {[info exists ::env(PDK_ROOT)] ? [file join $::env(PDK_ROOT) sky130A] : "no PDK_ROOT"}]
        set calls [regexp -all -inline -line {^\.lib\s+\S+\s+\S+\s*$} $lib]
        if {[llength $calls] != 1 || [lindex $calls 0 1] ne [file join $kit libs.tech $set sky130.lib.spice]
            || [lindex $calls 0 2] ne [dict get $c fet]} {
            lappend errs "corner.lib does not call the kit's $set set at section [dict get $c fet] ([join $calls {; }])"
        }
        if {[llength $includes] || [regexp -line {^\.param\s+MC_MM_SWITCH=1} $lib]} {
            lappend errs "corner.lib of the $set set also includes the reference set's pieces or mismatch"
        }
        if {[dict get [cells::bench $bench] mc]} { lappend errs "a Monte Carlo bench on the $set set" }
        set includes {}
        set skip_reference 1
    }
    lassign [split [dict get $c rc] ""] r cap
    lassign [rc_names $r] rpar rres
    lassign [rc_names $cap] cpar ccap
    set fet [dict get $c fet]
    foreach want [list parameters_fet_$fet.spice parameters_res_$rpar.spice parameters_cap_$cpar.spice \
                      $fet.spice res_${rres}__cap_${ccap}.spice] {
        if {[info exists skip_reference]} break
        if {$want ni $includes} { lappend errs "corner.lib lacks $want (corner $cid: fet $fet, rc [dict get $c rc])" }
    }
    foreach got $includes {
        if {[regexp {^parameters_(fet|res|cap)_} $got] &&
            $got ni [list parameters_fet_$fet.spice parameters_res_$rpar.spice parameters_cap_$cpar.spice]} {
            lappend errs "corner.lib includes $got, not of corner $cid"
        }
    }
    set mc [dict get [cells::bench $bench] mc]
    set mm_want [expr {$mc ? 1 : 0}]
    if {![info exists skip_reference] && (![regexp -line {^\.param\s+MC_MM_SWITCH=(\d)} $lib -> mm] || $mm != $mm_want)} {
        lappend errs "MC_MM_SWITCH is [expr {[info exists mm] ? $mm : {unset}}], want $mm_want"
    }
    set deck [slurp [file join $rundir $bench.spice]]
    # the supply a run settles at: its dc value, or the last point of a ramp (pwl) that brings it up
    if {[regexp -line {^Vsup\s+vdd\s+0\s+pwl\(([^)]*)\)} $deck -> pts]} { set vdd [lindex $pts end] } else {
        regexp -line {^Vsup\s+vdd\s+0\s+(\S+)} $deck -> vdd
    }
    if {![info exists vdd] || ![string is double -strict $vdd] || abs($vdd - [dict get $cond vdd]) > 1e-9} {
        lappend errs "supply [expr {[info exists vdd] ? $vdd : {not found}}] V, corner $cid has [dict get $cond vdd] V"
    }
    if {$mc && ![regexp -line "^\\s*setseed\\s+$seed\\s*\$" $deck]} {
        lappend errs "no 'setseed $seed' in the Monte Carlo deck"
    }
    # ngspice's own word on the temperature of every analysis it ran
    set temps [regexp -all -inline {TEMP = (-?[0-9.]+) and TNOM} [slurp [file join $rundir ngspice.log]]]
    if {[llength $temps] == 0} { lappend errs "ngspice.log names no analysis temperature" }
    foreach {- t} $temps {
        if {abs($t - [dict get $cond temp]) > 1e-6} {
            lappend errs "simulated at $t C, corner $cid is [dict get $cond temp] C"
            break
        }
    }
    set want_dut [cells::bench_netlist $view $bench]
    if {[string match {$PDK_ROOT/*} $want_dut] && [info exists ::env(PDK_ROOT)]} {
        set want_dut $::env(PDK_ROOT)[string range $want_dut 9 end]
    }
    if {![regexp -line {^\.include\s+(\S+)} [slurp [file join $rundir dut.spice]] -> dut] ||
        ![string match *$want_dut $dut]} {
        lappend errs "view $view simulated [expr {[info exists dut] ? $dut : {no netlist}}], not $want_dut"
    }
    # the blocks a deck simulates with its DUT (its `with`): with.spice must include each one's netlist of the same view
    if {![catch {cells::with_netlists $view $bench} want_with] && [llength $want_with]} {
        set wfile [file join $rundir with.spice]
        set got [expr {[file exists $wfile] ? [lmap {- f} [regexp -all -line -inline {^\.include\s+(\S+)} [slurp $wfile]] {set f}] : {}}]
        if {[llength $got] != [llength $want_with]} {
            lappend errs "with.spice includes [llength $got] netlists, the bench runs with [llength $want_with] ($want_with)"
        } else {
            foreach g $got w $want_with {
                if {![string match *$w $g]} { lappend errs "view $view simulated $g with the DUT, not $w" }
            }
        }
    }
    return $errs
}

# Every result under RESULTS must have a run folder under RUNS that matches the spec; returns {checked errors}.
proc tree_errors {results runs} {
    set errs {}
    set n 0
    foreach path [lsort [glob -nocomplain -directory $results */*/*.txt]] {
        lassign [lrange [file split $path] end-2 end] view bench file
        set cid [file rootname $file]
        # a timing run has no simulator inputs: flow/sta.tcl checks what OpenSTA read back, tests/test_sdc.tcl bites
        if {![catch {cells::bench $bench} info] && [dict get $info kind] eq "sta"} continue
        incr n
        set rundir [file join $runs $view $bench $cid]
        # a Monte Carlo bench that ran several seeds (its header's seeds) ran each in seed_<seed>/ of its folder
        set res [spec::read_result $path]
        set runs_of {}
        if {[dict exists $res seeds]} {
            set seeds [split [dict get $res seeds] ,]
            set have [lsort [lmap d [glob -nocomplain -directory $rundir -type d seed_*] {string range [file tail $d] 5 end}]]
            if {$have ne [lsort $seeds]} { lappend errs "$view/$bench/$cid: seed folders {$have}, the header's seeds {$seeds}" }
            foreach s $seeds { lappend runs_of [file join $rundir seed_$s] $s }
        } else {
            lappend runs_of $rundir ""
        }
        foreach {dir s} $runs_of {
            foreach e [run_errors $dir $view $bench $cid $s] { lappend errs "$view/$bench/$cid[expr {$s ne {} ? " seed $s" : {}}]: $e" }
        }
    }
    return [list $n $errs]
}

set test_name run_inputs
source [file join $top tests lib.tcl]

lassign [tree_errors [file join $top build results] [file join $top build runs]] n errs
puts "run_inputs: $n runs under build/runs"
group build [expr {$n > 0 ? $errs : [list "no result files under build/results"]}]

# The check must bite: a run named ss_hot whose corner.lib took nominal R and C, at 27 C, on 1.8 V.
set cases [file join $top tests cases]
lassign [tree_errors [file join $cases run_inputs_wrong results] [file join $cases run_inputs_wrong runs]] n errs
group case_wrong [expr {$n == 1 && [llength $errs] >= 4 ? {} : [list "planted errors not all found: $errs"]}]
lassign [tree_errors [file join $cases run_inputs_good results] [file join $cases run_inputs_good runs]] n errs
group case_good [expr {$n == 1 ? $errs : [list "case missing"]}]

# The model set must bite too: tb_detector_models (conditions: models ngspice) run on the reference set's tt
# library (run_inputs_models_wrong) fails; on the kit's ngspice set at tt (run_inputs_models_good, the kit path
# written at run time from $PDK_ROOT: a case holds no host path) it passes.
set errs {}
set mwork [file join $top build test run_inputs_models]
file delete -force $mwork
file copy [file join $cases run_inputs_models_wrong] $mwork
lassign [tree_errors [file join $mwork results] [file join $mwork runs]] n wrong
if {$n != 1 || ![string match "*does not call the kit's ngspice set*" [join $wrong]]} {
    lappend errs "reference set under the ngspice set's bench not found: $wrong"
}
set lib [file join $mwork runs sch tb_detector_models tt corner.lib]
set kit [expr {[info exists ::env(PDK_ROOT)] ? [file join $::env(PDK_ROOT) sky130A] : "no PDK_ROOT"}]
set fh [open $lib w]
puts $fh ".lib corner\n.lib [file join $kit libs.tech ngspice sky130.lib.spice] tt\n.endl corner"
close $fh
lassign [tree_errors [file join $mwork results] [file join $mwork runs]] n good
if {$n != 1 || [llength $good]} { lappend errs "the ngspice set's library flagged: $good" }
group case_models $errs

# The Verilog checks must bite: a copy of a real run of each Verilog bench passes; the same copy with the
# functional models dropped, the other view's netlist compiled and the simulation cut short fails on each.
set work [file join $top build test run_inputs]
file delete -force $work
set vbenches [lmap b [cells::benches] {if {[dict get [cells::bench $b] kind] eq "verilog"} {set b} else continue}]
set errs {}
foreach b $vbenches {
    set src [lindex [glob -nocomplain -directory [file join $top build runs sch $b] *] 0]
    if {$src eq ""} { lappend errs "$b: no sch run under build/runs to copy"; continue }
    foreach case {good wrong} {
        set dir [file join $work $case $b]
        file mkdir [file dirname $dir]
        file copy $src $dir
    }
    set good [verilog_run_errors [file join $work good $b] sch $b]
    if {[llength $good]} { lappend errs "$b: the untouched copy flagged: [join $good {; }]" }
    set dir [file join $work wrong $b]
    set f [slurp [file join $dir sim.f]]
    set f [string map [list +define+FUNCTIONAL\n "" [cells::bench_netlist sch $b] [cells::bench_netlist pex $b]] $f]
    set fh [open [file join $dir sim.f] w]; puts -nonewline $fh $f; close $fh
    set log [regsub -line {^RESULT done 1$} [slurp [file join $dir sim.log]] ""]
    set fh [open [file join $dir sim.log] w]; puts -nonewline $fh $log; close $fh
    set wrong [verilog_run_errors $dir sch $b]
    foreach want {functional "did not compile" "did not end"} {
        if {![string match *$want* [join $wrong]]} { lappend errs "$b: planted '$want' not found ([join $wrong {; }])" }
    }
}
group verilog_cases [expr {[llength $vbenches] ? $errs : [list "no Verilog bench"]}]

exit [expr {$misses > 0}]
