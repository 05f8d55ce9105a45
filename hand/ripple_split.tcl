# ripple_split.tcl: which block's mismatch makes which line of the detector's ripple on Vc.
# The detector runs tb_detector_mc's stimulus with device mismatch on for one group of its devices at a time, every
# other device at its nominal model, and each sample's Vc is split into the tone's lines.
#
#   tclsh hand/ripple_split.tcl ?options?
#     -netlist FILE   the detector's netlist (default build/netlist/detector.spice: `make netlist`); an extracted one
#                     (build/pex/detector.spice) runs as well once each of its devices can be put in a group
#     -seed N         Monte Carlo seed (default mc_seed of spec/conditions.tsv)
#     -runs N         samples per group (default 40)
#     -groups LIST    groups to run, comma-separated (default all of them, in the order below)
#     -levels LIST    input levels, comma-separated, of lo mid hi (default lo,mid,hi: tb_detector_mc's sequence, the
#                     first held to det_t_first from the enable, each further one det_mc_t_lvl); `mid` alone is the
#                     short run, enabled at det_lvl_mid, 8 us: its window still sits in the start-up (the nominal
#                     detector reads 5.8 mV p-p there against 0.2 mV settled), a quick look only
#     -periods N      tone periods in the window at the end of each level (default 2)
#     -hold T         hold every level T seconds (the first from time 0, the enable at t_det_en) instead of
#                     tb_detector_mc's timing: how the lines go on settling after a step (the default is that bench's)
#     -chunk N        samples per ngspice process (default 10)
#     -j N            ngspice processes at once (default 3), each on one thread
#     -out DIR        output folder (default build/ripple_split/<seed>)
#     -check          instead of the split: the checks of the method (below), into DIR/check
#     -selftest       the line arithmetic on a synthetic waveform; no simulation
#
# Groups (every device of the netlist falls in exactly one of the six after `all`, else the script stops):
#   all        every device
#   sq_cells   every device inside subckt sq_cell (the six Gilbert cells)
#   sq_couple  squarer_quad's own coupling MiM caps XC*, bias resistors XR* (not XRL), pre-charge switches XS*, and the
#              level devices XNB XNP XPB XPC XR2 XNC
#   sq_out     squarer_quad's output devices XPOP XPOM XPMP XPMM XNMD XNMM XPCS XRL
#   vga        subckt vga and its subcells
#   loop       subckt loop
#   bias       subckt bias
# and `none` (every device nominal), one sample: the nominal detector on the same stimulus, the baseline of the lines.
#
# How a group is switched: the corner library is flow/corners.tcl's with mismatch on (MC_MM_SWITCH = 1) plus a copy
# of every kit model subckt the netlist calls that carries mismatch, named <model>_nomm, whose text has MC_MM_SWITCH
# replaced by 0 (with the copies of the kit subckts it calls: res_high_po_0p35_nomm calls res_high_po_nomm). The
# netlist of a group calls <model>_nomm for every device outside the group; a subckt whose devices are on in one
# place and off in another gets a renamed copy per pattern. The copies keep every AGAUSS call (multiplied by 0), so
# the random numbers are drawn in the same order and every device of a group gets the very numbers it gets in
# `all`: sample k of a group is sample k of `all` with the other groups' mismatch taken out.
#
# Figures of each sample and level, over the last `periods` tone periods of the level (the waveforms linearized on
# the 5 ns step): Vc's tone part (tb_detector_enable::tone_part: the drift is the line through the means of the
# first and the last period), its peak-to-peak folded onto one period, and the amplitudes (mV, peak) of its lines at
# f, 2f, 3f, 4f (f = f_tone); vsq's lines at the same frequencies in % of vsq's mean (vsq is the detector's pin, the
# squarer's output). Every figure must be a number: a missing or non-numeric one stops the script (exit 1).
#
# Output (DIR): samples.tsv (every sample, group and level), report.tsv (one row per group and level: n, mean and
# max of pp, RMS over the samples and max of each line), summary.md (the tables, the worst sample of each group, the
# intercept spread of each group by tb_detector_mc's arithmetic with the other groups' shares in quadrature, the
# three worst of `all`), groups.tsv (each device and its group), runs/ (a folder per process), models/ (the
# corner library and the _nomm copies), netlists/ (each group's netlist). Nothing here is committed.
#
# Run time: 7 groups x 40 samples on tb_detector_mc's timing (20 us a sample) took 21 min wall on 3 processes of a
# shared machine (load 12-17 on 8 cores), about 12 s of ngspice a sample; -check about 1 min.
#
# -check (DIR/check, report check.txt), each must hold or the script exits 1:
#   params  every device's mismatch parameters (fet delvto, resistor head and body, MiM capacitance) at samples 0 and
#           2 of the seed (sample 2 drawn after two skipped): in group G those of G's devices equal `all`'s, every
#           other device's equal `none`'s, and `all` differs from `none` on every device
#   mc      `all` on the three-level sequence, 3 samples in chunks of 2, against tb_detector_mc's own run of 3 samples
#           (flow/bench.tcl, seed mc_seed): the figures of every sample equal (text)
#   nominal `none` (mismatch on in the library, every device calling its _nomm copy) against the netlist as it is on
#           the library with mismatch off: equal figures, and its ripple is the nominal detector's
set ::rs_top [file normalize [file join [file dirname [info script]] ..]]
source [file join $::rs_top flow bench.tcl]
source [file join $::rs_top cells detector tb_detector_enable.tcl]
# the intercept of each sample by tb_detector_mc's own arithmetic (sample_figures), not a second copy of it
source [file join $::rs_top cells detector tb_detector_mc.tcl]

namespace eval rs {
    namespace import ::files::rel
    variable top $::rs_top
    variable groups {all sq_cells sq_couple sq_out vga loop bias}
    variable sq_out_names {xpop xpom xpmp xpmm xnmd xnmm xpcs xrl}
    variable sq_level_names {xnb xnp xpb xpc xr2 xnc}
    variable nlines 4
    variable tstep 5e-9
    # where each kit device keeps its mismatch: element (path inside the model subckt) and parameter
    variable probes {
        sky130_fd_pr__nfet_01v8 {m msky130_fd_pr__nfet_01v8 delvto}
        sky130_fd_pr__pfet_01v8 {m msky130_fd_pr__pfet_01v8 delvto}
        sky130_fd_pr__res_high_po_0p35 {r x0.rbody resistance r x0.rhead resistance}
        sky130_fd_pr__res_high_po_0p69 {r x0.rbody resistance r x0.rhead resistance}
        sky130_fd_pr__cap_mim_m3_1 {c c1 capacitance}
    }
}

# ---------------------------------------------------------------------------------------------------------------
# The netlist: subckts, their element lines (continuations joined), the devices and their groups.

proc rs::words {line} { return [regexp -all -inline {\S+} $line] }

# Lines of a text with the continuation lines (+ ...) joined to the line before.
proc rs::joined_lines {text} {
    set out {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $out]} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# A subckt call's words: {index-of-callee callee}; the callee is the word before the first name=value.
proc rs::callee {w} {
    set i [llength $w]
    for {set j 1} {$j < [llength $w]} {incr j} { if {[string first = [lindex $w $j]] >= 0} { set i $j; break } }
    return [list [expr {$i - 1}] [string tolower [lindex $w [expr {$i - 1}]]]]
}

