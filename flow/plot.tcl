# plot.tcl: PNG plots of the bench result files, drawn by gnuplot (make plots).
# Run:  tclsh flow/plot.tcl ?-results DIR? ?-o OUTDIR?       (defaults: build/results, docs/plots)
# Every result file under DIR (any depth, *.txt) is read by its keys alone; the header keys bench, view and corner
# name what it is, never its path. Two kinds of key are plotted:
#   curve_<y>_vs_<x>  x:y,x:y,...   one PNG per (bench, view, key), one line per corner: <bench>_<view>_<key>.png
#   samples_<name>    v,v,...       one histogram per (bench, view, corner, key): <bench>_<view>_<key>_<corner>.png
# then OUTDIR/index.tsv (file, caption), read back by plot::index for the datasheet. One line "plot: wrote FILE" per
# PNG. Exits 1 when gnuplot is missing, a curve or samples value is malformed, a result file is not read whole
# (verdict::result_read: a line not understood, cut short, empty; a key its bench does not write), no result file
# holds a curve_ or samples_ key (nothing is then touched), or gnuplot fails.
# The value `nan` alone is what a bench writes for a figure it could not measure: never skipped in silence. Each one
# prints "plot: MISS <bench> <view> <key> at <corner>: not measured (nan)", the other corners and keys are still
# drawn, and the run exits 1 naming every one.
# Same input, same bytes: no date, host path or run-dependent text reaches a PNG (cairo writes no tEXt chunk).
source [file join [file dirname [info script]] verdict.tcl]

namespace eval plot {
    # Last _token of a name -> unit shown on the axis; a name ending in anything else has no unit.
    variable units {
        db dB  v V  mv mV  uv uV  a A  ma mA  ua uA  na nA  hz Hz  khz kHz  mhz MHz  ghz GHz
        s s  ms ms  us us  ns ns  ps ps  ohm Ohm  kohm kOhm  pct %  c C
    }
    variable size 800,500
    variable font "DejaVu Sans,11"
    variable index_name index.tsv
}

# "gain_db" -> "gain (dB)", "vos_hi_mv" -> "vos hi (mV)". A one-token name beginning with v is a node voltage
# after SPICE's v(node) (vc, vdd, vr0): it reads in V without a suffix.
proc plot::label {name} {
    variable units
    set tokens [split $name _]
    set last [string tolower [lindex $tokens end]]
    if {[llength $tokens] > 1 && [dict exists $units $last]} {
        return "[join [lrange $tokens 0 end-1] { }] ([dict get $units $last])"
    }
    if {[llength $tokens] == 1 && [regexp {^v[a-z0-9]*$} $last]} { return "$name (V)" }
    return [join $tokens { }]
}

# Names become file names and gnuplot strings: anything past these characters is refused, not escaped.
proc plot::safe {what text} {
    if {![regexp {^[A-Za-z0-9][A-Za-z0-9_.+-]*$} $text]} { error "$what '$text' is not a plain name" }
    return $text
}

proc plot::num {v} { return [format %.4g $v] }

# "x:y,x:y,..." -> flat list x y x y ...; at least two points, every coordinate a finite number.
proc plot::parse_curve {value} {
    set out {}
    foreach point [split $value ,] {
        set xy [split $point :]
        if {[llength $xy] != 2 || ![verdict::is_number [lindex $xy 0]] || ![verdict::is_number [lindex $xy 1]]} {
            error "point '$point' is not x:y with finite numbers"
        }
        lappend out {*}$xy
    }
    if {[llength $out] < 4} { error "fewer than two points" }
    return $out
}

# "v,v,..." -> list; at least two values (a sigma needs two), every one a finite number.
proc plot::parse_samples {value} {
    set out [split $value ,]
    foreach v $out {
        if {![verdict::is_number $v]} { error "sample '$v' is not a finite number" }
    }
    if {[llength $out] < 2} { error "fewer than two samples" }
    return $out
}

