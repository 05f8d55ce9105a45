# tap_study.tcl: what the detector's log law shows with one ladder element at a wrong ratio (issue 25, "The ladder
# tap fault"; docs/detector.md, "Ladder tap faults: what the law shows"). Runs tb_detector_enable and then
# tb_detector_sweep (which reads the enable bench's result of the same netlist) at one corner on the schematic, on
# copies of the detector's netlist in which one section of vga_half (all four VGA halves share it) is moved onto its
# own copy of ladder_unit with one element at a wrong ratio, and prints the law's figures per variant.
#
#   tclsh hand/tap_study.tcl ?-variants LIST? ?-corner C? ?-base FILE? ?-out DIR? ?-j N? ?-post 1?
#     -variants  comma-separated names of the table below (default: all)
#     -corner    spec corner (default tt)
#     -base      the netlist the variants copy (default build/netlist/detector.spice: make it first with
#                `make $PWD/build/netlist/detector.spice`)
#     -out       output folder (default build/tap_study): var/<variant>.spice, runs/<variant>/<bench>/,
#                results/<variant>/<bench>.txt, strips/ (the unit strips' resistance), summary.txt
#     -j         variants at once (default 2), each one ngspice on one thread at a time (enable, then the sweep)
#     -post 1    no simulation: the summary again from the runs in -out, the sweep's figures read anew from each
#                run's waveform (sweep.txt) by the bench's post as it stands now (a changed method of measuring)
#
# Every run is `tclsh flow/bench.tcl BENCH sch CORNER -netlist OUT/var/VARIANT.spice -rundir ... -result ...`: the
# bench's own deck and conditions, in the form of the environment (no CI set: the full form, det_lvl_step; the
# summary names the step). The variants are made by flow/faults.tcl's faults::netlist_variant, the edit the planted
# faults make (tests/faults/detector/det_tap_*.tcl): a wrong ratio is the strip's length scaled (faults::scale_param
# L, as vga_tap_ratio and tap_ratio do), both strips of the rung together; the strips' heads do not scale with L, so
# a length x 0.5 or x 2 is a resistance a little off x 0.5 or x 2: the script measures each strip at the corner
# (an op of one strip at each length, strips/) and the summary gives the ratio. rung_one_XU3 is det_tap_ratio's own
# edit (XRp1 ends on vcm: one strip, R exactly). The ladder: XU0 .. XU6 each a series strip XRs from t_k to t_k+1
# and a rung of two strips XRp1 XRp2 from t_k+1 to vcm; XU7 is the terminator, its a and b both on t7, so its series
# strip is shorted by the netlist and a variant of it changes nothing (run as a check).
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top flow faults.tcl]

namespace eval ts {
    # name -> {section edits}; edits as faults::netlist_variant takes them (on the copy of ladder_unit)
    variable table [dict create]
    dict set table base {{} {}}
    foreach sec {XU0 XU3 XU7} {
        dict set table rung_half_$sec [list $sec {{XRp1 {faults::scale_param $words L 0.5}} {XRp2 {faults::scale_param $words L 0.5}}}]
        dict set table rung_double_$sec [list $sec {{XRp1 {faults::scale_param $words L 2}} {XRp2 {faults::scale_param $words L 2}}}]
    }
    dict set table rung_one_XU3 {XU3 {{XRp1 {lreplace $words 2 2 vcm}}}}
    foreach sec {XU0 XU3 XU6 XU7} {
        dict set table series_half_$sec [list $sec {{XRs {faults::scale_param $words L 0.5}}}]
        dict set table series_double_$sec [list $sec {{XRs {faults::scale_param $words L 2}}}]
    }
    # the figures of the sweep's result the summary shows
    variable show {conformance_db range_db slope_mv_db slope_var_pct intercept_db}
}

# The variant's netlist, written to PATH from the base netlist.
proc ts::variant {name base path} {
    variable table
    file copy -force $base $path
    lassign [dict get $table $name] sec edits
    if {$sec eq ""} {
        files::write $path "* tap_study variant base (hand/tap_study.tcl): the netlist as built, study only\n[files::read $path]"
        return
    }
    faults::netlist_variant $path vga_half $sec ladder_unit ladder_unit_ts_$name $edits
    files::write $path "* tap_study variant $name (hand/tap_study.tcl): study only\n[files::read $path]"
}

# The resistance of one res_high_po_0p69 strip at L = 5, 10 and 20 um at CORNER (an op, 1 V across each):
# dict L -> ohms.
proc ts::strips {out corner} {
    set dir [file join $out strips $corner]
    file mkdir $dir
    set cr [spec::corner $corner]
    corners::write_lib [file join $dir corner.lib] $cr 0
    set deck "* unit strips of ladder_unit at $corner (hand/tap_study.tcl)\n.lib [file join $dir corner.lib] corner\n"
    append deck ".temp [dict get $cr temp]\n"
    foreach l {5 10 20} {
        append deck "V$l a$l 0 1\nXR$l a$l 0 0 sky130_fd_pr__res_high_po_0p69 L=$l mult=1 m=1\n"
    }
    append deck ".control\nop\n"
    foreach l {5 10 20} { append deck "let r$l = -1 / i(V$l)\necho RESULT r$l \$&r$l\n" }
    append deck ".endc\n.end\n"
    ngspice::write_spiceinit $dir
    files::write [file join $dir deck.spice] [ngspice::limit_deck $deck]
    exec sh -c "cd '$dir' && ngspice -b deck.spice > ngspice.log 2> ngspice.err" < /dev/null
    set hit [ngspice::limit_hit $dir]
    if {$hit ne ""} { error "tap_study: [ngspice::limit_line [files::rel $dir] $hit]" }
    set log [files::read [file join $dir ngspice.log]]
    set r {}
    foreach l {5 10 20} {
        if {![regexp -line "^RESULT r$l (\\S+)" $log -> v] || ![string is double -strict $v]} { error "tap_study: no strip resistance at L $l" }
        dict set r $l $v
    }
    return $r
}

