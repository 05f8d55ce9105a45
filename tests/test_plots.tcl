# test_plots.tcl: flow/plot.tcl on the small results tree of tests/cases/plots_results/ (a curve key at two corners,
# a samples key of 30 values): one PNG per curve key and per samples key and corner, each a real PNG of the set size
# with no text chunk, byte-identical on a second run, listed by plot::index with n / mean / sigma in the caption,
# a stale plot removed (a tree without its key); and a malformed curve value (tests/cases/plots_bad_curve/), a value not measured (nan at one
# corner: tests/cases/plots_nan/, named as a miss, the other corner still drawn) or no gnuplot fails the run.
# Run:  tclsh tests/test_plots.tcl        (writes build/test/plots/)
# Calls the real plot.tcl, never a copy. One VERDICT line per group (tests/lib.tcl); exit 1 on a miss.
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top flow plot.tcl]
set work [file join $top build test plots]
file delete -force $work
file mkdir $work

set test_name plots
source [file join $top tests lib.tcl]

set script [file join $top flow plot.tcl]
set good [file join $top tests cases plots_results]
set bad [file join $top tests cases plots_bad_curve]
# What the case tree holds: a curve key at tt and ss_hot, a samples key at tt.
set want_pngs [lsort {tb_case_sweep_sch_curve_gain_db_vs_vc.png tb_case_mc_sch_samples_step_db_tt.png}]