# dict: order (subckt names), sub.<name> {head lines}, outer (lines outside subckts).
proc rs::parse_netlist {path} {
    set nl [dict create order {} outer {}]
    set cur ""
    foreach line [joined_lines [files::read $path]] {
        set w [words $line]
        set key [string tolower [lindex $w 0]]
        if {$key eq ".subckt"} {
            set cur [string tolower [lindex $w 1]]
            if {[dict exists $nl sub.$cur]} { error "ripple_split: subckt $cur twice in [rel $path]" }
            dict lappend nl order $cur
            dict set nl sub.$cur [list $line {}]
            continue
        }
        if {$key eq ".ends"} { set cur ""; continue }
        if {$cur eq ""} {
            dict lappend nl outer $line
        } else {
            set s [dict get $nl sub.$cur]
            lset s 1 end+1 $line
            dict set nl sub.$cur $s
        }
    }
    return $nl
}

# The elements of a subckt: list of {kind name callee-index callee line-index}, kind x (a subckt of the netlist),
# dev (a call of a model from outside the netlist: a kit device), plain (r, c, l, v, i, b, e, f, g, h elements:
# no mismatch). A kit device written as an M, D, Q or J element would escape the groups: it stops the script.
proc rs::elements {nl sub} {
    set out {}
    set i 0
    foreach line [lindex [dict get $nl sub.$sub] 1] {
        set w [words $line]
        set c0 [string tolower [string index [lindex $w 0] 0]]
        if {$c0 in {"" * .}} { incr i; continue }
        set name [string tolower [lindex $w 0]]
        if {$c0 eq "x"} {
            lassign [callee $w] ci cal
            set kind [expr {[dict exists $nl sub.$cal] ? "x" : "dev"}]
            lappend out [list $kind $name $ci $cal $i]
        } elseif {$c0 in {m d q j}} {
            error "ripple_split: $sub has element $name, a device outside any subckt call: no group can switch it"
        } else {
            lappend out [list plain $name {} {} $i]
        }
        incr i
    }
    return $out
}

# Every device below subckt sub: list of {insts types model}: the instance names from the top down (the device's
# own name last) and the subckt types from the top down to the device's parent (types ends with sub).
proc rs::devices {nl sub insts types} {
    set out {}
    foreach e [elements $nl $sub] {
        lassign $e kind name ci cal
        if {$kind eq "x"} {
            lappend out {*}[devices $nl $cal [concat $insts $name] [concat $types $cal]]
        } elseif {$kind eq "dev"} {
            lappend out [list [concat $insts $name] $types $cal]
        }
    }
    return $out
}

# The groups a device (instance names, the types of the subckts it sits in from the top: the last is its own
# parent's) belongs to, of the six after `all`.
proc rs::classify {insts types} {
    variable sq_out_names
    variable sq_level_names
    set dev [lindex $insts end]
    set parent [lindex $types end]
    set in {}
    if {"sq_cell" in $types} { lappend in sq_cells }
    if {$parent eq "squarer_quad" && ($dev in $sq_level_names || [regexp {^x[cs]} $dev]
                                       || ([regexp {^xr} $dev] && $dev ni $sq_out_names))} { lappend in sq_couple }
    if {$parent eq "squarer_quad" && $dev in $sq_out_names} { lappend in sq_out }
    foreach b {vga loop bias} { if {$b in $types} { lappend in $b } }
    return $in
}

# Each device of the DUT with its group: list of {path group model}, path the instance names joined by dots. A
# device in no group or in two stops the script (the list of them is printed).
proc rs::device_groups {nl cell} {
    set out {}
    set bad {}
    foreach d [devices $nl $cell {} [list $cell]] {
        lassign $d insts types model
        set g [classify $insts $types]
        if {[llength $g] != 1} { lappend bad "[join $insts .] ($model, in [join $types /]): groups {$g}"; continue }
        lappend out [list [join $insts .] [lindex $g 0] $model]
    }
    if {[llength $bad]} {
        puts stderr "ripple_split: [llength $bad] device(s) not in exactly one group:\n  [join $bad "\n  "]"
        error "ripple_split: devices not in exactly one group"
    }
    return $out
}

# The netlist text for one group: its devices on, every other device calling <model>_nomm (where the model carries
# mismatch: mm_models). A subckt is copied under a new name (<name>__v<n>) for each pattern of calls it needs; the
# top keeps its name.
proc rs::group_netlist {nl cell group devgroups mm_models} {
    variable vmemo
    variable vdefs
    variable vgroup
    variable vmm
    set vmemo {}
    set vdefs {}
    set vgroup {}
    set vmm $mm_models
    foreach d $devgroups { dict set vgroup [lindex $d 0] [lindex $d 1] }
    set body [variant_body $nl $cell {} $group]
    set text "* [rel [dict get $nl path]] for ripple_split group $group: devices of the other groups call <model>_nomm\n"
    foreach line [dict get $nl outer] { if {[string trim $line] ne ""} { append text $line\n } }
    foreach s [dict get $nl order] {
        if {$s eq $cell} continue
        lassign [dict get $nl sub.$s] head lines
        append text "$head\n[join $lines \n]\n.ends\n"
    }
    foreach {name def} $vdefs { append text $def }
    lassign [dict get $nl sub.$cell] head
    append text "$head\n[join $body \n]\n.ends\n"
    return $text
}

# The lines of subckt sub at instance path `path` for a group (see group_netlist).
proc rs::variant_body {nl sub path group} {
    variable vmemo
    variable vdefs
    variable vgroup
    variable vmm
    set lines [lindex [dict get $nl sub.$sub] 1]
    foreach e [elements $nl $sub] {
        lassign $e kind name ci cal li
        if {$kind eq "plain"} continue
        set w [words [lindex $lines $li]]
        if {$kind eq "dev"} {
            set p [join [concat $path $name] .]
            set on [expr {$group eq "all" || [dict get $vgroup $p] eq $group}]
            if {!$on && $cal in $vmm} { lset w $ci [lindex $w $ci]_nomm }
        } else {
            set cbody [variant_body $nl $cal [concat $path $name] $group]
            if {$cbody ne [lindex [dict get $nl sub.$cal] 1]} {
                set key [list $cal $cbody]
                if {![dict exists $vmemo $key]} {
                    set vname ${cal}__v[expr {[dict size $vmemo] + 1}]
                    dict set vmemo $key $vname
                    set head [regsub -nocase "^(\\.subckt\\s+)$cal\\M" [lindex [dict get $nl sub.$cal] 0] "\\1$vname"]
                    lappend vdefs $vname "$head\n[join $cbody \n]\n.ends\n"
                }
                lset w $ci [dict get $vmemo $key]
            }
        }
        set new [join $w " "]
        if {$new ne [join [words [lindex $lines $li]] " "]} { lset lines $li $new }
    }
    return $lines
}

# ---------------------------------------------------------------------------------------------------------------
# The kit models: where each subckt is defined (the files the corner library includes, and theirs), and the _nomm
# copies.