# n, mean and sigma with n - 1, as the Monte Carlo bench reports its sigma.
proc plot::stats {xs} {
    set n [llength $xs]
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $m) ** 2}] }
    return [list $n $m [expr {sqrt($ss / ($n - 1))}]]
}

# Equal bins over [min, max], sqrt(n) of them held to 10..15: fewer hides the shape of 30 runs, more leaves most
# bins empty. Returns {width {centre count ...}}; all samples equal get one unit-wide span around the value.
proc plot::bins {xs} {
    set nb [expr {min(15, max(10, round(sqrt([llength $xs]))))}]
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    if {$hi == $lo} { set lo [expr {$lo - 0.5}]; set hi [expr {$hi + 0.5}] }
    set w [expr {($hi - $lo) / double($nb)}]
    set counts [lrepeat $nb 0]
    foreach x $xs {
        set k [expr {min($nb - 1, int(($x - $lo) / $w))}]
        lset counts $k [expr {[lindex $counts $k] + 1}]
    }
    set out {}
    for {set k 0} {$k < $nb} {incr k} {
        lappend out [expr {$lo + ($k + 0.5) * $w}] [lindex $counts $k]
    }
    return [list $w $out]
}

# Every *.txt under dir, sorted, so the plots come out in one order on every machine.
proc plot::files {dir} {
    set out [lsort [glob -nocomplain -types f -directory $dir *.txt]]
    foreach sub [lsort [glob -nocomplain -types d -directory $dir *]] { lappend out {*}[files $sub] }
    return $out
}

# Corner order of the legend: spec/corners.tsv first (tt leads there), any other corner after, by name.
proc plot::corner_order {ids} {
    set known {}
    catch { set known [lmap c [spec::corners] {dict get $c id}] }
    set first [lmap c $known {expr {$c in $ids ? $c : [continue]}}]
    return [concat $first [lsort -dictionary [lmap c $ids {expr {$c in $known ? [continue] : $c}}]]]
}

# The plottable keys of every result file: dict (bench view key) -> dict corner -> {kind value res path}.
proc plot::collect {dir} {
    set found {}
    foreach path [files $dir] {
        # every result is read whole (verdict::result_read): a line not understood, a key twice, a file cut short
        # or empty stops the plots; a bench the project knows may hold only its own keys (verdict::key_errors)
        lassign [verdict::result_read $path] res errs
        set bench [verdict::field $res bench ""]
        if {![llength $errs] && ![catch {cells::bench $bench}]} {
            set errs [verdict::key_errors $res [verdict::field $res view ""] $bench [verdict::field $res corner ""]]
        }
        if {[llength $errs]} { error "[verdict::show_path $path]: [join [lrange $errs 0 2] {; }]" }
        set keys [lsearch -all -inline -regexp [dict keys $res] {^(curve_.+_vs_.+|samples_.+)$}]
        if {![llength $keys]} continue
        foreach h {bench view corner} {
            if {[verdict::field $res $h ""] eq ""} { error "[verdict::show_path $path]: no '$h' in its header" }
            safe "$h of [verdict::show_path $path]" [dict get $res $h]
        }
        foreach key $keys {
            set id [list [dict get $res bench] [dict get $res view] [safe key $key]]
            set corner [dict get $res corner]
            if {[dict exists $found $id $corner]} {
                error "[verdict::show_path $path]: $id at $corner is also in\
                    [verdict::show_path [dict get $found $id $corner path]]"
            }
            dict set found $id $corner [dict create value [join [dict get $res $key]] res $res path $path]
        }
    }
    return $found
}

