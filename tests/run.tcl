# run.tcl: the test harness behind make test. Runs the steps below in order, each from the repository root with
# stdin closed; a step passes when it exits 0 AND every VERDICT line it prints has the state PASS (the first
# all-uppercase word after VERDICT, flow/verdict_lines.tcl: FAIL, ERROR or no state word at all fail the step) and,
# when marked V, it prints at least one VERDICT line. Each step's output goes to build/test/<step>.out; a failing
# step shows its tail. Then the unmet list, then exactly the line "N passed, N failed". Exit 1 when any step failed.
# Run:  tclsh tests/run.tcl ?-steps FILE? ?STEP ...?   (make test ?STEPS="drc lvs"?; no STEP = all)
#   -steps FILE   a Tcl file that sets `steps` (same form as below) in place of this list (tests/test_harness.tcl);
#                 the outputs then go to build/test/<FILE's name>/
# Without the kit at $PDK_ROOT it prints "nokit: ..." and counts a failure: it never passes by skipping.

# The steps, in order. Extend here. name, V (must print a VERDICT line) or -, shell command.
set steps {
    spec_consistency  V  {tclsh tests/test_spec_consistency.tcl}
    spec_limits       V  {tclsh tests/test_spec_limits.tcl}
    spec_gates        V  {tclsh tests/test_spec_gates.tcl}
    records           V  {tclsh tests/test_records.tcl}
    words             V  {tclsh tests/test_words.tcl}
    plan              V  {tclsh tests/test_plan.tcl}
    hand_gates        V  {tclsh tests/test_hand_gates.tcl}
    plots_gates       V  {tclsh tests/test_plots.tcl}
    detector_post     V  {tclsh tests/test_detector_post.tcl}
    minmax            V  {tclsh tests/test_minmax.tcl}
    harness           V  {tclsh tests/test_harness.tcl}
    fault_defs        V  {tclsh tests/test_fault_defs.tcl}
    sim_counts        V  {tclsh tests/test_sim_counts.tcl}
    netlist-check     V  {make netlist-check}
    gates_netlist     V  {tclsh tests/test_gates_netlist.tcl}
    synth             V  {make synth}
    pnr               V  {make pnr}
    layout            -  {make layout}
    drc               V  {make drc}
    lvs               V  {make lvs}
    lvs_damage        V  {tclsh tests/test_lvs_damage.tcl}
    guard             V  {make guard}
    pex               V  {make pex}
    gates_signoff     V  {tclsh tests/test_gates_signoff.tcl}
    gates_digital     V  {tclsh tests/test_gates_digital.tcl}
    gates_release     V  {tclsh tests/test_gates_release.tcl}
    garbled           V  {tclsh tests/test_garbled.tcl}
    hand              V  {make hand-check}
    sim               -  {make postsim sim}
    sta               -  {make sta poststa}
    mc                -  {make mc}
    run_inputs        V  {tclsh tests/test_run_inputs.tcl}
    bench_fail        V  {tclsh tests/test_bench_fail.tcl}
    sdc               V  {tclsh tests/test_sdc.tcl}
    faults            V  {make faults}
    verdicts          V  {make verdicts}
}

# The step sim runs the benches of both views in one make (postsim sim): the extracted view's longest bench
# (tb_vga_law at pex, about 16 min on this machine) then runs beside the schematic's (tb_detector_mc and the
# detector sweeps) instead of after them; one after the other they took 953 s and 1168 s of a CI run on 8 cores.
# The extracted view's benches come first: make starts its jobs in the order of its goals, and with sim first
# tb_vga_law at pex started only after most schematic benches (a CI run on 6 cores was cut at this step's limit
# with it still running).
# No step has a clock of its own: every simulation is bounded by counts (flow/ngspice.tcl), and the one clock is
# the whole-run budget of .ci/run. No tool can wait on a prompt: each step runs with stdin closed (below), which every
# tool it starts inherits, and the drivers close it again where they start Magic, ngspice and the other tools, so a
# tool that falls back to reading commands reads end of file and exits.
set tail_lines 15

set top [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $top build test]
file mkdir $outdir
cd $top

source [file join $top flow verdict_lines.tcl]

proc tail {text n} {
    set lines [split [string trimright $text \n] \n]
    return [join [lmap l [lrange $lines end-[expr {$n - 1}] end] {string cat "    | " $l}] \n]
}

set wanted $argv
if {[lindex $argv 0] eq "-steps"} {
    source [lindex $argv 1]
    set wanted [lrange $argv 2 end]
    set outdir [file join $outdir [file rootname [file tail [lindex $argv 1]]]]
    file mkdir $outdir
}
set names [lmap {name flag cmd} $steps {set name}]
foreach w $wanted {
    if {$w ni $names} { puts stderr "run.tcl: no step '$w' (steps: [join $names { }])"; exit 2 }
}

set passed 0
set failed 0

# The kit first: without it every tool step is meaningless, and saying so plainly beats a wall of tool errors.
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
if {$pdk_root ne "" && [file isdirectory [file join $pdk_root sky130A libs.tech]]} {
    puts "PASS kit (sky130A at \$PDK_ROOT)"
    incr passed
} else {
    puts "nokit: no sky130A kit at \$PDK_ROOT (PDK_ROOT='$pdk_root')"
    puts "FAIL kit"
    incr failed
}

foreach {name flag cmd} $steps {
    if {[llength $wanted] && $name ni $wanted} continue
    set out [file join $outdir $name.out]
    puts "== $name: $cmd"
    flush stdout
    set t0 [clock seconds]
    set status 0
    if {[catch {exec bash -c $cmd < /dev/null > $out 2>@1} msg opts]} {
        set code [dict get $opts -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    set fh [open $out r]
    set text [read $fh]
    close $fh
    lassign [verdict_lines::judge $text] count bad
    set why {}
    if {$status != 0} { lappend why "exit $status" }
    if {[llength $bad]} { lappend why "[llength $bad] VERDICT line(s) not PASS" }
    if {$flag eq "V" && $count == 0} { lappend why "no VERDICT line" }
    set secs [expr {[clock seconds] - $t0}]
    if {![llength $why]} {
        puts "PASS $name ($secs s, $count VERDICT lines)"
        incr passed
    } else {
        puts "FAIL $name ($secs s): [join $why {, }]; output in [string range $out [string length $top/] end]"
        # The failing verdicts say most; the last lines then say how the step ended.
        if {[llength $bad]} {
            foreach line [lrange $bad 0 9] { puts "    > $line" }
            if {[llength $bad] > 10} { puts "    > ... [expr {[llength $bad] - 10}] more" }
            puts [tail $text 3]
        } else {
            puts [tail $text $tail_lines]
        }
        incr failed
    }
    flush stdout
}

puts ""
# The unmet list is part of the run: one that cannot be made (a malformed record, a crash) is a failure, never a
# silent gap.
if {[catch {exec [info nameofexecutable] [file join $top flow unmet.tcl] 2>@1} list]} {
    puts $list
    puts "FAIL unmet: the unmet list could not be made"
    incr failed
} else {
    puts $list
}
puts ""
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