proc rs::lib_files {lib} {
    set files {}
    foreach line [split [files::read $lib] \n] {
        set w [words $line]
        if {[string tolower [lindex $w 0]] in {.include .inc}} { lappend files [string trim [lindex $w 1] {"'}] }
    }
    set seen {}
    set todo $files
    while {[llength $todo]} {
        set todo [lassign $todo f]
        set f [file normalize $f]
        if {$f in $seen} continue
        if {![file exists $f]} { error "ripple_split: the corner library includes $f, which does not exist" }
        lappend seen $f
        foreach line [split [files::read $f] \n] {
            set w [words $line]
            if {[string tolower [lindex $w 0]] in {.include .inc}} {
                lappend todo [file join [file dirname $f] [string trim [lindex $w 1] {"'}]]
            }
        }
    }
    return $seen
}

# dict subckt name (lower case) -> its lines, .subckt to .ends; rs::kit_count: how often each name is defined (a
# model the netlist uses must be defined once: which one ngspice takes is not for this script to guess)
proc rs::kit_index {files} {
    variable kit_count {}
    set idx {}
    foreach f $files {
        set cur ""
        foreach line [split [files::read $f] \n] {
            if {$cur eq ""} {
                if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> n]} {
                    set cur [string tolower $n]
                    set body [list $line]
                }
                continue
            }
            lappend body $line
            if {[regexp -nocase {^\.ends} $line]} {
                dict incr kit_count $cur
                if {![dict exists $idx $cur]} { dict set idx $cur $body }
                set cur ""
            }
        }
    }
    return $idx
}

# The subckts called by a kit subckt's lines (X elements, continuations joined).
proc rs::kit_callees {body} {
    set out {}
    foreach line [joined_lines [join $body \n]] {
        set w [words $line]
        if {[string tolower [string index [lindex $w 0] 0]] ne "x"} continue
        lappend out [lindex [callee $w] 1]
    }
    return [lsort -unique $out]
}

# 1 when a kit subckt, or one it calls, switches mismatch by MC_MM_SWITCH outside a comment.
proc rs::kit_has_mm {idx name {depth 0}} {
    if {$depth > 20} { error "ripple_split: kit subckts call each other too deep at $name" }
    if {![dict exists $idx $name]} { return 0 }
    foreach line [dict get $idx $name] {
        if {[string index [string trimleft $line] 0] ne "*" && [regexp -nocase {MC_MM_SWITCH} $line]} { return 1 }
    }
    foreach c [kit_callees [dict get $idx $name]] { if {[kit_has_mm $idx $c [expr {$depth + 1}]]} { return 1 } }
    return 0
}

# The _nomm copies of the models (and of the kit subckts they call that carry mismatch): text.
proc rs::nomm_text {idx models} {
    set done {}
    set text "* copies of the kit's model subckts named <model>_nomm: MC_MM_SWITCH replaced by 0 (written by hand/ripple_split.tcl)\n"
    set todo $models
    while {[llength $todo]} {
        set todo [lassign $todo m]
        if {$m in $done} continue
        lappend done $m
        if {![dict exists $idx $m]} { error "ripple_split: no kit subckt $m in the corner library's files" }
        set out {}
        set lines [dict get $idx $m]
        for {set i 0} {$i < [llength $lines]} {incr i} {
            set line [lindex $lines $i]
            set w [words $line]
            set first [string tolower [lindex $w 0]]
            if {$first eq ".subckt" || $first eq ".ends"} {
                set line [regsub -nocase "^(\\S+\\s+)$m\\M" $line "\\1${m}_nomm"]
            } elseif {[string index $first 0] eq "x"} {
                # a subckt call, its continuation lines joined to it (the other lines are copied as they are)
                while {$i + 1 < [llength $lines] && [string index [lindex $lines [expr {$i + 1}]] 0] eq "+"} {
                    append line " [string range [lindex $lines [incr i]] 1 end]"
                }
                set w [words $line]
                lassign [callee $w] ci cal
                if {[kit_has_mm $idx $cal]} {
                    lset w $ci ${cal}_nomm
                    set line [join $w " "]
                    lappend todo $cal
                }
            }
            lappend out [regsub -all -nocase {\mMC_MM_SWITCH\M} $line 0]
        }
        append text [join $out \n]\n
    }
    return $text
}

# ---------------------------------------------------------------------------------------------------------------
# The runs.

# {level end-time ...}: tb_detector_mc's timing (the first level to det_t_first, each further one det_mc_t_lvl), or
# with a hold (rs::hold, option -hold) every level that long (the first from time 0, the enable at t_det_en in it).
proc rs::levels_timing {levels} {
    variable hold
    set t1 [spec::cond det_t_first]
    set dt [spec::cond det_mc_t_lvl]
    if {[info exists hold] && $hold ne ""} {
        set t1 $hold
        set dt $hold
    }
    set out {}
    set j 0
    foreach l $levels {
        lappend out $l [expr {$t1 + $j * $dt}]
        incr j
    }
    return $out
}

# The deck's tokens for one process.
proc rs::deck_tokens {levels seed k0 runs} {
    set corner [spec::corner tt]
    set tok [dict create temp [dict get $corner temp] vdd [dict get $corner vdd] seed $seed k0 $k0 runs $runs]
    foreach c [spec::read_tsv [spec::path conditions.tsv]] { dict set tok [dict get $c name] [dict get $c value] }
    set tim [levels_timing $levels]
    set pwl {}
    set amp {}
    set tprev ""
    foreach {l te} $tim {
        set a "{10 ^ ([spec::cond det_lvl_$l] / 20)}"
        if {$tprev eq ""} { lappend pwl 0 $a } else { lappend pwl "{[format %.9g $tprev] + 1p}" $a }
        lappend pwl [format %.9g $te] $a
        set tprev $te
    }
    # the run ends with the last level: its point there is left out (as tb_detector_mc's deck), but for one level
    if {[llength $tim] > 2} { set pwl [lrange $pwl 0 end-2] }
    dict set tok amp_pwl [join $pwl " "]
    dict set tok t_stop [format %.9g [lindex $tim end]]
    set skip ""
    if {$k0 > 0} { set skip "repeat $k0\n  mc_source\nend" }
    dict set tok skip_block $skip
    set win [spec::cond det_t_win]
    set meas {}
    set avg {}
    set pps {}
    set j 0
    foreach {l te} $tim {
        set t [format %.9g $te]
        set w [format %.9g [expr {$te - $win}]]
        lappend meas "  meas tran va$j avg v(vc) from=$w to=$t"
        lappend avg "\$&va$j"
        incr j
    }
    set j 0
    foreach {l te} $tim {
        set t [format %.9g $te]
        set w [format %.9g [expr {$te - $win}]]
        lappend meas "  meas tran a0 find v(vc) at=$w" "  meas tran a1 find v(vc) at=$t" \
            "  let rl = v(vc) - (a1 - a0) * (time - $w) / ($t - $w)" "  meas tran pp$j pp rl from=$w to=$t"
        lappend pps "\$&pp$j"
        incr j
    }
    dict set tok meas_block [join $meas \n]
    dict set tok mc_echo [join [concat $avg $pps] " "]
    return $tok
}

# The run folder of one process: .spiceinit, corner.lib, dut.spice, deck.spice.
proc rs::write_run {dir lib netlist cell pins tokens {control ""}} {
    variable top
    file delete -force $dir
    file mkdir $dir
    bench::write_spiceinit $dir
    file copy -force $lib [file join $dir corner.lib]
    bench::write_dut [file join $dir dut.spice] $netlist $cell $pins
    set deck [bench::fill_template [file join $top hand ripple_split.spice] $tokens]
    if {$control ne ""} {
        set deck "[string range $deck 0 [expr {[string first "\n.control" $deck]}]]$control\n.end\n"
    }
    # bounded by counts like every ngspice run (flow/ngspice.tcl)
    files::write [file join $dir deck.spice] [ngspice::limit_deck $deck]
}

# Runs the folders' decks, at most j at once (bench::run_jobs), printing each as it ends; returns dict dir -> {ok
# seconds}.
proc rs::run_jobs {dirs j} { return [bench::run_jobs $dirs deck.spice $j rs::job_done] }

proc rs::job_done {done total d ok s} {
    puts "  [format %3d $done]/$total [rel $d]: [expr {$ok ? "done" : "FAILED"}] in [format %.0f $s] s"
    flush stdout
}

# The RESULT lines of a run folder's log as word lists (after RESULT).
proc rs::log_results {dir} {
    set f [file join $dir ngspice.log]
    if {![file exists $f]} { return {} }
    return [bench::raw_lines [files::read $f]]
}

# A run whose ngspice met a subckt twice may have run another netlist than the one written for it: it fails. So
# does a run that hit one of ngspice's counts (flow/ngspice.tcl).
proc rs::check_err {dir} {
    set hit [ngspice::limit_hit $dir]
    if {$hit ne ""} { error "ripple_split: [ngspice::limit_line [rel $dir] $hit]" }
    set f [file join $dir ngspice.err]
    if {[file exists $f] && [regexp {redefinition of \.subckt (\S+)} [files::read $f] -> s]} {
        error "ripple_split: [rel $dir]: ngspice met subckt $s twice (see ngspice.err): not the netlist written for the run"
    }
}

proc rs::need_num {what v} {
    if {![bench::is_num $v]} { error "ripple_split: $what is not a number: '$v'" }
    return $v
}

# ---------------------------------------------------------------------------------------------------------------
# The lines.

# Figures of one window (ts, vc, vsq: samples from the window's start to its end, both included, whole periods of
# f): dict pp_mv drift_mv vc_v vc_mv {l1 .. l4} vsq_v vsq_pct {l1 .. l4}.
proc rs::window_figures {ts vc vsq f} {
    variable nlines
    lassign [tb_detector_enable::tone_part $ts $vc $f] pp drift rest
    lassign [tb_detector_enable::tone_part $ts $vsq $f] - - qrest
    set vcm [tb_detector_enable::mean [lrange $vc 0 end-1]]
    set qm [tb_detector_enable::mean [lrange $vsq 0 end-1]]
    set vl {}
    set ql {}
    for {set h 1} {$h <= $nlines} {incr h} {
        lappend vl [expr {[tb_detector_enable::line $ts $rest [expr {$h * $f}]] * 1e3}]
        lappend ql [expr {[tb_detector_enable::line $ts $qrest [expr {$h * $f}]] / $qm * 100}]
    }
    return [dict create pp_mv [expr {$pp * 1e3}] drift_mv [expr {$drift * 1e3}] vc_v $vcm vc_mv $vl vsq_v $qm vsq_pct $ql]
}

# The window of the last `periods` periods ending at te out of a linearized waveform (t from 0 on the step).
proc rs::cut {cols te periods f} {
    variable tstep
    lassign $cols ts vc vsq
    set per [expr {round(1.0 / ($f * $tstep))}]
    set i1 [expr {round($te / $tstep)}]
    set i0 [expr {$i1 - $periods * $per}]
    if {$i0 < 0 || $i1 >= [llength $ts]} { error "ripple_split: the waveform does not reach the window ending at $te" }
    if {abs([lindex $ts $i1] - $te) > 0.01 * $tstep || abs([lindex $ts $i0] - ($te - $periods / double($f))) > 0.01 * $tstep} {
        error "ripple_split: the waveform is not on the [format %g $tstep] s step at the window ending at $te"
    }
    return [list [lrange $ts $i0 $i1] [lrange $vc $i0 $i1] [lrange $vsq $i0 $i1]]
}

# Every sample of one process: list of {k level figures-dict mc-list}. Anything missing stops the script.
proc rs::read_run {dir k0 runs levels periods} {
    set f [spec::cond f_tone]
    set tim [levels_timing $levels]
    check_err $dir
    set res [log_results $dir]
    if {![dict exists [bench::raw_dict $res] done]} { error "ripple_split: [rel $dir]: ngspice did not finish (see ngspice.log, .err)" }
    set nl [llength $levels]
    set out {}
    for {set k $k0} {$k < $k0 + $runs} {incr k} {
        set mc {}
        set got 0
        foreach r $res {
            if {[lindex $r 0] eq "mc" && [lindex $r 1] == $k} { set mc [lrange $r 2 end] }
            if {[lindex $r 0] eq "sample" && [lindex $r 1] == $k} { set got 1 }
        }
        if {!$got || [llength $mc] != 2 * $nl} { error "ripple_split: [rel $dir]: sample $k has no result (mc: '$mc')" }
        foreach v $mc { need_num "[rel $dir] sample $k figure of tb_detector_mc" $v }
        set wf [file join $dir wave_$k]
        if {![file exists $wf]} { error "ripple_split: [rel $dir]: no waveform of sample $k" }
        set cols [tb_detector_enable::read_wave $wf]
        set j 0
        foreach {l te} $tim {
            set g [window_figures {*}[cut $cols $te $periods $f] $f]
            foreach key {pp_mv drift_mv vc_v vsq_v} { need_num "[rel $dir] sample $k $l $key" [dict get $g $key] }
            foreach v [concat [dict get $g vc_mv] [dict get $g vsq_pct]] { need_num "[rel $dir] sample $k $l line" $v }
            lappend out [list $k $l $g [list [lindex $mc $j] [lindex $mc [expr {$j + $nl}]]]]
            incr j
        }
    }
    return $out
}

# ---------------------------------------------------------------------------------------------------------------
# Setup shared by the split and the checks: the netlist parsed and grouped, the libraries written.

proc rs::setup {netlist out} {
    variable top
    variable kit_count
    if {![file exists $netlist]} { error "ripple_split: no netlist [rel $netlist] (make netlist)" }
    set cell detector
    set nl [parse_netlist $netlist]
    dict set nl path $netlist
    if {![dict exists $nl sub.$cell]} { error "ripple_split: no subckt $cell in [rel $netlist]" }
    set pins [bench::dut_pins $netlist $cell]
    set dg [device_groups $nl $cell]
    set mdir [file join $out models]
    file mkdir $mdir
    set lib_mm [file join $mdir corner.lib]
    set lib_plain [file join $mdir corner_plain.lib]
    corners::write_lib $lib_plain [spec::corner tt] 0
    corners::write_lib $lib_mm [spec::corner tt] 1
    set idx [kit_index [lib_files $lib_mm]]
    set used [lsort -unique [lmap d $dg {lindex $d 2}]]
    set mm {}
    foreach m $used {
        if {![dict exists $idx $m]} { error "ripple_split: the netlist calls $m, which the kit's files do not define" }
        if {[dict get $kit_count $m] != 1} { error "ripple_split: the kit's files define $m [dict get $kit_count $m] times" }
        if {[kit_has_mm $idx $m]} { lappend mm $m }
    }
    set nomm [file join $mdir nomm.spice]
    files::write $nomm [nomm_text $idx $mm]
    # the mismatch library with the copies included in its section
    set text [files::read $lib_mm]
    set at [string last ".endl" $text]
    files::write $lib_mm "[string range $text 0 [expr {$at - 1}]].include [file normalize $nomm]\n[string range $text $at end]"
    set gtab "path\tgroup\tmodel\n"
    foreach d $dg { append gtab [join $d \t]\n }
    files::write [file join $out groups.tsv] $gtab
    set counts {}
    foreach d $dg { dict incr counts [lindex $d 1] }
    puts "ripple_split: [llength $dg] devices in [rel $netlist]: [join [lmap {g n} $counts {string cat $g " " $n}] {, }]"
    puts "ripple_split: models with mismatch copied as _nomm: [join $mm {, }]"
    return [dict create nl $nl cell $cell pins $pins devgroups $dg mm $mm lib_mm $lib_mm lib_plain $lib_plain]
}

# The file is named so that no kit include can find it: ngspice looks for a relative .include of the kit (corners/tt.spice
# includes "all.spice") in the folders of the files included before it too, and took a group netlist named all.spice
# for the kit's file.
proc rs::write_group_netlist {S out group} {
    set f [file join $out netlists detector_rs_$group.spice]
    files::write $f [group_netlist [dict get $S nl] [dict get $S cell] $group [dict get $S devgroups] [dict get $S mm]]
    return $f
}

# ---------------------------------------------------------------------------------------------------------------
# Statistics and the report.

proc rs::rms {xs} {
    set s 0.0
    foreach x $xs { set s [expr {$s + $x * $x}] }
    return [expr {sqrt($s / [llength $xs])}]
}
proc rs::maxof {xs} { return [tcl::mathfunc::max {*}$xs] }
proc rs::meanof {xs} { return [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}] }

proc rs::fmt {x {p 4}} { return [format %.${p}g $x] }

proc rs::line_names {} {
    variable nlines
    set out {}
    for {set h 1} {$h <= $nlines} {incr h} { lappend out [expr {$h == 1 ? "f" : "${h}f"}] }
    return $out
}

# samples: dict group -> list of {k level figures mc}
proc rs::report {out samples groups levels header} {
    variable nlines
    set ln [line_names]
    # samples.tsv
    set cols [list group level sample pp_mv drift_mv vc_v vsq_v]
    foreach n $ln { lappend cols vc_${n}_mv }
    foreach n $ln { lappend cols vsq_${n}_pct }
    lappend cols mc_vc_avg_v mc_pp_v
    set text "$header[join $cols \t]\n"
    foreach g $groups {
        foreach s [dict get $samples $g] {
            lassign $s k l d mc
            set row [list $g $l $k]
            foreach key {pp_mv drift_mv vc_v vsq_v} { lappend row [fmt [dict get $d $key] 6] }
            foreach v [dict get $d vc_mv] { lappend row [fmt $v 6] }
            foreach v [dict get $d vsq_pct] { lappend row [fmt $v 6] }
            lappend row {*}$mc
            append text [join $row \t]\n
        }
    }
    files::write [file join $out samples.tsv] $text
    # report.tsv: one row per group and level
    set cols [list group level n pp_mean_mv pp_max_mv worst_sample]
    foreach n $ln { lappend cols vc_${n}_rms_mv vc_${n}_max_mv }
    foreach n $ln { lappend cols vsq_${n}_rms_pct vsq_${n}_max_pct }
    set text "$header[join $cols \t]\n"
    set stats {}
    foreach g $groups {
        foreach l $levels {
            set ss [lmap s [dict get $samples $g] {if {[lindex $s 1] eq $l} {set s} else continue}]
            set pp [lmap s $ss {dict get [lindex $s 2] pp_mv}]
            set worst [lindex [lsort -real -decreasing -index 1 [lmap s $ss {list [lindex $s 0] [dict get [lindex $s 2] pp_mv]}]] 0 0]
            set row [list $g $l [llength $ss] [fmt [meanof $pp]] [fmt [maxof $pp]] $worst]
            set st [dict create n [llength $ss] pp_mean [meanof $pp] pp_max [maxof $pp] worst $worst]
            for {set h 0} {$h < $nlines} {incr h} {
                set xs [lmap s $ss {lindex [dict get [lindex $s 2] vc_mv] $h}]
                lappend row [fmt [rms $xs]] [fmt [maxof $xs]]
                dict set st vc_rms$h [rms $xs]
                dict set st vc_max$h [maxof $xs]
            }
            for {set h 0} {$h < $nlines} {incr h} {
                set xs [lmap s $ss {lindex [dict get [lindex $s 2] vsq_pct] $h}]
                lappend row [fmt [rms $xs]] [fmt [maxof $xs]]
                dict set st vsq_rms$h [rms $xs]
                dict set st vsq_max$h [maxof $xs]
            }
            dict set stats $g,$l $st
            append text [join $row \t]\n
        }
    }
    files::write [file join $out report.tsv] $text
    # summary.md
    set md "# Ripple on Vc split by mismatch group and line\n\n"
    foreach line [split [string trim $header] \n] { append md "    [string trimleft $line {# }]\n" }
    append md "\nLines: amplitude (peak) of Vc's tone part at each harmonic of f_tone, RMS over the samples / largest;\n"
    append md "vsq's lines in % of its mean. pp: peak-to-peak of Vc's tone part folded onto one period.\n"
    foreach l $levels {
        append md "\n## Level $l (det_lvl_$l = [spec::cond det_lvl_$l] dBV)\n\n"
        append md "| group | n | pp mean (mV) | pp max (mV) | Vc [join $ln { (mV) | Vc }] (mV) | vsq [join $ln { (%) | vsq }] (%) |\n"
        append md "|---|---|---|---|[string repeat ---| [expr {2 * $nlines}]]\n"
        foreach g $groups {
            set st [dict get $stats $g,$l]
            set row [list $g [dict get $st n] [fmt [dict get $st pp_mean] 3] [fmt [dict get $st pp_max] 3]]
            for {set h 0} {$h < $nlines} {incr h} { lappend row "[fmt [dict get $st vc_rms$h] 3] / [fmt [dict get $st vc_max$h] 3]" }
            for {set h 0} {$h < $nlines} {incr h} { lappend row "[fmt [dict get $st vsq_rms$h] 3] / [fmt [dict get $st vsq_max$h] 3]" }
            append md "| [join $row { | }] |\n"
        }
    }
    # the largest pp over the levels per sample, as tb_detector_mc's ripple figures
    append md "\n## Largest pp over the levels per sample (tb_detector_mc's ripple_mean_mv / ripple_max_mv)\n\n"
    append md "| group | mean (mV) | max (mV) | sample of the max | its level |\n|---|---|---|---|---|\n"
    set worst_of {}
    foreach g $groups {
        set per {}
        foreach s [dict get $samples $g] {
            lassign $s k l d
            if {![dict exists $per $k] || [dict get $d pp_mv] > [lindex [dict get $per $k] 0]} {
                dict set per $k [list [dict get $d pp_mv] $l $d]
            }
        }
        set mx [lindex [lsort -real -decreasing -index 1 [lmap {k v} $per {list $k {*}$v}]] 0]
        dict set worst_of $g $mx
        append md "| $g | [fmt [meanof [lmap {k v} $per {lindex $v 0}]] 3] | [fmt [lindex $mx 1] 3] | [lindex $mx 0] | [lindex $mx 2] |\n"
    }
    append md "\n## The worst sample of each group (largest pp over samples and levels): its lines\n\n"
    append md "| group | sample | level | pp (mV) | drift (mV) | Vc (V) | Vc [join $ln { (mV) | Vc }] (mV) | vsq [join $ln { (%) | vsq }] (%) |\n"
    append md "|---|---|---|---|---|---|[string repeat ---| [expr {2 * $nlines}]]\n"
    foreach g $groups {
        lassign [dict get $worst_of $g] k pp l d
        append md "| [join [concat $g $k $l [fmt $pp 3] [fmt [dict get $d drift_mv] 3] [fmt [dict get $d vc_v] 4] \
            [lmap v [dict get $d vc_mv] {fmt $v 3}] [lmap v [dict get $d vsq_pct] {fmt $v 3}]] { | }] |\n"
    }
    # the intercept spread per group, as tb_detector_mc's det_intercept_sigma: each group's share of it, and what the
    # groups' shares give added in quadrature (against `all`, which also holds their correlation)
    if {[lsort $levels] eq [lsort {lo mid hi}]} {
        append md "\n## The intercept spread per group (tb_detector_mc's intercept_sigma_db, its arithmetic)\n\n"
        # each group's row also says what the other groups' shares give in quadrature: the spread left were that
        # group's mismatch gone
        set figs {}
        foreach g $groups {
            set by {}
            # Vc of each level as tb_detector_mc's own deck measured it (the sample's mc figures), as the bench reads it
            foreach s [dict get $samples $g] {
                lassign $s k l d mc
                dict set by $k $l [lindex $mc 0]
            }
            # sample_figures takes {vlo vmi vhi plo pmi phi}: the pp terms do not enter the intercept
            set rows [lmap {k v} $by {list [dict get $v lo] [dict get $v mid] [dict get $v hi] 0 0 0}]
            set fig [tb_detector_mc::sample_figures $rows]
            if {![dict size $fig]} continue
            dict set figs $g [list [llength $rows] {*}[bench::mean_sigma [dict get $fig icpt]]]
        }
        set shares [dict filter $figs script {g v} {expr {$g ni {all none}}}]
        append md "| group | n | intercept mean (dB) | intercept sigma (dB) | the other groups in quadrature (dB) |\n"
        append md "|---|---|---|---|---|\n"
        dict for {g v} $figs {
            lassign $v n m sg
            set rest [lmap {h w} $shares {if {$h eq $g} continue; expr {[lindex $w 2] ** 2}}]
            set q [expr {$g eq "all" || ![llength $rest] ? "" : [fmt [expr {sqrt([tcl::mathop::+ {*}$rest])}] 3]}]
            append md "| $g | $n | [fmt $m 3] | [fmt $sg 3] | $q |\n"
        }
        set q [expr {sqrt([tcl::mathop::+ 0 {*}[lmap {h w} $shares {expr {[lindex $w 2] ** 2}}]])}]
        append md "| every group's share in quadrature | | | [fmt $q 3] | |\n"
    }
    if {"all" in $groups} {
        append md "\n## The three worst samples of \`all\` (by pp at any level): every level's lines\n\n"
        append md "| sample | level | pp (mV) | Vc (V) | Vc [join $ln { (mV) | Vc }] (mV) | vsq [join $ln { (%) | vsq }] (%) |\n"
        append md "|---|---|---|---|[string repeat ---| [expr {2 * $nlines}]]\n"
        set per {}
        foreach s [dict get $samples all] {
            lassign $s k l d
            if {![dict exists $per $k] || [dict get $d pp_mv] > [dict get $per $k]} { dict set per $k [dict get $d pp_mv] }
        }
        set top3 [lrange [lsort -real -decreasing -stride 2 -index 1 $per] 0 5]
        foreach {k -} $top3 {
            foreach s [dict get $samples all] {
                lassign $s sk l d
                if {$sk != $k} continue
                append md "| [join [concat $k $l [fmt [dict get $d pp_mv] 3] [fmt [dict get $d vc_v] 4] \
                    [lmap v [dict get $d vc_mv] {fmt $v 3}] [lmap v [dict get $d vsq_pct] {fmt $v 3}]] { | }] |\n"
            }
        }
    }
    files::write [file join $out summary.md] $md
    return $md
}

# ---------------------------------------------------------------------------------------------------------------
# The checks of the method (-check).

# The deck's control part that prints every device's mismatch parameters at the given samples.
proc rs::params_control {seed samples devgroups} {
    variable probes
    set c ".control\nsetseed $seed\nset k = 0\n"
    set drawn 0
    foreach s $samples {
        append c "repeat [expr {$s + 1 - $drawn}]\n  mc_source\nend\n"
        set drawn [expr {$s + 1}]
        append c "echo RESULT psample $s\n"
        foreach d $devgroups {
            lassign $d path g model
            if {![dict exists $probes $model]} { error "ripple_split: no parameter probe known for model $model" }
            foreach {kind elem par} [dict get $probes $model] {
                append c "print @$kind.xdut.$path.$elem\[$par\]\n"
            }
        }
    }
    # no analysis: without quit, batch ngspice ends with "no simulations run" and exit status 1
    append c "echo RESULT done 1\nquit 0\n.endc"
    return $c
}

# dict sample -> dict param-name -> value, from a params log
proc rs::read_params {dir} {
    set f [file join $dir ngspice.log]
    if {![file exists $f]} { error "ripple_split: [rel $dir]: no log" }
    check_err $dir
    set out {}
    set s ""
    set done 0
    foreach line [split [files::read $f] \n] {
        set w [words $line]
        if {[lindex $w 0] eq "RESULT" && [lindex $w 1] eq "psample"} { set s [lindex $w 2]; continue }
        if {[lindex $w 0] eq "RESULT" && [lindex $w 1] eq "done"} { set done 1 }
        if {[llength $w] == 3 && [lindex $w 1] eq "=" && [string index [lindex $w 0] 0] eq "@"} {
            dict set out $s [lindex $w 0] [need_num "[rel $dir] [lindex $w 0]" [lindex $w 2]]
        }
    }
    if {!$done} { error "ripple_split: [rel $dir]: ngspice did not finish" }
    return $out
}

proc rs::check {S out seed j} {
    variable top
    variable groups
    variable probes
    # the checks run tb_detector_mc's own timing, whatever -hold says
    variable hold ""
    set cdir [file join $out check]
    file delete -force $cdir
    file mkdir $cdir
    set report {}
    set fails 0
    set cell [dict get $S cell]
    set pins [dict get $S pins]
    set dg [dict get $S devgroups]
    # --- params: one process per configuration
    set cfgs [concat none $groups]
    set dirs {}
    foreach g $cfgs {
        set nlf [write_group_netlist $S $out $g]
        set d [file join $cdir params_$g]
        set tok [deck_tokens {mid} $seed 0 1]
        write_run $d [dict get $S lib_mm] $nlf $cell $pins $tok [params_control $seed {0 2} $dg]
        lappend dirs $d
    }
    # --- mc: tb_detector_mc's own run, and `all` in chunks of 2
    set mc_seed [spec::cond mc_seed]
    set nlf_all [write_group_netlist $S $out all]
    foreach {k0 n} {0 2 2 1} {
        set d [file join $cdir mc_all_$k0]
        write_run $d [dict get $S lib_mm] $nlf_all $cell $pins [deck_tokens {lo mid hi} $mc_seed $k0 $n]
        lappend dirs $d
    }
    # --- nominal: none on the mismatch library, the netlist as it is on the library without mismatch
    set nlf_none [file join $out netlists detector_rs_none.spice]
    set d [file join $cdir nominal_none]
    write_run $d [dict get $S lib_mm] $nlf_none $cell $pins [deck_tokens {lo mid hi} $mc_seed 0 1]
    lappend dirs $d
    set d [file join $cdir nominal_plain]
    write_run $d [dict get $S lib_plain] [dict get $S nl path] $cell $pins [deck_tokens {lo mid hi} $mc_seed 0 1]
    lappend dirs $d
    puts "ripple_split -check: tb_detector_mc (3 samples, seed $mc_seed) and [llength $dirs] ngspice runs"
    set bench_rundir [file join $cdir bench_mc]
    set bench_result [file join $cdir bench_mc.txt]
    set t0 [clock milliseconds]
    # the bench runs in a process of its own beside the others (it counts as one of the j)
    set bfh [open "|tclsh [file join $top flow bench.tcl] tb_detector_mc sch tt -netlist [dict get $S nl path] -runs 3 -rundir $bench_rundir -result $bench_result 2>@1" r]
    set state [run_jobs $dirs [expr {max(1, $j - 1)}]]
    set bench_out [read $bfh]
    if {[catch {close $bfh} msg]} { error "ripple_split -check: tb_detector_mc failed: $bench_out $msg" }
    dict for {d st} $state { if {![lindex $st 0]} { error "ripple_split -check: [rel $d] failed (see its ngspice.err)" } }
    # params
    set P {}
    foreach g $cfgs { dict set P $g [read_params [file join $cdir params_$g]] }
    set nprobe 0
    foreach s {0 2} {
        set pa [dict get $P all $s]
        set pn [dict get $P none $s]
        if {[dict size $pa] == 0 || [dict size $pa] != [dict size $pn]} { error "ripple_split -check: params: no parameters read" }
        set same [lmap k [dict keys $pa] {if {[dict get $pa $k] == [dict get $pn $k]} {set k} else continue}]
        if {[llength $same]} {
            lappend report "FAIL params sample $s: `all` equals `none` on [llength $same] parameters: [lrange $same 0 4]"
            incr fails
        }
        foreach d $dg {
            lassign $d path g model
            foreach {kind elem par} [dict get $probes $model] {
                set key "@$kind.xdut.$path.$elem\[$par\]"
                if {![dict exists $pa $key]} { error "ripple_split -check: params: $key not printed" }
                foreach cg $groups {
                    if {$cg eq "all"} continue
                    set want [expr {$cg eq $g ? [dict get $pa $key] : [dict get $pn $key]}]
                    set got [dict get $P $cg $s $key]
                    if {$got != $want} {
                        lappend report "FAIL params sample $s group $cg: $key = $got, expected $want"
                        incr fails
                    }
                    incr nprobe
                }
            }
        }
    }
    lappend report "params: [expr {$fails ? "FAIL" : "PASS"}]: $nprobe comparisons (devices x parameters x groups x samples 0, 2): each group carries exactly its own devices' numbers of \`all\`, the others nominal"
    # mc
    # make's full form runs the bench at its further seeds too, each in seed_<seed>/ (flow/bench.tcl, `seeds`)
    set blog [file join $bench_rundir seed_$mc_seed ngspice.log]
    if {![file exists $blog]} { set blog [file join $bench_rundir ngspice.log] }
    set bl [bench::raw_lines [files::read $blog]]
    set brows [lmap r $bl {if {[lindex $r 0] eq "run"} {lrange $r 1 end} else continue}]
    set mrows {}
    foreach d {mc_all_0 mc_all_2} {
        foreach r [log_results [file join $cdir $d]] { if {[lindex $r 0] eq "mc"} { lappend mrows [lrange $r 1 end] } }
    }
    set mcok [expr {[llength $brows] == 3 && [llength $mrows] == 3}]
    foreach b $brows m $mrows {
        lappend report "mc sample [lindex $b 0]: tb_detector_mc [lrange $b 1 end] | ripple_split all [lrange $m 1 end]"
        if {$b ne $m} { set mcok 0 }
    }
    if {!$mcok} { incr fails }
    lappend report "mc: [expr {$mcok ? "PASS" : "FAIL"}]: \`all\` (chunks 0-1 and 2) gives tb_detector_mc's figures of each sample (vlo vmi vhi plo pmi phi, V)"
    # nominal
    foreach d {mc_all_0 mc_all_2 nominal_none nominal_plain} { check_err [file join $cdir $d] }
    set rn [lmap r [log_results [file join $cdir nominal_none]] {if {[lindex $r 0] eq "mc"} {lrange $r 1 end} else continue}]
    set rp [lmap r [log_results [file join $cdir nominal_plain]] {if {[lindex $r 0] eq "mc"} {lrange $r 1 end} else continue}]
    set fn [read_run [file join $cdir nominal_none] 0 1 {lo mid hi} 2]
    set fp [read_run [file join $cdir nominal_plain] 0 1 {lo mid hi} 2]
    set nomok [expr {[llength $rn] == 1 && $rn eq $rp}]
    foreach a $fn b $fp {
        if {[lindex $a 2] ne [lindex $b 2]} { set nomok 0 }
        lappend report "nominal [lindex $a 1]: none pp [fmt [dict get [lindex $a 2] pp_mv]] mV, lines [lmap v [dict get [lindex $a 2] vc_mv] {fmt $v 3}] mV | plain pp [fmt [dict get [lindex $b 2] pp_mv]] mV"
    }
    lappend report "nominal: tb_detector_mc figures none [lrange [lindex $rn 0] 1 end] | plain [lrange [lindex $rp 0] 1 end]"
    if {!$nomok} { incr fails }
    lappend report "nominal: [expr {$nomok ? "PASS" : "FAIL"}]: \`none\` (every device on its _nomm copy, mismatch on) equals the netlist on the library without mismatch"
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    lappend report "checks took [format %.0f $secs] s; [expr {$fails ? "FAILED" : "all passed"}]"
    files::write [file join $cdir check.txt] "[join $report \n]\n"
    puts [join $report \n]
    if {$fails} { error "ripple_split -check: $fails check(s) failed (see [rel [file join $cdir check.txt]])" }
    return [file join $cdir check.txt]
}

# ---------------------------------------------------------------------------------------------------------------
# -selftest: the lines of a known waveform.

proc rs::selftest {} {
    set f 1e6
    set dt 5e-9
    set n 400
    set pi [expr {acos(-1)}]
    # Vc: 0.35 V, a drift of 4 mV/us, lines 3 mV at f, 1.5 mV at 2f, 0.5 mV at 4f; vsq 0.2 V with 2 % at 2f
    set amps {3e-3 1.5e-3 0 0.5e-3}
    set phs {0.3 1.0 0 -0.7}
    set ts {}
    set vc {}
    set vsq {}
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {1e-6 + $i * $dt}]
        set y [expr {0.35 + 4e3 * ($t - 1e-6)}]
        set h 1
        foreach a $amps p $phs {
            set y [expr {$y + $a * sin(2 * $pi * $h * $f * $t + $p)}]
            incr h
        }
        lappend ts $t
        lappend vc $y
        lappend vsq [expr {0.2 + 0.2 * 0.02 * cos(4 * $pi * $f * $t)}]
    }
    set g [window_figures $ts $vc $vsq $f]
    set fails 0
    foreach want [lmap a $amps {expr {$a * 1e3}}] got [dict get $g vc_mv] name [line_names] {
        set ok [expr {abs($got - $want) < 1e-6}]
        if {!$ok} { incr fails }
        puts "selftest Vc line $name: [format %.9f $got] mV, expected $want: [expr {$ok ? "PASS" : "FAIL"}]"
    }
    foreach want {0 2 0 0} got [dict get $g vsq_pct] name [line_names] {
        set ok [expr {abs($got - $want) < 1e-6}]
        if {!$ok} { incr fails }
        puts "selftest vsq line $name: [format %.9f $got] %, expected $want: [expr {$ok ? "PASS" : "FAIL"}]"
    }
    # the peak-to-peak of the periodic part, on a fine grid of one period
    set lo 1e9
    set hi -1e9
    for {set i 0} {$i < 20000} {incr i} {
        set t [expr {$i / 20000.0 / $f}]
        set y 0.0
        set h 1
        foreach a $amps p $phs { set y [expr {$y + $a * sin(2 * $pi * $h * $f * $t + $p)}]; incr h }
        set lo [expr {min($lo, $y)}]
        set hi [expr {max($hi, $y)}]
    }
    set want [expr {($hi - $lo) * 1e3}]
    # the 5 ns samples miss the peaks by at most a few uV
    set ok [expr {abs([dict get $g pp_mv] - $want) < 0.01 * $want}]
    if {!$ok} { incr fails }
    puts "selftest pp: [format %.6f [dict get $g pp_mv]] mV, expected [format %.6f $want] (within 1 %): [expr {$ok ? "PASS" : "FAIL"}]"
    set ok [expr {abs([dict get $g drift_mv] - 8.0) < 1e-6}]
    if {!$ok} { incr fails }
    puts "selftest drift: [format %.9f [dict get $g drift_mv]] mV, expected 8: [expr {$ok ? "PASS" : "FAIL"}]"
    set ok [expr {[catch {need_num test nan}] && [catch {need_num test ""}] && ![catch {need_num test 1.5}]}]
    if {!$ok} { incr fails }
    puts "selftest a missing or non-numeric figure stops the script: [expr {$ok ? "PASS" : "FAIL"}]"
    if {$fails} { error "ripple_split -selftest: $fails failed" }
    puts "selftest: all passed"
}

# ---------------------------------------------------------------------------------------------------------------

proc rs::main {argv} {
    variable top
    variable groups
    set opt [dict create -netlist [file join $top build netlist detector.spice] -seed [spec::cond mc_seed] -runs 40 \
                 -groups [join $groups ,] -levels lo,mid,hi -periods 2 -chunk 10 -j 3 -out "" -hold ""]
    set check 0
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "-selftest"} { selftest; return }
        if {$a eq "-check"} { set check 1; continue }
        if {![dict exists $opt $a] || $i + 1 >= [llength $argv]} {
            error "usage: tclsh hand/ripple_split.tcl ?-netlist FILE? ?-seed N? ?-runs N? ?-groups LIST? ?-levels LIST? ?-periods N? ?-chunk N? ?-j N? ?-out DIR? ?-check? ?-selftest?"
        }
        dict set opt $a [lindex $argv [incr i]]
    }
    foreach k {-seed -runs -periods -chunk -j} {
        if {![string is integer -strict [dict get $opt $k]] || [dict get $opt $k] < 0} { error "ripple_split: $k wants a whole number" }
    }
    foreach k {-runs -periods -chunk -j} { if {[dict get $opt $k] < 1} { error "ripple_split: $k must be at least 1" } }
    set seed [dict get $opt -seed]
    set runs [dict get $opt -runs]
    set netlist [file normalize [dict get $opt -netlist]]
    set out [dict get $opt -out]
    if {$out eq ""} { set out [file join $top build ripple_split $seed] }
    set out [file normalize $out]
    set sel [split [dict get $opt -groups] ,]
    foreach g $sel { if {$g ni $groups} { error "ripple_split: unknown group '$g' (known: $groups)" } }
    set levels [split [dict get $opt -levels] ,]
    foreach l $levels { if {$l ni {lo mid hi}} { error "ripple_split: unknown level '$l' (lo mid hi)" } }
    set periods [dict get $opt -periods]
    variable hold [dict get $opt -hold]
    if {$hold ne "" && (![string is double -strict $hold] || $hold <= [spec::cond t_det_en])} {
        error "ripple_split: -hold wants a time in seconds past t_det_en"
    }
    set shortest [expr {$hold ne "" ? $hold : [spec::cond det_mc_t_lvl]}]
    if {$periods / [spec::cond f_tone] > $shortest - 1e-12} { error "ripple_split: the window is longer than a level" }
    file mkdir $out
    set S [setup $netlist $out]
    if {$check} { return [check $S $out $seed [dict get $opt -j]] }

    set t0 [clock milliseconds]
    set chunk [dict get $opt -chunk]
    set dirs {}
    set jobs {}
    file delete -force [file join $out runs]
    # `none` first, one sample (every sample of it is the same): the nominal detector's figures on this stimulus,
    # the baseline each group's lines add to
    set rgroups [concat none $sel]
    foreach g $rgroups {
        set nlf [write_group_netlist $S $out $g]
        set gruns [expr {$g eq "none" ? 1 : $runs}]
        for {set k0 0} {$k0 < $gruns} {incr k0 $chunk} {
            set n [expr {min($chunk, $gruns - $k0)}]
            set d [file join $out runs ${g}_$k0]
            write_run $d [dict get $S lib_mm] $nlf [dict get $S cell] [dict get $S pins] [deck_tokens $levels $seed $k0 $n]
            lappend dirs $d
            lappend jobs [list $g $d $k0 $n]
        }
    }
    puts "ripple_split: [llength $sel] groups x $runs samples and none x 1, levels [join $levels ,], seed $seed: [llength $dirs] ngspice runs, [dict get $opt -j] at once"
    flush stdout
    set state [run_jobs $dirs [dict get $opt -j]]
    set failed {}
    dict for {d st} $state { if {![lindex $st 0]} { lappend failed [rel $d] } }
    if {[llength $failed]} { error "ripple_split: ngspice failed in: [join $failed {, }] (see their ngspice.err)" }
    set samples {}
    foreach g $rgroups { dict set samples $g {} }
    foreach jb $jobs {
        lassign $jb g d k0 n
        dict lappend samples $g {*}[read_run $d $k0 $n $levels $periods]
    }
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set cpu [tcl::mathop::+ {*}[lmap {d st} $state {lindex $st 1}]]
    set header "# command: tclsh hand/ripple_split.tcl [join $argv " "]\n"
    append header "# seed: $seed; runs: $runs per group; levels: [join $levels ,], each ending at [join [lmap {l te} [levels_timing $levels] {format "%g us" [expr {$te * 1e6}]}] {, }] (window: the last $periods tone periods of each); corner tt\n"
    append header "# netlist: [rel $netlist]; commit: [files::commit]\n"
    append header "# run time: [format %.0f $secs] s wall, [format %.0f $cpu] s in [llength $dirs] ngspice processes, [dict get $opt -j] at once\n"
    set md [report $out $samples $rgroups $levels $header]
    puts $md
    return [file join $out report.tsv]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {rs::main $::argv} msg]} {
        puts stderr $msg
        exit 1
    }
    if {$msg ne ""} { puts "[files::rel $msg]: written" }
}