# Runs plot.tcl; returns {exit-status output}. env: extra environment for the child (name value ...).
proc plot_run {results out {env {}}} {
    global script
    # only the names set are put back: unsetting the whole env array would unlink it from the environment
    set saved {}
    foreach {k v} $env {
        if {[info exists ::env($k)]} { dict set saved $k $::env($k) }
        set ::env($k) $v
    }
    set status 0
    if {[catch {exec [info nameofexecutable] $script -results $results -o $out 2>@1} text opts]} {
        set code [dict get $opts -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    foreach {k v} $env {
        if {[dict exists $saved $k]} { set ::env($k) [dict get $saved $k] } else { unset ::env($k) }
    }
    return [list $status $text]
}

proc slurp_bin {path} { set fh [open $path rb]; set d [read $fh]; close $fh; return $d }

# PNG chunk types in file order.
proc png_chunks {data} {
    set out {}
    set i 8
    while {$i + 8 <= [string length $data]} {
        binary scan [string range $data $i [expr {$i + 7}]] Ia4 len type
        lappend out $type
        incr i [expr {12 + $len}]
    }
    return $out
}

# Two runs of the good tree.
set errs {}
foreach run {a b} {
    lassign [plot_run $good [file join $work $run]] rc($run) out($run)
    if {$rc($run)} { lappend errs "run $run: exit $rc($run): $out($run)" }
}
set got [lsort [glob -nocomplain -tails -directory [file join $work a] *.png]]
if {$got ne $want_pngs} { lappend errs "PNGs [join $got {, }], want [join $want_pngs {, }]" }
foreach png $want_pngs {
    if {![string match "*plot: wrote *$png*" $out(a)]} { lappend errs "no 'plot: wrote' line for $png" }
}
group files $errs

set errs {}
foreach png $got {
    set data [slurp_bin [file join $work a $png]]
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n"} { lappend errs "$png: no PNG signature"; continue }
    if {[string length $data] <= 1024} { lappend errs "$png: [string length $data] bytes, want > 1 kB" }
    binary scan [string range $data 16 23] II w h
    if {"$w,$h" ne $plot::size} { lappend errs "$png: ${w}x$h, want $plot::size" }
    set text [lsearch -all -inline -regexp [png_chunks $data] {^(tEXt|zTXt|iTXt|tIME)$}]
    if {[llength $text]} { lappend errs "$png: metadata chunks [join $text {, }]" }
    if {[string first $top $data] >= 0} { lappend errs "$png: holds the host path" }
}
group png $errs

set errs {}
foreach f [lsort [glob -nocomplain -tails -directory [file join $work a] *]] {
    if {[slurp_bin [file join $work a $f]] ne [slurp_bin [file join $work b $f]]} {
        lappend errs "$f differs between runs"
    }
}
if {$out(a) ne [string map [list /b/ /a/] $out(b)]} { lappend errs "output differs between runs" }
group repeat $errs

# The index lists what was written; the histogram caption carries n, mean and sigma (n - 1) of the samples.
set errs {}
set idx [plot::index [file join $work a]]
if {[lsort [lmap e $idx {lindex $e 0}]] ne $want_pngs} { lappend errs "index lists [lmap e $idx {lindex $e 0}]" }
set res [spec::read_result [file join $good sch tb_case_mc tt.txt]]
set xs [split [dict get $res samples_step_db] ,]
set m [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
set ss 0.0
foreach x $xs { set ss [expr {$ss + ($x - $m) ** 2}] }
set want "n 30, mean [format %.4g $m] dB, sigma [format %.4g [expr {sqrt($ss / 29)}]] dB, seed 20261216, runs 30"
foreach e $idx {
    lassign $e png caption
    if {[string match *samples* $png] && [string first $want $caption] < 0} {
        lappend errs "caption '$caption' lacks '$want'"
    }
    if {[string match *curve* $png] && ![string match "*corners tt, ss_hot" $caption]} {
        lappend errs "caption '$caption' does not list the corners tt, ss_hot in spec order"
    }
}
group index $errs

# A tree without the curve key (the samples result alone), plotted into the same folder, removes the plot it no
# longer makes and keeps the other. (A tree with no plottable key at all fails and touches nothing:
# tests/test_garbled.tcl, plots_empty_tree.)
set errs {}
set part [file join $work part sch tb_case_mc]
file mkdir $part
file copy [file join $good sch tb_case_mc tt.txt] $part
lassign [plot_run [file join $work part] [file join $work b]] status text
set left [lsort [glob -nocomplain -tails -directory [file join $work b] *.png]]
set kept [list tb_case_mc_sch_samples_step_db_tt.png]
if {$status || $left ne $kept || [lmap e [plot::index [file join $work b]] {lindex $e 0}] ne $kept} {
    lappend errs "samples-only tree: exit $status, PNGs left: [join $left {, }], want $kept"
}
group stale $errs

# A malformed curve value fails the run, names the file and writes no plot.
set errs {}
lassign [plot_run $bad [file join $work bad]] status text
if {$status == 0} { lappend errs "malformed curve: exit 0" }
if {![string match "*plots_bad_curve/sch/tb_case_sweep/tt.txt*0.100:*" $text]} {
    lappend errs "message does not name the file and the point: $text"
}
if {[llength [glob -nocomplain -directory [file join $work bad] *.png]]} {
    lappend errs "malformed curve: a PNG was written"
}
group malformed $errs

# A curve not measured (nan) at one corner: that corner is named as a miss, the other corner is still drawn, and the
# run exits 1 (never a silent skip).
set errs {}
set nan [file join $top tests cases plots_nan]
lassign [plot_run $nan [file join $work nan]] status text
if {$status == 0} { lappend errs "nan at ss_hot: exit 0" }
if {![string match "*plot: MISS tb_case_sweep sch curve_gain_db_vs_vc at ss_hot: not measured (nan)*" $text]} {
    lappend errs "no MISS line for the nan at ss_hot: $text"
}
if {![file exists [file join $work nan tb_case_sweep_sch_curve_gain_db_vs_vc.png]]} {
    lappend errs "the corner measured (tt) was not drawn"
}
group nan $errs

# Without gnuplot on PATH: a non-zero exit and the package to install.
set errs {}
lassign [plot_run $good [file join $work nognuplot] {PATH /nonexistent}] status text
if {$status == 0 || ![string match "*gnuplot not found*gnuplot-nox*" $text]} {
    lappend errs "no gnuplot: exit $status: $text"
}
group no_gnuplot $errs

exit [expr {$misses > 0}]