# A gnuplot double-quoted string: backslash and quote escaped, a newline as \n (a two-line title).
proc plot::quote {text} { return \"[string map [list \\ \\\\ \" \\\" \n \\n] $text]\" }

# Runs one gnuplot script writing png; a half-written or refused plot never replaces a good one.
proc plot::draw {script png} {
    variable size
    variable font
    set tmp $png.tmp
    set head [list "set terminal pngcairo noenhanced size $size font [quote $font]" "set output [quote $tmp]"]
    # gnuplot's own fifth colour is a pale yellow that vanishes on white: a palette safe for colour-blind readers
    set k 0
    foreach rgb {#0072b2 #d55e00 #009e73 #cc79a7 #e69f00 #56b4e9 #000000 #999933} {
        lappend head "set linetype [incr k] lc rgb '$rgb' lw 2 pt 7 ps 0.5"
    }
    lappend head "set linetype cycle $k"
    # gnuplot writes nothing on a good plot: any word from it (error or warning) fails the plot.
    if {[catch {exec gnuplot << [join [concat $head $script [list "unset output"]] \n]\n} msg]} {
        file delete -force $tmp
        error "gnuplot failed on [file tail $png]: [string trim $msg]"
    }
    set fh [open $tmp rb]
    set magic [read $fh 8]
    close $fh
    if {$magic ne "\x89PNG\r\n\x1a\n"} { file delete -force $tmp; error "gnuplot wrote no PNG for [file tail $png]" }
    file rename -force $tmp $png
}

# One (bench, view, curve key): a line per corner. Returns the caption.
proc plot::curve {id corners png} {
    lassign $id bench view key
    regexp {^curve_(.+)_vs_(.+)$} $key -> y x
    set data {}
    set plots {}
    set k 0
    foreach corner [corner_order [dict keys $corners]] {
        set entry [dict get $corners $corner]
        if {[catch {parse_curve [dict get $entry value]} pts]} {
            error "$corner ([verdict::show_path [dict get $entry path]]): $pts"
        }
        lappend data "\$c$k << EOD"
        foreach {px py} $pts { lappend data "$px $py" }
        lappend data EOD
        lappend plots "\$c$k using 1:2 with linespoints title [quote $corner]"
        incr k
    }
    set script [concat $data [list \
        "set title [quote "$bench $view: $y vs $x"]" \
        "set xlabel [quote [label $x]]" "set ylabel [quote [label $y]]" \
        "set grid" "set key outside right top title 'corner'" \
        "plot [join $plots {, }]"]]
    draw $script $png
    return "$bench $view: $y vs $x, corners [join [corner_order [dict keys $corners]] {, }]"
}

# One (bench, view, corner, samples key): a histogram with the mean and mean +- sigma marked. Returns the caption.
proc plot::histogram {id corner entry png} {
    lassign $id bench view key
    set name [string range $key [string length samples_] end]
    set xs [parse_samples [dict get $entry value]]
    lassign [stats $xs] n m s
    lassign [bins $xs] w counts
    set x0 [expr {[lindex $counts 0] - $w}]
    set x1 [expr {[lindex $counts end-1] + $w}]
    set res [dict get $entry res]
    set seed [verdict::field $res seed -]
    set runs [verdict::field $res runs -]
    set unit [expr {[regexp {\(([^)]*)\)$} [label $name] -> u] ? " $u" : ""}]
    set summary "n $n, mean [num $m]$unit, sigma [num $s]$unit"
    set data [list "\$h << EOD"]
    foreach {c k} $counts { lappend data "$c $k" }
    lappend data EOD
    set script [concat $data [list \
        "set title [quote "$bench $view $corner: $name\n$summary (seed $seed, runs $runs)"]" \
        "set xlabel [quote [label $name]]" "set ylabel 'count'" \
        "set grid ytics" "set key outside right top" "set xrange \[$x0:$x1\]" "set yrange \[0:*\]" \
        "set offsets 0, 0, graph 0.1, 0" \
        "set boxwidth $w absolute" "set style fill solid 0.5 border -1" \
        "set arrow 1 from $m, graph 0 to $m, graph 1 nohead front lw 2 lc rgb 'black'" \
        "set arrow 2 from [expr {$m - $s}], graph 0 to [expr {$m - $s}], graph 1 nohead front dt 2 lc rgb 'black'" \
        "set arrow 3 from [expr {$m + $s}], graph 0 to [expr {$m + $s}], graph 1 nohead front dt 2 lc rgb 'black'" \
        "plot \$h using 1:2 with boxes lc rgb '#4477aa' title 'samples',\
            NaN with lines lw 2 lc rgb 'black' title 'mean',\
            NaN with lines dt 2 lc rgb 'black' title 'mean +- sigma'"]]
    draw $script $png
    return "$bench $view $corner: $name histogram, $summary, seed $seed, runs $runs"
}

