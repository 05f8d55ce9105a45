# bench.tcl: runs one bench (ngspice deck, or Verilog bench of a digital block) at one spec corner and writes its
# result file.
#   tclsh flow/bench.tcl BENCH VIEW CORNER ?-netlist FILE? ?-runs N? ?-ref FILE?
#     BENCH   a bench of a block: deck cells/<block>/BENCH.spice or .v, figures cells/<block>/BENCH.tcl; the DUT is
#             <block>
#     VIEW    sch (build/netlist/<block>.spice) | pex (build/pex/<block>.spice); a digital block's: its synthesized
#             and its routed netlist (flow/cells.tcl, view_netlist); -netlist overrides the file
#     CORNER  an id of spec/corners.tsv
#     -runs   runs of a Monte Carlo bench (default: mc_runs of spec/conditions.tsv)
#     -ref    the result of the bench this one reads (its `reads`; default: the one of the same view and corner in
#             the same results tree); it must come from the same netlist, or from the view's netlist of its own
#             block when it is a bench of another block; for a bench that reads several, a list of results in the
#             order of its `reads`
#   -> build/runs/VIEW/BENCH/CORNER/ (run folder), build/results/VIEW/BENCH/CORNER.txt
# As a library (source it): bench::run BENCH VIEW CORNER ?options? also takes -rundir DIR -result FILE.
#
# A Verilog bench <bench>.v (of a digital block) is compiled with iverilog together with the kit's functional cell
# models, the view's Verilog netlist of the block and the block's RTL renamed <block>_rtl, and run with vvp; its
# $display lines `RESULT key value...` are read as a deck's are. The corner then only names the result: the run is
# the same at every corner.
# Decks are plain ngspice decks with @name@ tokens: every name of spec/conditions.tsv, plus vdd and temp (from the
# corner, or from the bench's conditions proc), seed and runs, every further key of those conditions, and those the
# bench's `tokens` proc derives (from the result it reads, where it reads one). The driver writes
# beside the deck corner.lib (flow/corners.tcl) and dut.spice (the DUT netlist and one instance, XDUT, wired by pin
# name: the deck's nets carry the names of the pins on the DUT's .subckt line). Decks print `RESULT key value...`
# lines and end with `RESULT done 1`. The bench's script BENCH.tcl, namespace BENCH, turns them into figures:
#   proc post {lines ref}      -> dict of figures (ref: the dict of the result it reads, else empty)
#   proc tokens {ref tokens}   -> (optional, decks only) dict of deck tokens derived from the result it reads, or
#                                 from anything else (tokens then holds every other token): bench::context is
#                                 set before tokens and post are called, a dict view corner netlist rundir block
#   variable extras            figures written besides the `measure` names of its spec rows (the datasheet shows them)
#   variable reads             the bench whose result of the same view and corner it reads (empty: none), and
#   variable reads_figures     the figures of that result it needs as numbers. `reads` may list several benches:
#                              reads_figures is then a dict bench -> its figures, and the ref that tokens and post
#                              get a dict bench -> the dict of its result (one bench: that result's dict, as before)
#   variable with              other blocks the deck simulates with its DUT, each in the same view as the DUT (sch:
#                              build/netlist/<block>.spice, pex: build/pex/<block>.spice): a dict block -> {pin net ..},
#                              the nets of the pins that do not join the deck's net of the pin's own name (empty:
#                              every pin joins its namesake). The driver writes with.spice beside dut.spice: each
#                              block's .include and one instance X<block>, wired by pin name through that map like
#                              the DUT; the deck must `.include with.spice`, every net of an instance must be a node
#                              of the deck, and no .subckt may be defined by both a with netlist and the DUT's. make
#                              takes those netlists as inputs of the bench (with.<view>.<bench>); the header names
#                              them (with). In a planted fault's copy the with netlists stay the build's own.
#   variable mc                1 for a Monte Carlo bench: mismatch on, seed mc_seed, `runs` samples
#   variable seeds             (a Monte Carlo bench) the name of a key of spec/conditions.tsv listing further seeds
#                              (comma-separated) that make's full form also runs (CI's short form runs mc_seed
#                              alone), each in an ngspice of its own, all at once, mc_runs_full samples at every
#                              seed (-runs: that many); the run folder holds seed_<seed>/ per seed, post gets each
#                              seed's RESULT lines after a line `seed <seed>`, and the header carries seeds and
#                              seed_runs (comma-separated, in the same order) besides seed mc_seed and runs (its)
#   variable kit_cell          a kit standard cell as the DUT in place of the block (its .subckt from the kit's
#                              spice library, which dut.spice includes; the header names that library by $PDK_ROOT)
#   proc conditions {view corner}  -> (optional) dict temp vdd ... the bench runs at instead of the spec corner's
#                              (a Liberty's conditions: flow/timing.tcl); the header carries them, every key
#   variable sources           repository-relative files outside the block's folder that the script or the deck
#                              reads (a study's model the bench runs): make reruns the bench when one changes
#   variable beside            a view (sch), or full (the block's extraction with every net's resistance, where its
#                              pex view is the reduced one: cells::beside_netlist): the deck also simulates its
#                              block's netlist of that kind, beside the
#                              DUT in the same run (a cross-check of one view against the other): the driver writes
#                              it as beside.spice in the run folder, its .subckt renamed <block>_<view> so that it
#                              does not meet the DUT's; tokens beside_netlist and beside_cell; the header names it
# Figures are numbers, except `curve_<y>_vs_<x>` (x:y,... pairs, curve_text) and `samples_<name>` (one value per
# sample, comma-separated, samples_text), which plotting scripts read.
# The result starts with a header saying what was run: bench view corner fet rc temp vdd (and any further key of the
# bench's conditions), seed, runs (Monte Carlo), netlist (repository-relative, or $PDK_ROOT/... for a kit cell),
# commit (of the sources it ran on, files::commit) and status ok; flow/verdict.tcl checks it against what the row
# asks, and the reports name the run by its commit.
# A figure that is missing or not a number is written as nan and the driver exits 1. A result is written under a
# temporary name and renamed only when the simulator finished and every figure was measured; otherwise the driver
# writes CORNER.failed (status failed) instead and exits 1, so make runs the bench again next time.
source [file join [file dirname [info script]] spec.tcl]
source [file join [file dirname [info script]] corners.tcl]
source [file join [file dirname [info script]] cells.tcl]
# the one judge of a figure against a row's limits (verdict::judge), for a bench whose figures judge other rows
source [file join [file dirname [info script]] verdict.tcl]
# the counts that bound every ngspice run, and the judgement of a run that hit them
source [file join [file dirname [info script]] ngspice.tcl]

