# verdict.tcl: judges the result files of the benches against the spec rows (limits in force, spec/spec.tsv).
# Run:  tclsh flow/verdict.tcl ?-views sch,pex? ?-results DIR? ?-misses FILE?     (make verdicts ?VIEWS=sch?)
# Prints, for every row with a bench, every view of the row (or of -views) and every corner of the row:
#   VERDICT spec <id> <view> <corner> PASS|FAIL value=<v> lo=<lo> hi=<hi> [why]
# and exits 1 on any FAIL. A row fails where its result file is not read whole (result_read: a line not understood,
# a key with two values, cut short or empty; key_errors: a key its bench does not write), where its result's header differs
# from what was asked (want_header: the corner, the view's netlist of the bench's block, the seed, status ok), and
# where its view is missing (the
# extracted view of a block without layout generator and without an entry of spec/unbuilt.tsv). A figure past its
# limit that the record of known misses (spec/misses.tsv, -misses FILE) lists at that (row, view, corner) prints
#   LISTED spec <id> <view> <corner> MISS value=<v> lo=<lo> hi=<hi> (a known miss, recorded at <figure> ...)
# and does not fail the run, unless it misses by more than its recorded figure (by over a tenth of its recorded
# distance to the limit: record::worse; then it is a FAIL); a listed miss
# that now meets its limit prints its PASS line and a LISTED ... PASSES line (take it out of the record). A record
# that names an unknown row, view or corner, or is malformed, fails the run. Stretch rows are goals, not gates:
# they print STRETCH lines (met / not met) and never fail the run. Sourced by unmet.tcl, datasheet.tcl,
# release.tcl and the tests for the procs below.
source [file join [file dirname [info script]] record.tcl]

namespace eval verdict {
    variable results [file join $::spec::top build results]
}

# A field of a dict, or the default when absent or empty (no expr: a nan value must pass through as text).
proc verdict::field {d key default} {
    if {![dict exists $d $key] || [dict get $d $key] eq ""} { return $default }
    return [dict get $d $key]
}

proc verdict::is_number {v} {
    # Tcl reads nan and inf as doubles: a result that is not a finite number was not measured.
    if {![string is double -strict $v]} { return 0 }
    return [expr {![string match -nocase *nan* $v] && ![string match -nocase *inf* $v]}]
}

# The one judge: inclusive limits (lo <= v <= hi passes); an empty lo or hi is no bound; not a number fails.
proc verdict::judge {value row} {
    if {![is_number $value]} { return FAIL }
    set lo [dict get $row lo]
    set hi [dict get $row hi]
    if {$lo ne "" && $value < $lo} { return FAIL }
    if {$hi ne "" && $value > $hi} { return FAIL }
    return PASS
}

# "5.72 .. 6.32 dB", ">= 30 dB", "<= 1.5 dB": how a limit reads in the unmet list and the datasheet.
proc verdict::limit_text {lo hi unit} {
    if {$lo ne "" && $hi ne ""} { return "$lo .. $hi $unit" }
    if {$lo ne ""} { return ">= $lo $unit" }
    if {$hi ne ""} { return "<= $hi $unit" }
    return "no limit"
}

proc verdict::result_path {view bench corner {dir ""}} {
    variable results
    if {$dir eq ""} { set dir $results }
    return [file join $dir $view $bench $corner.txt]
}

# A path as printed: relative to the repository when inside it, so no host path reaches a report.
proc verdict::show_path {path} {
    set top $::spec::top/
    set path [file normalize $path]
    if {[string first $top $path] == 0} { return [string range $path [string length $top] end] }
    return $path
}