# What the last run wrote: list of {png caption}, png relative to outdir (read from outdir/index.tsv).
proc plot::index {outdir} {
    variable index_name
    set path [file join $outdir $index_name]
    if {![file exists $path]} { return {} }
    set fh [open $path r]
    set out {}
    foreach line [lrange [split [string trimright [read $fh] \n] \n] 1 end] {
        lappend out [split $line \t]
    }
    close $fh
    return $out
}

# Plots everything under dir into outdir and writes outdir/index.tsv. Returns the list of {png caption}.
proc plot::run {dir outdir} {
    variable index_name
    if {[auto_execok gnuplot] eq ""} { error "gnuplot not found on PATH (Debian package gnuplot-nox)" }
    if {![file isdirectory $dir]} { error "no results directory [verdict::show_path $dir]" }
    set found [collect $dir]
    # nothing to plot is no plot made: the outputs are left as they were
    if {![dict size $found]} { error "no curve_ or samples_ key in any result file under [verdict::show_path $dir]" }
    file mkdir $outdir
    set old [lmap e [index $outdir] {lindex $e 0}]
    set wrote {}
    set misses {}
    foreach id [lsort [dict keys $found]] {
        lassign $id bench view key
        set corners [dict get $found $id]
        foreach corner [dict keys $corners] {
            if {[dict get $corners $corner value] eq "nan"} {
                puts "plot: MISS $bench $view $key at $corner: not measured (nan)"
                lappend misses "$bench $view $key at $corner"
                dict unset corners $corner
            }
        }
        if {[string match curve_* $key]} {
            if {![dict size $corners]} continue
            set png ${bench}_${view}_$key.png
            if {[catch {curve $id $corners [file join $outdir $png]} caption]} {
                error "$bench $view $key: $caption"
            }
            lappend wrote [list $png $caption]
            puts "plot: wrote [verdict::show_path [file join $outdir $png]]"
            continue
        }
        foreach corner [corner_order [dict keys $corners]] {
            set png ${bench}_${view}_${key}_$corner.png
            set entry [dict get $corners $corner]
            if {[catch {histogram $id $corner $entry [file join $outdir $png]} caption]} {
                error "[verdict::show_path [dict get $entry path]]: $key: $caption"
            }
            lappend wrote [list $png $caption]
            puts "plot: wrote [verdict::show_path [file join $outdir $png]]"
        }
    }
    # a plot whose key is gone from the results must not stay listed, nor stay beside the datasheet
    set new [lmap e $wrote {lindex $e 0}]
    foreach png $old {
        if {$png ni $new && [file tail $png] eq $png} { file delete -force [file join $outdir $png] }
    }
    set fh [open [file join $outdir $index_name] w]
    fconfigure $fh -translation lf
    puts $fh "file\tcaption"
    foreach e $wrote { puts $fh [join $e \t] }
    close $fh
    if {[llength $misses]} { error "[llength $misses] value(s) not measured (nan): [join $misses {; }]" }
    return $wrote
}

proc plot::main {argv} {
    set dir [file join $::spec::top build results]
    set outdir [file join $::spec::top docs plots]
    if {[llength $argv] % 2} { puts stderr "usage: plot.tcl ?-results DIR? ?-o OUTDIR?"; exit 2 }
    foreach {opt val} $argv {
        switch -- $opt {
            -results { set dir $val }
            -o       { set outdir $val }
            default  { puts stderr "usage: plot.tcl ?-results DIR? ?-o OUTDIR?"; exit 2 }
        }
    }
    if {[catch {run $dir $outdir} msg]} {
        puts stderr "plot: $msg"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    plot::main $argv
}