namespace eval bench {
    namespace import ::files::rel
    variable top [file normalize [file join [file dirname [info script]] ..]]
}

# The pin order of `.subckt CELL ...` in the DUT file (continuation lines included).
proc bench::dut_pins {netlist cell} {
    set text [regsub -all {\n\+} [files::read $netlist] " "]
    foreach line [split $text \n] {
        # words, not a Tcl list: a kit library's comments hold quotes that are no list syntax
        set line [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            set out {}
            foreach p [lrange $line 2 end] {
                if {[string first = $p] >= 0} break
                lappend out $p
            }
            return $out
        }
    }
    error "bench: no .subckt $cell in $netlist"
}

# Every pin of the DUT must be a node of the deck (a word of an element line before .control): a pin left open
# would float the DUT's net silently. MORE: further nodes of the circuit (the nets of the instances the driver
# writes beside the deck: a DUT pin wired to a block simulated with it is wired).
proc bench::check_wiring {name deck pins cell {more {}}} {
    set nodes [string tolower $more]
    foreach line [split [regsub -all {\n\+} $deck " "] \n] {
        # words, not a Tcl list: an expression in braces followed by a parenthesis is no list syntax
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".control"} break
        if {[string index [string trim $line] 0] in {* .} || [string trim $line] eq ""} continue
        lappend nodes {*}[string tolower [lrange $w 1 end]]
    }
    set open {}
    foreach p $pins { if {[string tolower $p] ni $nodes} { lappend open $p } }
    if {[llength $open]} { error "bench: $name wires no net for pin(s) $open of $cell" }
}

