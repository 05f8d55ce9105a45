# mux_variants.tcl: the mux's design choices against their alternatives (issue 20; docs/mux.md, "Why it is drawn
# so"). Runs the mux's own benches on variants of its schematic netlist, each a copy of cells/mux/mux.spice with
# element lines replaced, removed or added, and prints the figures each choice rests on, per variant and corner.
#
#   tclsh hand/mux_variants.tcl ?-variants LIST? ?-out DIR? ?-j N?
#     -variants  comma-separated names of the table below (default: all)
#     -out       output folder (default build/mux_variants): var/<variant>.spice, runs/ and results/, summary.txt
#     -j         benches at once (default 2), each one ngspice on one thread
#
# Every run is `tclsh flow/bench.tcl BENCH sch CORNER -netlist OUT/var/VARIANT.spice -rundir ... -result ...`: the
# bench's own deck, loads and conditions; tb_mux_mc at its mc_seed with mc_runs samples. What each variant shows:
#   base         the product (cells/mux/mux.spice as it is)
#   sw_1_2 .. sw_3_6  the switches at other widths (nfet / pfet um, L 0.15): ron_kohm per corner (mux_ron)
#   pfet_only    the buffer with its pfet pair alone (the nfet pair, its tail, mirror and bias removed): the tail
#                gives out near the top of the range, so the 1 V slot of tb_mux_dc's transient has not settled
#                after mux_t_slot (offset_tran_diff_mv, mux_offset_xcheck) and tb_mux_tran's step reaches 0.9 V late
#   degenerated  the first form: pfet pair 8/1 with 20 um of high-po from the tail to each source, nfet mirror
#                2/2, pfet pair alone: tb_mux_mc's offset sigma (mux_offset_sigma)
#   mirror_l8    the nfet pair's pfet mirror XMPD/XMPM at W 4 L 8: its diode's Vsg at ss_hot leaves the nfet pair's
#                drain too low at vc 1 V (offset_mv, offset_worst_v)
#   rb_230       the bias resistor at 230 um (more current): idd_ua (mux_idd)
#   cc_small     one Miller capacitor of 14 x 14 um (about 0.4 pF) for the three of 26 x 26: the settling into
#                c_pad (settle_us) and the response (bw_mhz)
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top flow spec.tcl]
source [file join $top flow files.tcl]

namespace eval mv {
    variable base [file join $::top cells mux mux.spice]
    set nf sky130_fd_pr__nfet_01v8
    set pf sky130_fd_pr__pfet_01v8
    set rp sky130_fd_pr__res_high_po_0p35
    # name -> {edits benches corners}; edits: {r NAME LINE} replaces NAME's line, {d NAME} removes it, {a LINE}
    # adds a line before .ends
    variable table [dict create]
    set all {tt ss_hot ff_cold sf_hl fs_lh}
    dict set table base [list {} {tb_mux_dc tb_mux_tran} $all]
    foreach {n p} {1 2 2 6 2 8 3 6} {
        set e {}
        foreach k {0 1 2} in {vc vref vsq} {
            lappend e [list r XTN$k "XTN$k bi s$k $in vss $nf L=0.15 W=$n nf=1 m=1"]
            lappend e [list r XTP$k "XTP$k bi s${k}b $in vdd $pf L=0.15 W=$p nf=1 m=1"]
        }
        dict set table sw_${n}_$p [list $e tb_mux_dc $all]
    }
    set e {}
    foreach d {XMPN XMNN XMTN XMNP1 XMNP2 XMPD XMPM XMNBO} { lappend e [list d $d] }
    dict set table pfet_only [list $e {tb_mux_dc tb_mux_tran} {tt ss_hot}]
    lappend e [list r XMPA "XMPA o1 bi sa vdd $pf L=1 W=8 nf=2 m=1"] \
        [list r XMPB2 "XMPB2 nd aout sb vdd $pf L=1 W=8 nf=2 m=1"] \
        [list r XMNA "XMNA nd nd vss vss $nf L=2 W=2 nf=1 m=1"] \
        [list r XMNB "XMNB o1 nd vss vss $nf L=2 W=2 nf=1 m=1"] \
        [list a "XRS1 sa tl vss $rp L=20 mult=1 m=1"] [list a "XRS2 sb tl vss $rp L=20 mult=1 m=1"]
    dict set table degenerated [list $e tb_mux_mc tt]
    dict set table mirror_l8 [list [list [list r XMPD "XMPD pd pd vdd vdd $pf L=8 W=4 nf=1 m=1"] \
        [list r XMPM "XMPM o1 pd vdd vdd $pf L=8 W=4 nf=1 m=1"]] tb_mux_dc {ss_hot}]
    dict set table rb_230 [list [list [list r XRB "XRB rb pb vss $rp L=230 mult=1 m=1"]] tb_mux_dc {ff_cold}]
    dict set table cc_small [list [list [list r XCC0 "XCC0 o1 cz sky130_fd_pr__cap_mim_m3_1 W=14 L=14 m=1"] \
        [list d XCC1] [list d XCC2]] tb_mux_tran {tt ss_hot}]
    # the figures printed per bench
    variable show {tb_mux_dc {ron_kohm offset_mv offset_worst_v offset_tran_diff_mv idd_ua}
                   tb_mux_tran {settle_us bw_mhz gain_f1_db} tb_mux_mc {offset_sigma_mv offset_sigma_level}}
}