# The header a result made for (view, bench, corner) must carry: the bench, view and corner; the conditions of the
# bench at that corner (cells::conditions: the corner's fet, rc, temp and vdd, or those the bench runs at instead,
# with every further key such as the Liberty it must use); seed mc_seed for a Monte Carlo bench, else 0 (and seeds,
# mc_seed and the further seeds, for a bench that runs them); a Monte Carlo bench's least runs (and seed_runs); the DUT
# netlist of the view (cells::bench_netlist); the netlist run beside it (a bench with `beside`); the netlists of the
# blocks simulated with it, in the same view (a bench with `with`); status ok. Errors
# when the bench or the corner is unknown.
proc verdict::want_header {view bench corner} {
    set info [cells::bench $bench]
    set want [dict create bench $bench view $view corner $corner]
    set want [dict merge $want [cells::conditions $bench $view $corner]]
    dict set want seed [expr {[dict get $info mc] ? [spec::cond mc_seed] : 0}]
    # a Monte Carlo figure stands on at least the samples the form asks (runs, and seed_runs at every seed: header_errors
    # takes these two as least counts, since `make mc RUNS=N` may run more): mc_runs, or mc_runs_full at each seed of a
    # bench that runs further seeds in make's full form
    if {[dict get $info mc]} { dict set want runs [spec::cond mc_runs] }
    # a bench that also runs further seeds in make's full form (its `seeds`, flow/bench.tcl) must have run them all
    if {[dict get $info mc] && [dict exists $info seeds] && [dict get $info seeds] ne "" && ![spec::short_form]} {
        set seeds [concat [spec::cond mc_seed] [split [spec::cond [dict get $info seeds]] ,]]
        dict set want seeds [join $seeds ,]
        dict set want runs [spec::cond mc_runs_full]
        dict set want seed_runs [join [lrepeat [llength $seeds] [spec::cond mc_runs_full]] ,]
    }
    dict set want netlist [cells::bench_netlist $view $bench]
    if {[dict exists $info beside] && [dict get $info beside] ne ""} { dict set want beside [cells::beside_netlist [dict get $info beside] [dict get $info block]] }
    if {[dict exists $info with] && [dict size [dict get $info with]]} { dict set want with [join [cells::with_netlists $view $bench]] }
    dict set want status ok
    return $want
}

# What a run used must be what was asked for its file: want_header. Returns the list of mismatches (empty when the
# header is right).
proc verdict::header_errors {res view bench corner} {
    if {[catch {want_header $view $bench $corner} want]} { return [list $want] }
    set errs {}
    dict for {k w} $want {
        if {![dict exists $res $k]} { lappend errs "no '$k' in header"; continue }
        set got [dict get $res $k]
        if {$k in {temp vdd}} {
            set ok [expr {[is_number $got] && abs($got - $w) < 1e-9}]
        } elseif {$k in {runs seed_runs}} {
            # least counts, one per seed: as many as asked, each a whole number at least the one asked
            set gs [split $got ,]
            set ws [split $w ,]
            set ok [expr {[llength $gs] == [llength $ws]}]
            foreach g $gs x $ws {
                if {![string is integer -strict $g] || $g < $x} { set ok 0 }
            }
            if {!$ok} { lappend errs "$k=$got (asked: at least $w)"; continue }
        } else {
            set ok [expr {$got eq $w}]
        }
        if {!$ok} { lappend errs "$k=$got (asked: $w)" }
    }
    return $errs
}

# A result file read whole: returns {res errs}, res the dict of spec::read_result and errs what is wrong with its
# form. Every writer (flow/bench.tcl, flow/sta.tcl) writes a line `key value` per key (bench.tcl a measure two rows
# share twice, with one value) and ends with `sim_s <seconds>` and a line end: a line of another shape, a key with
# two values, or a file that does not end so (cut short, or empty) is an error. Comment lines (#) and blank lines are
# not judged.
proc verdict::result_read {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set res [dict create]
    set errs {}
    set last ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        # a key of letters, digits and _ (a letter first), blanks, then the value as written, as spec::read_result
        # takes it (a value such as $PDK_ROOT/... is text); string commands: a regexp here cost most of the verdicts'
        # time
        set end [string wordend $line 0]
        set key [string range $line 0 [expr {$end - 1}]]
        set value [string trimleft [string range $line $end end]]
        if {![string is alpha -strict [string index $key 0]] || [string first [string index $line $end] " \t"] < 0 ||
            $value eq ""} {
            lappend errs "a line not understood: '[string range $line 0 60]'"
            continue
        }
        # bench.tcl writes a measure two rows share twice, with one value: two values are two readings of one key
        if {[dict exists $res $key] && [dict get $res $key] ne $value} { lappend errs "key '$key' twice, with two values" }
        dict set res $key $value
        set last $key
    }
    if {$text eq ""} {
        lappend errs "empty"
    } elseif {[string index $text end] ne "\n" || $last ne "sim_s"} {
        lappend errs "cut short: it does not end with its sim_s line"
    }
    return [list $res $errs]
}