# The run folder of a Verilog bench: the bench as <bench>.v, the block's RTL as module <block>_rtl (a bench may
# run it beside the netlist as its reference) and sim.f, iverilog's command file: the kit's primitives and cell
# models in their functional form (no timing; flops switch one unit after their clock), the netlist, the RTL, the
# bench. The kit's models are read where the kit has them.
proc bench::write_verilog_run {rundir name deck netlist cell} {
    set models [file join [timing::kit_root] libs.ref sky130_fd_sc_hd verilog]
    foreach f {primitives.v sky130_fd_sc_hd.v} {
        if {![file exists [file join $models $f]]} { error "bench: no kit model $f (nokit)" }
    }
    set rtl [file join $::spec::top cells $cell $cell.v]
    set text [files::read $rtl]
    if {![regexp "\\mmodule\\s+$cell\\M" $text]} { error "bench: cells/$cell/$cell.v has no module $cell" }
    files::write [file join $rundir ${cell}_rtl.v] [regsub "\\mmodule(\\s+)$cell\\M" $text "module\\1${cell}_rtl"]
    file copy -force $deck [file join $rundir $name.v]
    set f [list "+define+FUNCTIONAL" "+define+UNIT_DELAY=#1" \
               [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v] [file normalize $netlist] \
               ${cell}_rtl.v $name.v]
    files::write [file join $rundir sim.f] "[join $f \n]\n"
}

proc bench::write_dut {path netlist cell pins} {
    set fh [open $path w]
    puts $fh "* DUT [rel $netlist], wired by pin name"
    puts $fh ".include [file normalize $netlist]"
    puts $fh "XDUT [join $pins] $cell"
    close $fh
}

# The names of the .subckt lines of a netlist, lower case (ngspice's own case).
proc bench::subckt_names {netlist} {
    set out {}
    foreach line [split [files::read $netlist] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt"} { lappend out [string tolower [lindex $w 1]] }
    }
    return $out
}

# with.spice: the other blocks a deck simulates with its DUT (the bench's `with`), each by its .include and one
# instance X<block> wired by pin name (the pins' nets through the bench's map, else their namesakes): a view's
# netlist keeps no fixed pin order (an extracted one takes Magic's). WITH: list of {block path text map}. A .subckt
# defined twice would be read once, silently (ngspice keeps the first and warns on stderr only), so a with netlist
# that defines one of the DUT's fails here. Returns a dict block -> the nets of its instance.
proc bench::write_with {path with dut_netlist} {
    set dut_subckts [subckt_names $dut_netlist]
    set lines [list "* blocks simulated with the DUT (the bench's with), each wired by pin name"]
    set nets_of {}
    foreach w $with {
        lassign $w block wpath wtext map
        set clash [lmap c [subckt_names $wpath] {if {$c in $dut_subckts} {set c} else continue}]
        if {[llength $clash]} {
            error "bench: $wtext and the DUT's netlist both define .subckt [join $clash {, }] (ngspice would keep one)"
        }
        set pins [dut_pins $wpath $block]
        dict for {p net} $map {
            if {$p ni $pins} { error "bench: the with map of $block names pin $p, which .subckt $block in $wtext has not" }
        }
        set nets [lmap p $pins {expr {[dict exists $map $p] ? [dict get $map $p] : $p}}]
        lappend lines "* $block: $wtext" ".include [file normalize $wpath]" "X$block [join $nets] $block"
        dict set nets_of $block $nets
    }
    files::write $path "[join $lines \n]\n"
    return $nets_of
}

proc bench::fill_template {template tokens} {
    set text [files::read $template]
    foreach name [lsort -unique [regexp -all -inline {@[a-z0-9_]+@} $text]] {
        set key [string trim $name @]
        if {![dict exists $tokens $key]} { error "bench: $template uses unknown token $name" }
        lappend map $name [dict get $tokens $key]
    }
    return [string map $map $text]
}

# The RESULT lines of a log, each as its words after RESULT (words, not a Tcl list: ngspice echoes deck lines that
# hold braces, which are no list syntax).
proc bench::raw_lines {log} {
    set out {}
    foreach line [split $log \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] eq "RESULT"} { lappend out [lrange $w 1 end] }
    }
    return $out
}

# a finite number: ngspice and Tcl both spell non-numbers as nan or inf
proc bench::is_num {x} { return [expr {[string is double -strict $x] && ![regexp -nocase {nan|inf} $x]}] }

# The last value of every single-valued RESULT key.
proc bench::raw_dict {lines} {
    set d {}
    foreach l $lines { if {[llength $l] == 2} { dict set d [lindex $l 0] [lindex $l 1] } }
    return $d
}

