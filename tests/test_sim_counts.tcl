# test_sim_counts.tcl: every ngspice run is bounded by counts (flow/ngspice.tcl), and a run that reaches one fails
# with one clear line and leaves no result.
#   deck_writer  ngspice::limit_deck puts the options card of the counts after the title line and `stop after N`
#                before every analysis of the control section (none outside it), and refuses a deck that sets one of
#                the counts itself
#   decks        every committed deck (cells/*/tb_*.spice, hand/*.spice) takes the counts: no deck sets one itself,
#                and each of its analyses gets its `stop after` (a control section filled from a token gets them
#                when the driver writes the filled deck)
#   points, iter the cases of tests/cases/sim_count/ run through the bench driver (bench::run, in a scratch block
#                folder under build/test/sim_counts/): tb_countblk_points (a transient of more time points than the
#                count) and tb_countblk_iter (an operating point no stepping finds) each fail with "ngspice hit its
#                iteration/time-point limit: <bench> tt (...)" naming the kind of count, leave no result and a
#                <corner>.failed; their twins (_twin: 100 ns of transient; a linear law) pass with a result
#   tclsh tests/test_sim_counts.tcl        (ngspice; the driver writes the kit's corner library: needs the kit)
# One VERDICT line per group (tests/lib.tcl); exits 1 on any miss.
set top [file normalize [file join [file dirname [info script]] ..]]
set test_name sim_counts
source [file join $top tests lib.tcl]
source [file join $top flow bench.tcl]

set work [file join $top build test sim_counts]
file delete -force $work
file mkdir $work

# --- deck_writer -------------------------------------------------------------------------------------------------
set errs {}
set deck [join {
    "* a title"
    "V1 op 0 1"
    "R1 op 0 1k"
    ".control"
    "op"
    "  tran 1n 10n"
    "let x = 1"
    "  dc v1 0 1 0.1"
    ".endc"
    ".end"
} \n]
set got [split [ngspice::limit_deck $deck] \n]
set stop "stop after $ngspice::max_points"
if {[lindex $got 0] ne "* a title"} { lappend errs "title line moved: [lindex $got 0]" }
if {![regexp {^\.options itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1$} [lindex $got 2]]} {
    lappend errs "no options card after the title: [lindex $got 2]"
}
set want [list "V1 op 0 1" "R1 op 0 1k" ".control" $stop "op" "  $stop" "  tran 1n 10n" "let x = 1" "  $stop" \
    "  dc v1 0 1 0.1" ".endc" ".end"]
if {[lrange $got 3 end] ne $want} { lappend errs "deck written as: [join [lrange $got 3 end] { | }]" }
foreach bad {".options itl1=500" ".option klu itl4=100" "option gminsteps=10" "  option srcsteps = 3" ".options itl6=5"} {
    if {![catch {ngspice::limit_deck "* t\n$bad\n.end"} err]} {
        lappend errs "'$bad' taken"
    } elseif {![string match "*sets * itself*" $err]} {
        lappend errs "'$bad': $err"
    }
}
if {[catch {ngspice::limit_deck "* t\n.option klu reltol=1e-5\n.control\noption noopiter\nop\n.endc"} err]} {
    lappend errs "a deck with other options refused: $err"
}
group deck_writer $errs

# --- decks -------------------------------------------------------------------------------------------------------
set errs {}
set decks [concat [glob -directory [file join $top cells] */tb_*.spice] [glob -directory [file join $top hand] *.spice]]
foreach d $decks {
    if {[catch {ngspice::limit_deck [files::read $d]} text]} { lappend errs "[files::rel $d]: $text"; continue }
    set in 0
    set prev ""
    set n 0
    set filled 0
    foreach line [split $text \n] {
        set w [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$w eq ".control"} { set in 1 }
        if {$w eq ".endc"} { set in 0 }
        if {$in && [regexp {@[a-z0-9_]+@} $line]} { set filled 1 }
        if {$in && $w in $ngspice::analyses} {
            incr n
            if {[string trim $prev] ne $stop} { lappend errs "[files::rel $d]: '[string trim $line]' without its count" }
        }
        set prev $line
    }
    # a control section the driver fills from a token (a bench's tokens proc writes its runs) takes its counts
    # when the filled deck is written: limit_deck runs on the deck after fill_template
    if {$n == 0 && !$filled} { lappend errs "[files::rel $d]: no analysis found in its control section" }
}
if {[llength $decks] < 20} { lappend errs "only [llength $decks] decks found" }
group decks $errs

# --- points, iter --------------------------------------------------------------------------------------------------
# The cases as a block folder of a scratch cells/ (the driver finds benches by their block's folder).
set cases [file join $top tests cases sim_count]
set blk [file join $work cells countblk]
file mkdir $blk
foreach f [glob -directory $cases *] { file copy $f $blk }
set cells::root [file join $work cells]

# Runs one case bench at tt: {error-or-"" result-file failed-file}.
proc run_case {bench} {
    global work cases
    set result [file join $work results $bench tt.txt]
    set bad [catch {bench::run $bench sch tt -netlist [file join $cases countblk.spice] \
        -rundir [file join $work runs $bench] -result $result} err]
    return [list [expr {$bad ? $err : ""}] $result [file rootname $result].failed]
}

foreach {group bench kind} {points tb_countblk_points {time points} iter tb_countblk_iter iterations} {
    set errs {}
    lassign [run_case $bench] err result failed
    set line "ngspice hit its iteration/time-point limit: $bench tt ($kind: "
    if {$err eq ""} {
        lappend errs "$bench: the run passed"
    } elseif {[string first $line $err] < 0} {
        lappend errs "$bench: the error does not say '$line...': $err"
    }
    if {[file exists $result]} { lappend errs "$bench: a result was left: [files::rel $result]" }
    if {![file exists $failed] || [dict get [spec::read_result $failed] status] ne "failed"} {
        lappend errs "$bench: no [file tail $failed] with status failed"
    }
    lassign [run_case ${bench}_twin] err result failed
    if {$err ne ""} {
        lappend errs "${bench}_twin: $err"
    } elseif {![file exists $result] || [dict get [spec::read_result $result] status] ne "ok"} {
        lappend errs "${bench}_twin: no result with status ok"
    }
    group $group $errs
}

puts "test_sim_counts: [expr {$misses ? "$misses miss(es)" : "all checks pass"}]"
exit [expr {$misses > 0}]
