# test_bench_fail.tcl: a bench that fails leaves no result file, so the next make runs it again (and fails again)
# instead of taking what the failed run wrote as made. A scratch copy of the flow (Makefile mk flow spec cells hand:
# a bench's script may read files of hand/, its `sources`) under
# build/test/bench_fail/ gets tests/cases/bench_fail/tb_lvga_n2_ac.spice as its tb_lvga_n2_ac deck (the real deck up
# to its first Vc state, then `quit 1`), and make is asked twice for that bench's sch/tt result. Then the real deck
# goes back and the same make must write the result: the failure came from the deck, not from the copy.
#   tclsh tests/test_bench_fail.tcl        (needs the kit, xschem and ngspice: the copy builds its own netlists)
# One VERDICT line per group (tests/lib.tcl); exits 1 on any miss.
set top [file normalize [file join [file dirname [info script]] ..]]
set test_name bench_fail
source [file join $top tests lib.tcl]
source [file join $top flow spec.tcl]

set work [file join $top build test bench_fail]
set copy [file join $work p]
file delete -force $work
file mkdir $copy
foreach f {Makefile mk flow spec cells hand} { file copy [file join $top $f] $copy }
set deck [file join $copy cells lvga_n2 tb_lvga_n2_ac.spice]
set target [file join $copy build results sch tb_lvga_n2_ac tt.txt]
set failed [file join $copy build results sch tb_lvga_n2_ac tt.failed]

# make in the copy runs on its own, not as a part of the make that runs this test (no jobserver, no command-line
# variables handed down).
foreach k {MAKEFLAGS MFLAGS MAKELEVEL} { unset -nocomplain ::env($k) }

# Returns {status output}.
proc make_target {} {
    global copy target
    set status 0
    if {[catch {exec make -C $copy $target 2>@1} out opts]} {
        set status 1
        if {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} { set status [lindex [dict get $opts -errorcode] 2] }
    }
    return [list $status $out]
}

proc ran_bench {out} { return [string match "*flow/bench.tcl tb_lvga_n2_ac sch tt*" $out] }

file copy -force [file join $top tests cases bench_fail tb_lvga_n2_ac.spice] $deck
set runs {}
foreach n {1 2} {
    lassign [make_target] status out
    set errs {}
    if {$status == 0} { lappend errs "make exit 0 with a deck that quits with an error" }
    if {![ran_bench $out]} { lappend errs "make did not run the bench: [lindex [split [string trim $out] \n] end]" }
    if {![string match "*bench: ngspice failed*" $out]} { lappend errs "the driver did not report the failed run" }
    if {[file exists $target]} { lappend errs "a result file was left: [file tail $target]" }
    if {![file exists $failed] || ![dict exists [spec::read_result $failed] status] ||
        [dict get [spec::read_result $failed] status] ne "failed"} {
        lappend errs "no diagnostic [file tail $failed] with status failed"
    }
    group [lindex {- first_run_fails second_run_fails_again} $n] $errs
}

file copy -force [file join $top cells lvga_n2 tb_lvga_n2_ac.spice] $deck
lassign [make_target] status out
set errs {}
if {$status != 0 || ![ran_bench $out]} { lappend errs "real deck: exit $status: [lindex [split [string trim $out] \n] end]" }
if {![file exists $target] || [dict get [spec::read_result $target] status] ne "ok"} {
    lappend errs "real deck: no result with status ok"
}
if {[file exists $failed]} { lappend errs "real deck: the diagnostic of the failed run is still there" }
group real_deck_writes $errs

exit [expr {$misses > 0}]