# Sample sigma from the pairwise differences, sum over i < j of (x_i - x_j)^2 / (n (n - 1)): the same number as
# mean_sigma's by another computation, for the cross-check of a reported sigma.
proc bench::sigma_pairs {xs} {
    set n [llength $xs]
    set ss 0.0
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set ss [expr {$ss + ([lindex $xs $i] - [lindex $xs $j]) ** 2}]
        }
    }
    return [expr {sqrt($ss / ($n * ($n - 1)))}]
}

# num / den, or nan where den is 0 (a figure that cannot be made, which its row then fails, not a stopped post)
proc bench::ratio {num den} {
    if {$den == 0} { return nan }
    return [expr {double($num) / $den}]
}

proc bench::mean_sigma {xs} {
    set n [llength $xs]
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $m) ** 2}] }
    return [list $m [expr {sqrt($ss / ($n - 1))}]]
}

# Level crossing of a sampled curve, linear interpolation: the first k with the level between y(k) and y(k+1).
proc bench::crossing {xs ys level} {
    for {set k 0} {$k < [llength $xs] - 1} {incr k} {
        set y0 [lindex $ys $k]
        set y1 [lindex $ys [expr {$k + 1}]]
        if {$y0 != $y1 && ($y0 - $level) * ($y1 - $level) <= 0} {
            set x0 [lindex $xs $k]
            set x1 [lindex $xs [expr {$k + 1}]]
            return [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
        }
    }
    error "no crossing of $level"
}

# Figures of one sampled curve y(x): n_falling (steps down by more than 0.01), first and last y and the step
# between them, x10 and x90 (where y crosses 10 % and 90 % of the step) and lindev, the largest departure from
# the chord between those two points inside them. A figure the curve cannot give stays unset.
proc bench::curve_figures {xs ys} {
    set n [llength $xs]
    set f {}
    set falling 0
    for {set k 0} {$k < $n - 1} {incr k} {
        if {[lindex $ys [expr {$k + 1}]] < [lindex $ys $k] - 0.01} { incr falling }
    }
    dict set f n_falling $falling
    set y0 [lindex $ys 0]
    set step [expr {[lindex $ys end] - $y0}]
    dict set f step $step
    dict set f first $y0
    dict set f last [lindex $ys end]
    if {[catch {
        set l10 [expr {$y0 + 0.1 * $step}]
        set l90 [expr {$y0 + 0.9 * $step}]
        set x10 [crossing $xs $ys $l10]
        set x90 [crossing $xs $ys $l90]
    }]} { return $f }
    dict set f x10 $x10
    dict set f x90 $x90
    set dev 0.0
    foreach x $xs y $ys {
        if {$x < min($x10, $x90) || $x > max($x10, $x90)} continue
        set line [expr {$l10 + ($x - $x10) * ($l90 - $l10) / ($x90 - $x10)}]
        set dev [expr {max($dev, abs($y - $line))}]
    }
    dict set f lindev $dev
    return $f
}

# The RESULT lines `TAG f1 .. fn` with exactly n fields whose fields from the from-th on (1: all) are numbers, as
# {f1 .. fn}, in the order printed: a line that did not measure is left out, so a bench counts what it got.
proc bench::rows {lines tag n {from 1}} {
    set out {}
    foreach l $lines {
        if {[lindex $l 0] ne $tag || [llength $l] != $n + 1} continue
        set ok 1
        foreach v [lrange $l $from end] { if {![is_num $v]} { set ok 0; break } }
        if {$ok} { lappend out [lrange $l 1 end] }
    }
    return $out
}

# The points of one curve: RESULT lines `TAG x y`, in the order printed.
proc bench::curve_points {lines tag} {
    set xs {}
    set ys {}
    foreach r [rows $lines $tag 2] {
        lappend xs [lindex $r 0]
        lappend ys [lindex $r 1]
    }
    return [list $xs $ys]
}

# Columns 1..ncols of a table a deck wrote (`wrdata`; its first line is skipped, column 0 is the time) over the rows
# with t0 <= t <= t1: a list of ncols sample lists.
proc bench::table_window {file t0 t1 ncols} {
    for {set i 1} {$i <= $ncols} {incr i} { set col($i) {} }
    foreach line [lrange [split [string trim [files::read $file]] \n] 1 end] {
        set w [regexp -all -inline {\S+} $line]
        set t [lindex $w 0]
        if {$t < $t0 || $t > $t1} continue
        for {set i 1} {$i <= $ncols} {incr i} { lappend col($i) [lindex $w $i] }
    }
    return [lmap i [lsort -integer [array names col]] { set col($i) }]
}

# Bin k of a DFT of equally spaced samples ys spanning whole periods (k periods of the line in the window), as
# {re im} (sums, not scaled: the peak amplitude of the line is 2 hypot(re, im) / n).
proc bench::dft_bin {ys k} {
    set n [llength $ys]
    set re 0.0
    set im 0.0
    set i 0
    foreach y $ys {
        set w [expr {2 * acos(-1) * $k * $i / $n}]
        set re [expr {$re + $y * cos($w)}]
        set im [expr {$im - $y * sin($w)}]
        incr i
    }
    return [list $re $im]
}

# The first harmonic of one period of samples (a DFT's bin 1) as {re im}.
proc bench::first_harmonic {ys} { return [dft_bin $ys 1] }

# The text of a figure curve_<y>_vs_<x>: x:y pairs, comma-separated, each number in format fmt.
proc bench::curve_text {xs ys fmt} {
    return [join [lmap x $xs y $ys {format $fmt:$fmt $x $y}] ,]
}

# The text of a figure samples_<name>: one value per sample, comma-separated, 6 significant digits.
proc bench::samples_text {xs} {
    return [join [lmap x $xs {format %.6g $x}] ,]
}

# A figure's text is valid: a number; for curve_<y>_vs_<x> x:y pairs, for samples_<name> numbers, comma-separated.
proc bench::is_figure {key v} {
    if {[regexp {^curve_.+_vs_.+$} $key]} {
        set items [lmap p [split $v ,] {split $p :}]
        set width 2
    } elseif {[string match samples_* $key]} {
        set items [split $v ,]
        set width 1
    } else {
        return [is_num $v]
    }
    if {$v eq ""} { return 0 }
    foreach item $items {
        if {[llength $item] != $width} { return 0 }
        foreach x $item { if {![is_num $x]} { return 0 } }
    }
    return 1
}

proc bench::fmt {v} {
    if {[is_num $v]} { return [format %.6g $v] }
    return $v
}

# The result a bench reads (of bench `reads`): made for the same view and corner, whole, and a number in every
# figure the reader needs; made from netlist, the DUT's own when `reads` is a bench of the same block, else the
# view's netlist of the block `reads` simulates (a bench may take another block's figures: its references, say).
# Returns its dict.
proc bench::read_ref {path reads figures view corner netlist} {
    if {![file exists $path]} { error "bench: no $reads result [rel $path] to check against: run $reads first" }
    set ref [spec::read_result $path]
    foreach {k want} [list bench $reads view $view corner $corner netlist [rel $netlist] status ok] {
        if {![dict exists $ref $k] || [dict get $ref $k] ne $want} {
            error "bench: [rel $path] is not $reads of $view $corner [rel $netlist] (its $k differs)"
        }
    }
    foreach k $figures {
        if {![dict exists $ref $k] || ![is_num [dict get $ref $k]]} { error "bench: [rel $path] has no number '$k'" }
    }
    return $ref
}

# The inputs of an ngspice run in RUNDIR: .spiceinit, corner.lib, dut.spice and the filled deck. Returns the dict
# of the deck's tokens.
# ngspice's start-up file of a run folder (flow/ngspice.tcl).
proc bench::write_spiceinit {dir} { ngspice::write_spiceinit $dir }

# Runs `ngspice -b DECK` in each of the folders DIRS, at most J at once, and waits for all; returns dict dir ->
# {ok seconds}. Each run writes its exit status to rc in its folder when it ends, which is what is watched (the end
# of a pipe from a process, open |, was seen only when the processes started after it had ended too, which kept
# free slots waiting). REPORT, when given, is called with the count done, the total, the folder, ok and seconds.
proc bench::run_jobs {dirs deck j {report ""}} {
    set left $dirs
    set running {}
    set state {}
    set done 0
    set total [llength $dirs]
    while {[llength $left] || [dict size $running]} {
        while {[dict size $running] < $j && [llength $left]} {
            set left [lassign $left d]
            file delete -force [file join $d rc] [file join $d rc.tmp]
            exec sh -c "cd '$d' && ngspice -b '$deck' < /dev/null > ngspice.log 2> ngspice.err; echo \$? > rc.tmp; mv rc.tmp rc" \
                < /dev/null > /dev/null 2> /dev/null &
            dict set running $d [clock milliseconds]
        }
        after 500
        foreach d [dict keys $running] {
            set rc [file join $d rc]
            if {![file exists $rc]} continue
            set ok [expr {[string trim [files::read $rc]] eq "0"}]
            set secs [expr {([clock milliseconds] - [dict get $running $d]) / 1000.0}]
            dict unset running $d
            dict set state $d [list $ok $secs]
            incr done
            if {$report ne ""} { {*}$report $done $total $d $ok $secs }
        }
    }
    return $state
}

# The seeds a Monte Carlo bench runs and the samples at each, in order (mc_seed first): a list seed runs ...
# runs_opt: the -runs option ("" when not given). mc_seed alone, at mc_runs, for a bench without `seeds` and in CI's
# short form; a bench with `seeds` runs in make's full form mc_seed and each further seed, mc_runs_full at every one.
proc bench::seed_plan {info runs_opt} {
    set fixed [spec::cond mc_seed]
    set others [expr {[dict get $info seeds] eq "" || [spec::short_form] ? {} : [split [spec::cond [dict get $info seeds]] ,]}]
    if {![llength $others]} {
        return [list $fixed [expr {$runs_opt ne "" ? $runs_opt : [spec::cond mc_runs]}]]
    }
    set r [expr {$runs_opt ne "" ? $runs_opt : [spec::cond mc_runs_full]}]
    set plan [list $fixed $r]
    foreach o $others {
        if {![string is integer -strict $o] || [dict exists $plan $o]} { error "bench: seed '$o' of [dict get $info seeds] is no further seed" }
        lappend plan $o $r
    }
    return $plan
}

proc bench::write_spice_run {rundir name info view corner_id netlist cell cond ref seed runs {beside ""} {with {}}} {
    write_spiceinit $rundir
    # the model set: the reference one, or the one the bench's conditions name (key models)
    set corner [spec::corner $corner_id]
    if {[dict exists $cond models]} { dict set corner models [dict get $cond models] }
    corners::write_lib [file join $rundir corner.lib] $corner [dict get $info mc]
    set pins [dut_pins $netlist $cell]
    write_dut [file join $rundir dut.spice] $netlist $cell $pins
    set with_nets [expr {[llength $with] ? [write_with [file join $rundir with.spice] $with $netlist] : {}}]
    set tokens [dict merge $cond [dict create seed $seed runs $runs]]
    if {$beside ne ""} {
        set bcell ${cell}_[dict get $info beside]
        set text [files::read $beside]
        set n [regsub -line -all "^(\\.subckt) ${cell}( |\$)" $text "\\1 $bcell\\2" text]
        if {$n != 1} { error "bench: [rel $beside] has no one .subckt $cell" }
        files::write [file join $rundir beside.spice] $text
        dict set tokens beside_netlist beside.spice
        dict set tokens beside_cell $bcell
    }
    foreach c [spec::read_tsv [spec::path conditions.tsv]] { dict set tokens [dict get $c name] [dict get $c value] }
    if {[info commands ::${name}::tokens] ne ""} {
        set tokens [dict merge $tokens [::${name}::tokens $ref $tokens]]
    }
    set deck [fill_template [dict get $info deck] $tokens]
    # a DUT pin may be wired to a block simulated with it, and a with block's pin to the DUT
    check_wiring $name $deck $pins $cell [concat {*}[dict values $with_nets]]
    if {[llength $with]} {
        # the blocks of with.spice are simulated only where the deck reads it, and each is wired like the DUT
        if {![regexp -line -nocase {^\s*\.include\s+with\.spice\s*$} $deck]} {
            error "bench: $name runs with [dict keys $with_nets], but its deck does not .include with.spice"
        }
        dict for {b nets} $with_nets { check_wiring $name $deck $nets "$b (with)" $pins }
    }
    # every run bounded by counts (flow/ngspice.tcl)
    set deck [ngspice::limit_deck $deck]
    files::write [file join $rundir $name.spice] $deck
    return $tokens
}

proc bench::run {name view corner_id args} {
    variable top
    set opt [dict create -netlist "" -runs "" -rundir "" -result "" -ref ""]
    foreach {k v} $args {
        if {![dict exists $opt $k]} { error "bench: unknown option '$k' (known: [dict keys $opt])" }
        dict set opt $k $v
    }
    set info [cells::bench $name]
    set kind [dict get $info kind]
    if {$kind ni {spice verilog}} { error "bench: $name is not a simulation bench (kind $kind)" }
    set cell [dict get $info block]
    # the DUT: the view's netlist of the block, or a kit cell from the kit's library; the header names it as
    # cells::bench_netlist does, or by its path when -netlist gives another
    set netlist_text [cells::bench_netlist $view $name]
    set netlist [file join $top $netlist_text]
    if {[dict get $info kit_cell] ne ""} {
        set cell [dict get $info kit_cell]
        set netlist [timing::kit_spice $cell]
    }
    if {[dict get $opt -netlist] ne ""} {
        set netlist [dict get $opt -netlist]
        set netlist_text [rel $netlist]
    }
    if {![file exists $netlist]} { error "bench: no DUT netlist $netlist for view $view" }
    set cond [cells::conditions $name $view $corner_id]
    set rundir [dict get $opt -rundir]
    if {$rundir eq ""} { set rundir [file join $top build runs $view $name $corner_id] }
    set result [dict get $opt -result]
    if {$result eq ""} { set result [file join $top build results $view $name $corner_id.txt] }

    # A run that fails leaves no result, but its would-be result (status failed) as CORNER.failed beside it; no
    # rule reads that name. The old result goes first: after a failed rerun it would stand for inputs it never saw.
    set failed_file [file rootname $result].failed
    file delete -force $result $failed_file

    set mc [dict get $info mc]
    set seed [expr {$mc ? [spec::cond mc_seed] : 0}]
    set plan [expr {$mc ? [seed_plan $info [dict get $opt -runs]] : [list 0 [spec::cond mc_runs]]}]
    set runs [lindex $plan 1]

    file delete -force $rundir
    file mkdir $rundir [file dirname $result]
    set ref {}
    set reads [dict get $info reads]
    if {[llength $reads]} {
        if {$kind ne "spice"} { error "bench: $name: a Verilog bench reads no other result" }
        # one bench read: -ref is its file; several: a list of files in the order of reads
        set reffiles [dict get $opt -ref]
        if {[llength $reads] == 1} { set reffiles [list $reffiles] }
        if {[dict get $opt -ref] ne "" && [llength $reffiles] != [llength $reads]} {
            error "bench: $name reads [llength $reads] results ($reads), -ref gives [llength $reffiles]"
        }
        set refs {}
        foreach r $reads {
            set reffile [lindex $reffiles [llength $refs]]
            if {$reffile eq ""} { set reffile [file join [file dirname [file dirname $result]] $r $corner_id.txt] }
            set ref_netlist [expr {[cells::bench_block $r] eq [dict get $info block] ? $netlist_text
                                   : [cells::bench_netlist $view $r]}]
            set figs [expr {[llength $reads] == 1 ? [dict get $info reads_figures] : [dict get $info reads_figures $r]}]
            dict set refs $r [read_ref $reffile $r $figs $view $corner_id $ref_netlist]
        }
        set ref [expr {[llength $reads] == 1 ? [dict get $refs $reads] : $refs}]
    }
    # the other blocks the deck simulates with the DUT, in the DUT's view (the build's own netlists)
    set with {}
    dict for {wb map} [dict get $info with] {
        if {$kind ne "spice"} { error "bench: $name: only an ngspice deck simulates other blocks with its DUT" }
        set wtext [cells::view_netlist $view $wb]
        set wpath [file join $top $wtext]
        if {![file exists $wpath]} { error "bench: no $view netlist $wtext of $wb, which $name simulates with its DUT" }
        lappend with [list $wb $wpath $wtext $map]
    }
    set beside {}
    if {[dict get $info beside] ne ""} {
        if {$kind ne "spice"} { error "bench: $name: only an ngspice deck runs a netlist beside its DUT" }
        set beside_text [cells::beside_netlist [dict get $info beside] [dict get $info block]]
        set beside [file join $top $beside_text]
        if {![file exists $beside]} { error "bench: no [dict get $info beside] netlist $beside_text to run beside the DUT" }
    }
    # what the bench's tokens and post procs may ask of the run
    variable context [dict create view $view corner $corner_id netlist $netlist rundir $rundir block [dict get $info block]]
    if {$kind eq "verilog"} {
        write_verilog_run $rundir $name [dict get $info deck] $netlist $cell
        set tool iverilog/vvp
        set log sim.log
        set command "iverilog -g2005 -s $name -c sim.f -o sim.vvp > iverilog.log 2> iverilog.err && exec vvp -n sim.vvp > sim.log 2> sim.err"
    } elseif {[llength $plan] == 2} {
        write_spice_run $rundir $name $info $view $corner_id $netlist $cell $cond $ref $seed $runs $beside $with
        set tool ngspice
        set log ngspice.log
        set command "exec ngspice -b $name.spice > ngspice.log 2> ngspice.err"
    } else {
        # one ngspice per seed, all at once (bench::run_jobs)
        set tool ngspice
        set log ngspice.log
        set subs {}
        foreach {s r} $plan {
            set sub [file join $rundir seed_$s]
            file mkdir $sub
            write_spice_run $sub $name $info $view $corner_id $netlist $cell $cond $ref $s $r $beside $with
            lappend subs $sub
        }
    }

    set t0 [clock milliseconds]
    if {$kind ne "verilog" && [llength $plan] > 2} {
        set state [run_jobs $subs $name.spice [llength $subs]]
        set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
        # every seed's run must have ended well and printed its done line; its lines follow `seed <seed>`
        set lines {}
        set done 1
        set failed 0
        set hit ""
        foreach {s r} $plan sub $subs {
            set sl [expr {[file exists [file join $sub $log]] ? [raw_lines [files::read [file join $sub $log]]] : {}}]
            if {![lindex [dict get $state $sub] 0] || ![dict exists [raw_dict $sl] done]} { set done 0; set failed 1 }
            if {$hit eq ""} { set hit [ngspice::limit_hit $sub] }
            lappend lines [list seed $s] {*}$sl
        }
        set log seed_*/ngspice.log
    } else {
        set failed [catch { exec sh -c "cd '$rundir' && $command" < /dev/null } msg]
        set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
        set lines [expr {[file exists [file join $rundir $log]] ? [raw_lines [files::read [file join $rundir $log]]] : {}}]
        set done [expr {[dict exists [raw_dict $lines] done]}]
        set hit [expr {$tool eq "ngspice" ? [ngspice::limit_hit $rundir] : ""}]
    }
    set figs [::${name}::post $lines $ref]

    set want {}
    # the measures of the rows judged on this view (a method's cross-check may be judged on the schematic alone)
    foreach r [spec::rows] {
        if {[dict get $r bench] eq $name && $view in [spec::row_views $r]} { lappend want [dict get $r measure] }
    }
    lappend want {*}[dict get $info extras]
    set missing {}
    set lines {}
    foreach k $want {
        set v nan
        if {[dict exists $figs $k]} { set v [dict get $figs $k] }
        if {![is_figure $k $v]} { lappend missing $k; set v nan }
        lappend lines "$k [fmt $v]"
    }
    lappend lines "sim_s [format %.1f $secs]"
    set why ""
    if {$hit ne ""} {
        # a run that reached a count is no result, whatever it printed before
        set why [ngspice::limit_line "$name $corner_id" $hit]
    } elseif {$failed || !$done} {
        set why "$tool failed in [rel $rundir] (see [file rootname $log].log and .err)"
    } elseif {[llength $missing]} {
        set why "$name $view $corner_id: not measured: $missing"
    }
    set header [list bench $name view $view corner $corner_id]
    dict for {k v} $cond { lappend header $k $v }
    lappend header seed $seed
    if {$mc} { lappend header runs $runs }
    if {$mc && [llength $plan] > 2} {
        lappend header seeds [join [dict keys $plan] ,] seed_runs [join [dict values $plan] ,]
    }
    lappend header netlist $netlist_text
    if {$beside ne ""} { lappend header beside $beside_text }
    if {[llength $with]} { lappend header with [join [lmap w $with {lindex $w 2}]] }
    lappend header commit [files::commit] status [expr {$why eq "" ? "ok" : "failed"}]
    set text "[join [concat [lmap {k v} $header {string cat $k " " $v}] $lines] \n]\n"
    if {$why ne ""} {
        files::write $failed_file $text
        error "bench: $why; no result, what was measured is in [rel $failed_file]"
    }
    files::write $result $text
    return $result
}

files::main [info script] "tclsh flow/bench.tcl BENCH VIEW CORNER ?-netlist FILE? ?-runs N? ?-ref FILE?" 3 bench::run
