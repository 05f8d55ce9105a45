# conformance_repost.tcl: tb_detector_sweep's conformance_db of an existing build read again with this checkout's
# post, without simulating: each run folder's RESULT lines (ngspice.log) and waveform (sweep.txt), and the result of
# tb_detector_enable it read, through tb_detector_sweep::post, bench::context set as bench::run sets it.
#   tclsh hand/conformance_repost.tcl BUILD     (BUILD: a checkout's build/ folder whose make has run the sweep)
# Prints one line per view and corner: the conformance the build's result holds (the post it ran with) and the one
# this post reads, the verdict of the new figure against log_conformance, and whether every other figure the post
# writes equals the result's (the re-post reproduces the run); then the derived figures that take the conformance
# as their margin or judge it: tb_detector_mux's fractions of a tenth of that margin (frac = shift / tenth: the
# shift the result holds over the new tenth) and tb_detector_models's conformance on the other model set (its
# sweep on CI's grid, re-posted likewise from its own run folder). Writes nothing.
# The form is the build's: CI unset here reads the full form's 2 dB grid (the result's levels_n says which).
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top flow bench.tcl]
source [file join $top cells detector tb_detector_sweep.tcl]
if {[llength $argv] != 1} { puts stderr "usage: tclsh hand/conformance_repost.tcl BUILD"; exit 2 }
set build [file normalize [lindex $argv 0]]
set ci [spec::short_form]
set row [spec::row log_conformance]
set limit [dict get $row hi]

# the figures of the result that the post writes too, but for the conformance (which changed) and the run time
proc same_figures {res f} {
    set diff {}
    dict for {k v} $f {
        if {$k eq "conformance_db" || ![dict exists $res $k]} continue
        set w [dict get $res $k]
        if {[bench::is_num $v] && [bench::is_num $w]} {
            if {abs($v - $w) > 1e-5 * max(abs($w), 1e-9)} { lappend diff "$k $w -> [bench::fmt $v]" }
        } elseif {[bench::fmt $v] ne $w} { lappend diff "$k differs" }
    }
    return $diff
}

set fails 0
set newconf [dict create]
puts "view corner levels old_conformance_db new_conformance_db verdict same_other_figures"
foreach view {sch pex} {
    foreach corner [lmap c [spec::corners] {dict get $c id}] {
        set rundir [file join $build runs $view tb_detector_sweep $corner]
        set resfile [file join $build results $view tb_detector_sweep $corner.txt]
        set enfile [file join $build results $view tb_detector_enable $corner.txt]
        if {![file exists $resfile]} {
            if {[file isdirectory $rundir]} { puts "$view $corner - no result (not run whole)"; incr fails }
            continue
        }
        set res [spec::read_result $resfile]
        set en [spec::read_result $enfile]
        set lines [bench::raw_lines [files::read [file join $rundir ngspice.log]]]
        set bench::context [dict create view $view corner $corner rundir $rundir block detector \
            netlist [file join $build .. [cells::bench_netlist $view tb_detector_sweep]]]
        set f [tb_detector_sweep::post $lines $en]
        set new [expr {[dict exists $f conformance_db] ? [dict get $f conformance_db] : "unmeasured"}]
        set v [verdict::judge $new $row]
        if {$v ne "PASS"} { incr fails }
        set diff [same_figures $res $f]
        dict set newconf $view $corner $new
        puts "$view $corner [dict get $res levels_n] [dict get $res conformance_db] [bench::fmt $new] $v\
            [expr {[llength $diff] ? "no: [join $diff {; }]" : "yes"}]"
    }
}

# tb_detector_mux: every frac_log_conformance_s<sel> = shift / tenth, the tenth (1.5 - conformance) / 10 from the
# sweep's result; mux_shift the largest fraction of all rows
puts "view corner mux: tenth_old tenth_new frac_log_conformance_max old->new mux_shift old->new verdict"
foreach view {sch pex} {
    foreach corner [lmap c [spec::corners] {dict get $c id}] {
        set mfile [file join $build results $view tb_detector_mux $corner.txt]
        if {![file exists $mfile] || ![dict exists $newconf $view $corner]} continue
        set m [spec::read_result $mfile]
        set t_old [dict get $m tenth_log_conformance]
        set nc [dict get $newconf $view $corner]
        if {![bench::is_num $nc]} { puts "$view $corner mux: no new conformance"; continue }
        set t_new [expr {($limit - $nc) / 10.0}]
        set fold 0.0
        set fnew 0.0
        set others 0.0
        dict for {k val} $m {
            if {![string match frac_*_s* $k] || ![bench::is_num $val]} continue
            if {[string match frac_log_conformance_s* $k]} {
                set fold [expr {max($fold, $val)}]
                set fnew [expr {max($fnew, $t_new > 0 ? $val * $t_old / $t_new : inf)}]
            } else {
                set others [expr {max($others, $val)}]
            }
        }
        set shift_new [expr {max($others, $fnew)}]
        set v [verdict::judge $shift_new [spec::row det_mux_shift]]
        if {$v ne "PASS"} { incr fails }
        puts "$view $corner mux: [bench::fmt $t_old] [bench::fmt $t_new] [bench::fmt $fold]->[bench::fmt $fnew]\
            [dict get $m mux_shift]->[bench::fmt $shift_new] $v"
    }
}

# tb_detector_models (tt): its own sweep on CI's grid
foreach view {sch pex} {
    set rundir [file join $build runs $view tb_detector_models tt]
    set mfile [file join $build results $view tb_detector_models tt.txt]
    if {![file exists $mfile]} continue
    set m [spec::read_result $mfile]
    set lines [bench::raw_lines [files::read [file join $rundir ngspice.log]]]
    set bench::context [dict create view $view corner tt rundir $rundir block detector \
        netlist [file join $build .. [cells::bench_netlist $view tb_detector_models]]]
    set en [tb_detector_enable::post $lines {}]
    set f [tb_detector_sweep::post $lines $en 1]
    set new [expr {[dict exists $f conformance_db] ? [dict get $f conformance_db] : "unmeasured"}]
    set v [verdict::judge $new $row]
    if {$v ne "PASS"} { incr fails }
    puts "$view tt models: models_conformance_db [dict get $m models_conformance_db] -> [bench::fmt $new] $v\
        (models_miss [dict get $m models_miss] before)"
}
puts "conformance_repost: $fails figure(s) past their limit or not measured"
exit [expr {$fails > 0}]