# The keys of a result that its bench does not write: every key must be a header key (want_header's, and commit,
# runs, seeds, seed_runs, the timing keys liberty, rc_corner, spef), the measure of a row of the bench, one of the
# bench's extras, or sim_s. Returns the errors (a key no writer of the bench writes is a garbled line).
proc verdict::key_errors {res view bench corner} {
    if {[catch {want_header $view $bench $corner} want]} { return [list $want] }
    set allowed [concat [dict keys $want] {commit runs seeds seed_runs sim_s liberty rc_corner spef} [bench_figures $bench]]
    set errs {}
    foreach k [dict keys $res] { if {$k ni $allowed} { lappend errs "'$k' is no key of $bench's results" } }
    return $errs
}

# The figures a bench writes: the measures of its rows and its extras. Kept per bench while spec/spec.tsv stays the
# same file (the verdicts ask for every row, view and corner: reading the table each time cost most of their time).
proc verdict::bench_figures {bench} {
    variable figures_read
    set path [spec::path spec.tsv]
    set key [list $path [file mtime $path] [file size $path]]
    if {![info exists figures_read] || [lindex $figures_read 0] ne $key} { set figures_read [list $key {}] }
    if {![dict exists [lindex $figures_read 1] $bench]} {
        set out {}
        foreach r [spec::rows] { if {[dict get $r bench] eq $bench} { lappend out [dict get $r measure] } }
        lappend out {*}[dict get [cells::bench $bench] extras]
        lset figures_read 1 [dict merge [lindex $figures_read 1] [dict create $bench $out]]
    }
    return [dict get [lindex $figures_read 1] $bench]
}

# One (row, view, corner): dict with status (PASS|FAIL), value (the number, nan, or 'missing') and why.
proc verdict::judge_file {row view corner {dir ""}} {
    set bench [dict get $row bench]
    set path [result_path $view $bench $corner $dir]
    if {![file exists $path]} {
        return [dict create status FAIL value missing why "no result file [show_path $path]"]
    }
    if {[catch {result_read $path} got]} {
        return [dict create status FAIL value missing why "unreadable [show_path $path]: $got"]
    }
    lassign $got res errs
    lappend errs {*}[key_errors $res $view $bench $corner]
    if {[llength $errs]} {
        return [dict create status FAIL value [field $res [dict get $row measure] missing] \
            why "result file [show_path $path] not read whole: [join [lrange $errs 0 2] {; }]"]
    }
    set measure [dict get $row measure]
    set value [field $res $measure missing]
    set status [judge $value $row]
    set why ""
    if {$value eq "missing"} { set why "no '$measure' in [show_path $path]" }
    set errs [header_errors $res $view $bench $corner]
    if {[llength $errs]} {
        set status FAIL
        set why "header: [join $errs {; }]"
    }
    return [dict create status $status value $value why $why]
}