# The sweep's figures read anew from the run's waveform by the bench's post as it stands (with the enable result of
# the same variant as its ref).
proc ts::repost {rundir enable_result} {
    cells::bench tb_detector_sweep
    set ref [spec::read_result $enable_result]
    set ::bench::context [dict create rundir $rundir]
    ::tb_detector_sweep::post {} $ref
}

proc ts::main {argv} {
    variable table
    variable show
    set opt [dict create -variants "" -corner tt -base [file join $::top build netlist detector.spice] \
        -out [file join $::top build tap_study] -j 2 -post 0]
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { error "tap_study: unknown option $k" }
        dict set opt $k $v
    }
    set names [expr {[dict get $opt -variants] eq "" ? [dict keys $table] : [split [dict get $opt -variants] ,]}]
    foreach name $names { if {![dict exists $table $name]} { error "tap_study: no variant $name" } }
    set corner [dict get $opt -corner]
    set out [file normalize [dict get $opt -out]]
    set base [file normalize [dict get $opt -base]]
    if {![dict get $opt -post]} {
        if {![file exists $base]} { error "tap_study: no base netlist $base (make $base)" }
        foreach name $names {
            file delete -force [file join $out runs $name] [file join $out results $name]
        }
        file mkdir [file join $out var]
        set jobs {}
        foreach name $names {
            set net [file join $out var $name.spice]
            variant $name $base $net
            set cmds {}
            foreach b {tb_detector_enable tb_detector_sweep} {
                set result [file join $out results $name $b.txt]
                file mkdir [file dirname $result]
                set cmd [list tclsh [file join $::top flow bench.tcl] $b sch $corner -netlist $net \
                             -rundir [file join $out runs $name $b] -result $result]
                if {$b eq "tb_detector_sweep"} { lappend cmd -ref [file join $out results $name tb_detector_enable.txt] }
                lappend cmds [join $cmd " "]
            }
            lappend jobs [list $name "( [join $cmds { && }] )"]
        }
        # the variants, -j at once (a shell's background jobs and its wait); a job's status is its exit code
        while {[llength $jobs]} {
            set now [lrange $jobs 0 [expr {[dict get $opt -j] - 1}]]
            set jobs [lrange $jobs [dict get $opt -j] end]
            set sh {}
            foreach job $now {
                lassign $job name cmd
                set log [file join $out results $name run.log]
                lappend sh "{ $cmd > $log 2>&1; echo \$? > [file join $out results $name status]; } &"
            }
            exec sh -c "[join $sh { }] wait" < /dev/null
            foreach job $now {
                set name [lindex $job 0]
                puts "tap_study: $name status [string trim [files::read [file join $out results $name status]]]"
            }
        }
    }
    # the unit strips' resistance at the corner: the ratio a scaled length gives
    set r [strips $out $corner]
    set lines {}
    lappend lines "# tap_study at $corner on the schematic; strip resistance (one res_high_po_0p69 unit, W 0.69):\
        L 5 [format %.1f [dict get $r 5]] ohm, L 10 [format %.1f [dict get $r 10]] ohm, L 20 [format %.1f [dict get $r 20]] ohm;\
        L x0.5 gives R x [format %.3f [expr {[dict get $r 5] / [dict get $r 10]}]], L x2 gives R x [format %.3f [expr {[dict get $r 20] / [dict get $r 10]}]]"
    lappend lines "# variant status step_db commit(run) [join $show { }] conformance_db(now)"
    set failed {}
    foreach name $names {
        set st [file join $out results $name status]
        set status [expr {[file exists $st] ? [string trim [files::read $st]] : "none"}]
        set res [file join $out results $name tb_detector_sweep.txt]
        set en [file join $out results $name tb_detector_enable.txt]
        if {![file exists $res]} { lappend lines "$name $status: no result"; lappend failed $name; continue }
        set d [spec::read_result $res]
        set figs [lmap k $show {expr {[dict exists $d $k] ? [dict get $d $k] : "nan"}}]
        if {[catch {ts::repost [file join $out runs $name tb_detector_sweep] $en} now]} {
            set cnow "error:[string range $now 0 60]"
        } else {
            set cnow [expr {[dict exists $now conformance_db] ? [format %.6g [dict get $now conformance_db]] : "nan"}]
        }
        set step [expr {[dict exists $d level_step_db] ? [dict get $d level_step_db] : "nan"}]
        lappend lines "$name $status $step [dict get $d commit] [join $figs { }] $cnow"
    }
    lappend lines "# conformance_db(now): the sweep's post at commit [files::commit] on each run's sweep.txt"
    files::write [file join $out summary.txt] "[join $lines \n]\n"
    puts [join $lines \n]
    if {[llength $failed]} { puts stderr "tap_study: no result for [join $failed {, }]"; exit 1 }
}

ts::main $argv
