# ngspice.tcl: what every ngspice run of the flow shares (the bench driver flow/bench.tcl, and hand/): its start-up
# file, the counts that bound it, and the judgement of a run that hit them. Sourced, never run.
#   ngspice::write_spiceinit DIR   .spiceinit of a run folder: the kit's behaviour, no model check, one thread a run
#   ngspice::limit_deck TEXT       -> the deck TEXT with its counts: the options card of `options` after its title
#                                     line, and `stop after <max_points>` before every analysis of its control
#                                     section; a deck that sets one of those options itself is an error (the counts
#                                     are the flow's, the same for every run)
#   ngspice::limit_hit DIR         -> "" when the run in DIR (ngspice.log, ngspice.err) hit no count, else what ngspice
#                                     printed when it did, "time points: ..." or "iterations: ..."
#   ngspice::limit_line WHAT HIT   -> the one line a caller fails with: "ngspice hit its iteration/time-point limit:
#                                     WHAT (HIT)", WHAT the bench and corner (or the hand run)
# Every simulation is bounded by counts, never by seconds (the whole-run budget of .ci/run is the only clock):
# - Newton iterations: ngspice's own counts, written out so that no deck changes them: itl1 (an operating point's
#   first solve), itl2 (each step of gmin and source stepping, and each point of a dc sweep), itl4 (each time point of
#   a transient); ngspice-45's NIiter takes at least 100 iterations whatever the count (niiter.c), so itl2 and itl4
#   act as 100. gminsteps=1 and srcsteps=1 (itl6) are its default dynamic stepping: each step is bounded by itl2, and
#   the step factor has a floor (1.00005) below which the stepping gives up. A transient point that does not converge
#   divides the step by 8, and the run stops with "Timestep too small" below delmin (1e-11 of the largest step).
#   These are ngspice's defaults: stating them changes no figure. A fixed ladder (gminsteps or srcsteps above 1)
#   would bound the stepping more tightly but is another algorithm, one that the extracted detector's first point
#   does not pass through (docs/flow-traps.md): it is not used.
# - Time points: `stop after N` (ngspice's breakpoint on the count of an analysis's output points; it holds for the
#   circuit loaded when it is set and is gone after `reset` or `mc_source`, hence one before every analysis). An
#   analysis that reaches it is interrupted; the run fails. N is about 7 times the largest analysis of the flow
#   seen in a build of make's full form (5280 analyses, their "No. of Data Rows" in ngspice.log; the benches' results
#   of commit f878b56): 29465 points in hand/loop_model.tcl's run `static`, 26643 in a bench's (tb_detector_sweep at
#   pex ff_cold).
# A run that reaches a count fails: ngspice prints "simulation interrupted" (time points), or "solution failed",
# "Timestep too small", "simulation(s) aborted" (iterations, once every way to a point failed), and limit_hit finds
# it in either of its outputs; the caller leaves no result. "source stepping failed" alone is no failure: ngspice-45
# then tries a transient operating point (optran, on by default: 10 us at 100 ns steps, no output points, so no
# `stop after` reaches it), which finds the point of the planted fault loop_cap_open (a floating node).
source [file join [file dirname [info script]] files.tcl]

namespace eval ngspice {
    # the options card: ngspice-45's defaults of its iteration counts and stepping (see above)
    variable options {itl1 100 itl2 50 itl4 10 gminsteps 1 srcsteps 1}
    # output points of one analysis
    variable max_points 200000
    # the analysis commands of a control section
    variable analyses {ac dc disto noise op pz sens tf tran pss sp run}
    # what ngspice prints when a run hit a count: kind -> pattern
    variable hit_patterns {
        {time points} {condition met: stop +after \d+|\S+ simulation interrupted}
        iterations    {(?:DC|Transient) solution failed|[Tt]imestep too small|simulation\(s\) aborted}
    }
}

proc ngspice::write_spiceinit {dir} {
    files::write [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

proc ngspice::limit_deck {text} {
    variable options
    variable max_points
    variable analyses
    set counted [join [lmap {k v} $options {string cat $k}] |]
    # itl6 is srcsteps by another name
    append counted |itl6|itl3|itl5
    set lines [split $text \n]
    set out [list [lindex $lines 0] \
        "* the counts of every ngspice run (flow/ngspice.tcl): ngspice's own iteration counts, written out" \
        ".options [join [lmap {k v} $options {string cat $k = $v}] { }]"]
    set in_control 0
    foreach line [lrange $lines 1 end] {
        set w [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {[string index $w 0] ne "*" && [regexp -nocase "^\\s*\\.?options?\\M.*\\m($counted)\\s*=" $line -> key]} {
            error "ngspice: the deck sets $key itself (the counts are flow/ngspice.tcl's): $line"
        }
        if {$w eq ".control"} { set in_control 1 }
        if {$w eq ".endc"} { set in_control 0 }
        if {$in_control && $w in $analyses} {
            regexp {^\s*} $line indent
            lappend out "${indent}stop after $max_points"
        }
        lappend out $line
    }
    return [join $out \n]
}

proc ngspice::limit_hit {dir} {
    variable hit_patterns
    foreach f {ngspice.log ngspice.err} {
        set path [file join $dir $f]
        if {![file exists $path]} continue
        set text [files::read $path]
        foreach {kind re} $hit_patterns {
            if {[regexp -line $re $text line]} { return "$kind: [string trim $line] ([files::rel $path])" }
        }
    }
    return ""
}

proc ngspice::limit_line {what hit} { return "ngspice hit its iteration/time-point limit: $what ($hit)" }