# Every (view, corner) of a row, restricted to the given views (empty = all of the row's views but the pending).
# Returns a list of dicts: view corner status value why listed (listed: the entry of the record of known misses at
# that (row, view, corner), or {}). A pending view (cells::view_state: the extracted view of a block without layout,
# "not built yet" by its entry in spec/unbuilt.tsv) is not judged here; a missing one (no layout generator, no entry)
# fails at each of its corners. A listed FAIL that misses by more than its record says so in its why.
proc verdict::row_checks {row {views {}} {dir ""} {record ""}} {
    if {$record eq ""} { set record [record::misses] }
    set id [dict get $row id]
    set out {}
    foreach view [spec::row_views $row] {
        if {[llength $views] && $view ni $views} continue
        set state [cells::view_state $row $view]
        if {$state eq "pending"} continue
        foreach corner [spec::view_corners $row $view] {
            if {$state eq "missing"} {
                set block [cells::bench_block [dict get $row bench]]
                set c [dict create status FAIL value missing why "view $view of $block cannot be built: no layout\
                    generator cells/$block/$block.tcl, and no entry $block.$view in spec/unbuilt.tsv says it is not built yet"]
            } else {
                set c [judge_file $row $view $corner $dir]
            }
            set listed [record::lookup $record $id $view $corner]
            if {[llength $listed] && [dict get $c status] eq "FAIL" && [is_number [dict get $c value]] &&
                [dict get $c why] eq "" && [record::worse $row $listed [dict get $c value]]} {
                dict set c why "misses by more than its record in spec/misses.tsv ([dict get $listed figure])"
            }
            dict set c listed $listed
            lappend out [dict merge [dict create view $view corner $corner] $c]
        }
    }
    return $out
}

# A check's state: PASS, LISTED (a FAIL of a figure past its limit that the record of known misses lists, no worse
# than recorded) or FAIL.
proc verdict::state {c} {
    if {[dict get $c status] eq "PASS"} { return PASS }
    if {[llength [dict get $c listed]] && [is_number [dict get $c value]] && [dict get $c why] eq ""} { return LISTED }
    return FAIL
}

proc verdict::has_bench {row} { return [expr {[dict get $row bench] ni {- ""}}] }

proc verdict::main {argv} {
    set views {}
    set dir ""
    foreach {opt val} $argv {
        switch -- $opt {
            -views   { set views [split $val ,] }
            -results { set dir $val }
            -misses  { set record::misses_file $val }
            default  { puts stderr "usage: verdict.tcl ?-views sch,pex? ?-results DIR? ?-misses FILE?"; exit 2 }
        }
    }
    foreach v $views {
        if {$v ni {sch pex}} { puts stderr "verdict: unknown view '$v' (sch, pex)"; exit 2 }
    }
    set fails 0
    set lines 0
    set listed 0
    if {[catch {record::misses} record]} {
        puts "VERDICT spec misses-record FAIL ($record)"
        exit 1
    }
    foreach e [record::misses_errors $record] {
        puts "VERDICT spec misses-record FAIL ($e)"
        incr fails
    }
    foreach row [spec::rows] {
        if {![has_bench $row]} continue
        set id [dict get $row id]
        set lo [field $row lo -]
        set hi [field $row hi -]
        set stretch [expr {[dict get $row kind] eq "stretch"}]
        foreach c [row_checks $row $views $dir $record] {
            set where "spec $id [dict get $c view] [dict get $c corner]"
            set state [state $c]
            set tail "value=[dict get $c value] lo=$lo hi=$hi"
            set entry [dict get $c listed]
            incr lines
            if {$stretch} {
                set line "STRETCH $where [expr {$state eq "PASS" ? "met" : "not-met"}] $tail"
            } elseif {$state eq "LISTED"} {
                set line "LISTED $where MISS $tail (a known miss, recorded at [dict get $entry figure] in spec/misses.tsv)"
                incr listed
            } else {
                set line "VERDICT $where $state $tail"
                if {$state eq "FAIL"} { incr fails }
            }
            if {[dict get $c why] ne ""} { append line " ([dict get $c why])" }
            puts $line
            if {$state eq "PASS" && [llength $entry]} {
                puts "LISTED $where PASSES $tail (listed in spec/misses.tsv as a miss of [dict get $entry figure]:\
                    take it out of the record)"
            }
        }
    }
    if {$lines == 0} {
        puts "VERDICT spec - - - FAIL (no row with a bench in views '[join $views ,]': nothing judged)"
        exit 1
    }
    puts "verdicts: $lines judged, $fails failed, $listed listed misses (spec/misses.tsv)"
    exit [expr {$fails > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    verdict::main $argv
}