# The variant's netlist text: the base with its edits.
proc mv::variant {name} {
    variable base
    variable table
    set edits [lindex [dict get $table $name] 0]
    set out {}
    set done {}
    foreach line [split [string trimright [files::read $base]] \n] {
        set dev [lindex [regexp -all -inline {\S+} $line] 0]
        if {$dev eq ".ends"} {
            foreach e $edits { if {[lindex $e 0] eq "a"} { lappend out [lindex $e 1] } }
        }
        set keep 1
        foreach e $edits {
            lassign $e kind d a
            if {$kind eq "a" || $d ne $dev} continue
            if {$kind eq "r"} { set line $a }
            if {$kind eq "d"} { set keep 0 }
            dict set done $d 1
        }
        if {$keep} { lappend out $line }
    }
    foreach e $edits {
        if {[lindex $e 0] ne "a" && ![dict exists $done [lindex $e 1]]} { error "mux_variants: $name: no element [lindex $e 1]" }
    }
    return "* mux variant $name (hand/mux_variants.tcl): study only\n[join $out \n]\n"
}

proc mv::main {argv} {
    variable table
    variable show
    set opt [dict create -variants "" -out [file join $::top build mux_variants] -j 2]
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { error "mux_variants: unknown option $k" }
        dict set opt $k $v
    }
    set names [expr {[dict get $opt -variants] eq "" ? [dict keys $table] : [split [dict get $opt -variants] ,]}]
    set out [file normalize [dict get $opt -out]]
    file delete -force $out
    file mkdir [file join $out var]
    set jobs {}
    foreach name $names {
        if {![dict exists $table $name]} { error "mux_variants: no variant $name" }
        set net [file join $out var $name.spice]
        files::write $net [variant $name]
        lassign [dict get $table $name] - benches corners
        foreach b $benches {
            foreach c $corners {
                lappend jobs [list $name $b $c $net [file join $out runs $name $b $c] [file join $out results $name $b $c.txt]]
            }
        }
    }
    # the runs, -j at once (a shell's background jobs and its wait)
    set failed {}
    while {[llength $jobs]} {
        set now [lrange $jobs 0 [expr {[dict get $opt -j] - 1}]]
        set jobs [lrange $jobs [dict get $opt -j] end]
        set sh {}
        foreach job $now {
            lassign $job name b c net rundir result
            file mkdir [file dirname $result]
            set cmd [list tclsh [file join $::top flow bench.tcl] $b sch $c -netlist $net -rundir $rundir -result $result]
            lappend sh "{ [join $cmd { }] > /dev/null 2>&1 || echo failed: $name $b $c; } &"
        }
        set r [exec sh -c "[join $sh { }] wait" < /dev/null]
        if {$r ne ""} { puts stderr $r }
    }
    # summary
    set lines {}
    foreach name $names {
        lassign [dict get $table $name] - benches corners
        foreach b $benches {
            foreach c $corners {
                set result [file join $out results $name $b $c.txt]
                if {![file exists $result]} { lappend lines "$name $b $c: no result"; lappend failed "$name/$b/$c"; continue }
                set r [spec::read_result $result]
                set fig [lmap k [dict get $show $b] {expr {[dict exists $r $k] ? "$k=[dict get $r $k]" : "$k=nan"}}]
                lappend lines "$name $b $c: [join $fig { }]"
            }
        }
    }
    files::write [file join $out summary.txt] "[join $lines \n]\n"
    puts [join $lines \n]
    if {[llength $failed]} { puts stderr "mux_variants: no result for [join $failed {, }]"; exit 1 }
}

mv::main $argv
