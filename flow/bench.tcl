# bench.tcl: runs one ngspice bench of lvga_n2 at one spec corner and writes its result file.
#   tclsh flow/bench.tcl BENCH VIEW CORNER ?-netlist FILE? ?-runs N? ?-ac FILE?
#     BENCH   tb_lvga_ac | tb_lvga_sweep | tb_lvga_mc | tb_lvga_tran (template benches/BENCH.spice)
#     VIEW    sch (build/netlist/lvga_n2.spice) | pex (build/pex/lvga_n2.spice); -netlist overrides the file
#     CORNER  an id of spec/corners.tsv
#     -runs   Monte Carlo runs of tb_lvga_mc (default: mc_runs of spec/conditions.tsv)
#     -ac     the tb_lvga_ac result that tb_lvga_sweep and tb_lvga_tran are checked against (default: the one of the
#             same view and corner in the same results tree); it must come from the same netlist
#   -> build/runs/VIEW/BENCH/CORNER/ (run folder), build/results/VIEW/BENCH/CORNER.txt
# As a library (source it): bench::run BENCH VIEW CORNER ?options? also takes -rundir DIR -result FILE.
#
# Templates are plain ngspice decks with @name@ tokens: every name of spec/conditions.tsv, plus vdd and temp (from
# the corner), seed and runs, and for the benches that read the tb_lvga_ac result f_bw (its reported bandwidth, in
# Hz) and vc_bw (the Vc of the state with the smaller bandwidth). The driver writes beside the deck corner.lib
# (flow/corners.tcl) and dut.spice (the DUT netlist and one instance, XDUT, wired by pin name: bench nets carry
# the names of the DUT pins). Decks print `RESULT key value...` lines and end with `RESULT done 1`; the figures are
# derived here from those raw lines.
# A figure that is missing or not a number is written as nan and the driver exits 1.
source [file join [file dirname [info script]] spec.tcl]
source [file join [file dirname [info script]] corners.tcl]

namespace eval bench {
    variable top [file normalize [file join [file dirname [info script]] ..]]
    variable cell lvga_n2
    variable pins {vdd vss vin vcm fb vc vr0 vbp out}
    variable netlists {sch build/netlist/lvga_n2.spice pex build/pex/lvga_n2.spice}
    # benches checked against the tb_lvga_ac result of the same view and corner (mk/bench.mk orders the runs by it)
    variable reads_ac {tb_lvga_sweep tb_lvga_tran}
    # figures each bench writes besides the `measure` names of its spec rows (the datasheet shows them)
    variable extras {
        tb_lvga_ac    {gain_hi_db gain_lo_db bw_hi_mhz bw_lo_mhz idd_hi_ua idd_lo_ua vout_dc vout_dc_lo}
        tb_lvga_sweep {step_sweep_db sweep_gain_lo_db sweep_gain_hi_db vc10 vc90 n_falling_dc lindev_dc_db curve}
        tb_lvga_mc    {vos_mean_mv vos_hi_sigma_mv vos_lo_sigma_mv vos_max_abs_mv step_mean_db step_open_sigma_db
                       step_open_mean_db step_sigma_dc_db runs}
        tb_lvga_tran  {step_tran_db step_ac_db amp_hi_mv amp_lo_mv idd_tran_hi_ua idd_tran_lo_ua idd_op_ua f_bw_mhz
                       amp_bw_mv amp_ref_mv}
    }
}

proc bench::rel {path} {
    variable top
    set path [file normalize $path]
    if {[string first $top/ $path] == 0} { return [string range $path [string length $top/] end] }
    return $path
}

# The pin order of `.subckt lvga_n2 ...` in the DUT file (continuation lines included).
proc bench::dut_pins {netlist} {
    variable cell
    set fh [open $netlist r]
    set text [read $fh]
    close $fh
    set text [regsub -all {\n\+} $text " "]
    foreach line [split $text \n] {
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

proc bench::write_dut {path netlist} {
    variable cell
    variable pins
    set order [dut_pins $netlist]
    if {[lsort $order] ne [lsort $pins]} {
        error "bench: pins of $cell in $netlist are {$order}, the benches wire {$pins}"
    }
    set fh [open $path w]
    puts $fh "* DUT [rel $netlist], wired by pin name"
    puts $fh ".include [file normalize $netlist]"
    puts $fh "XDUT $order $cell"
    close $fh
}

proc bench::fill_template {template tokens} {
    set fh [open $template r]
    set text [read $fh]
    close $fh
    foreach name [lsort -unique [regexp -all -inline {@[a-z0-9_]+@} $text]] {
        set key [string trim $name @]
        if {![dict exists $tokens $key]} { error "bench: $template uses unknown token $name" }
        lappend map $name [dict get $tokens $key]
    }
    return [string map $map $text]
}

proc bench::raw_lines {log} {
    set out {}
    foreach line [split $log \n] {
        if {[lindex $line 0] eq "RESULT"} { lappend out [lrange $line 1 end] }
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

proc bench::mean_sigma {xs} {
    set n [llength $xs]
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $m) ** 2}] }
    return [list $m [expr {sqrt($ss / ($n - 1))}]]
}

# The tb_lvga_ac result a cross-check reads: made for the same view, corner and netlist, and a number in every
# figure the checks use. Returns its dict.
proc bench::read_ac {path view corner netlist} {
    if {![file exists $path]} { error "bench: no tb_lvga_ac result [rel $path] to check against: run tb_lvga_ac first" }
    set ac [spec::read_result $path]
    foreach {k want} [list bench tb_lvga_ac view $view corner $corner netlist [rel $netlist]] {
        if {![dict exists $ac $k] || [dict get $ac $k] ne $want} {
            error "bench: [rel $path] is not tb_lvga_ac of $view $corner [rel $netlist] (its $k differs)"
        }
    }
    foreach k {gain_lo_db gain_hi_db bw_mhz bw_lo_mhz bw_hi_mhz idd_ua idd_lo_ua idd_hi_ua} {
        if {![dict exists $ac $k] || ![is_num [dict get $ac $k]]} { error "bench: [rel $path] has no number '$k'" }
    }
    return $ac
}

# Figures from raw values and, for the benches of reads_ac, the tb_lvga_ac result (ref; else empty). A missing raw
# value makes `expr` fail and the figure stays unset (-> nan).
proc bench::post_tb_lvga_ac {lines ref} {
    set r [raw_dict $lines]
    set f {}
    catch { dict set f gain_hi_db [dict get $r gain_hi] }
    catch { dict set f gain_lo_db [dict get $r gain_lo] }
    catch { dict set f step_db [expr {[dict get $r gain_hi] - [dict get $r gain_lo]}] }
    catch { dict set f bw_hi_mhz [expr {[dict get $r bw_hi] / 1e6}] }
    catch { dict set f bw_lo_mhz [expr {[dict get $r bw_lo] / 1e6}] }
    catch { dict set f bw_mhz [expr {min([dict get $r bw_hi], [dict get $r bw_lo]) / 1e6}] }
    catch { dict set f idd_hi_ua [expr {[dict get $r idd_hi] * 1e6}] }
    catch { dict set f idd_lo_ua [expr {[dict get $r idd_lo] * 1e6}] }
    # the larger of the two states: the current budget is what the limit guards
    catch { dict set f idd_ua [expr {max([dict get $r idd_hi], [dict get $r idd_lo]) * 1e6}] }
    catch { dict set f vout_dc [dict get $r vout_hi] }
    catch { dict set f vout_dc_lo [dict get $r vout_lo] }
    return $f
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

# Figures of one gain-vs-Vc curve (xs in V, ys in dB): n_falling, the end points and the step between them, the
# 10 % and 90 % crossings and lindev_db, the largest departure from the chord between them inside it. A figure the
# curve cannot give stays unset.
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
    dict set f step_sweep_db $step
    dict set f sweep_gain_lo_db $y0
    dict set f sweep_gain_hi_db [lindex $ys end]
    if {[catch {
        set l10 [expr {$y0 + 0.1 * $step}]
        set l90 [expr {$y0 + 0.9 * $step}]
        set x10 [crossing $xs $ys $l10]
        set x90 [crossing $xs $ys $l90]
    }]} { return $f }
    dict set f vc10 $x10
    dict set f vc90 $x90
    set dev 0.0
    foreach x $xs y $ys {
        if {$x < min($x10, $x90) || $x > max($x10, $x90)} continue
        set line [expr {$l10 + ($x - $x10) * ($l90 - $l10) / ($x90 - $x10)}]
        set dev [expr {max($dev, abs($y - $line))}]
    }
    dict set f lindev_db $dev
    return $f
}

# The points of one curve: RESULT lines `TAG vc gain_db`, in the order printed.
proc bench::curve_points {lines tag} {
    set xs {}
    set ys {}
    foreach l $lines {
        if {[lindex $l 0] eq $tag && [llength $l] == 3 && [is_num [lindex $l 1]] && [is_num [lindex $l 2]]} {
            lappend xs [lindex $l 1]
            lappend ys [lindex $l 2]
        }
    }
    return [list $xs $ys]
}

# The AC curve (pt) gives the reported figures; the curve from DC op points (dcpt) goes through the same
# curve_figures, and the differences judge the AC one (lvga_curve_xcheck, lvga_lindev_xcheck, lvga_mono_xcheck).
proc bench::post_tb_lvga_sweep {lines ref} {
    set f {}
    set n [expr {round(([spec::cond vc_hi] - [spec::cond vc_lo]) / [spec::cond vc_step]) + 1}]
    lassign [curve_points $lines pt] xs ys
    if {[llength $xs] != $n} { return $f }
    set f [curve_figures $xs $ys]
    set y0 [lindex $ys 0]
    # the first point is tb_lvga_ac's vc_lo state, the last its vc_hi state: run backwards, both differ by the step
    catch {
        dict set f end_diff_db [expr {max(abs($y0 - [dict get $ref gain_lo_db]),
                                          abs([lindex $ys end] - [dict get $ref gain_hi_db]))}]
    }
    set pts {}
    foreach x $xs y $ys { lappend pts [format %.3f:%.3f $x $y] }
    dict set f curve [join $pts ,]

    # The DC curve must cover the same Vc points in the same order (a hundredth of a step for the dc sweep's
    # accumulated rounding); otherwise the differences stay unmeasured.
    lassign [curve_points $lines dcpt] xd yd
    if {[llength $xd] != $n} { return $f }
    set diff 0.0
    foreach x $xs y $ys a $xd b $yd {
        if {abs($x - $a) > 0.01 * [spec::cond vc_step]} { return $f }
        set diff [expr {max($diff, abs($b - $y))}]
    }
    dict set f curve_diff_db $diff
    set fd [curve_figures $xd $yd]
    dict set f n_falling_dc [dict get $fd n_falling]
    dict set f mono_diff [expr {[dict get $fd n_falling] - [dict get $f n_falling]}]
    catch { dict set f lindev_dc_db [dict get $fd lindev_db] }
    catch { dict set f lindev_diff_db [expr {[dict get $fd lindev_db] - [dict get $f lindev_db]}] }
    return $f
}

proc bench::post_tb_lvga_mc {lines ref} {
    set cols {vos_hi vos_lo g_hi g_lo go_hi go_lo res_hi res_lo vdc_hi vdc_lo gdc_hi gdc_lo}
    foreach c $cols { set $c {} }
    foreach l $lines {
        if {[lindex $l 0] ne "sample" || [llength $l] != 14} continue
        set ok 1
        foreach v [lrange $l 2 end] { if {![is_num $v]} { set ok 0 } }
        # a servo that hit its bound leaves out off its nominal level: that sample did not measure
        if {!$ok || abs([lindex $l 8]) > 1e-4 || abs([lindex $l 9]) > 1e-4} continue
        foreach c $cols v [lrange $l 2 end] { lappend $c $v }
    }
    set f {}
    set n [llength $g_hi]
    set r [raw_dict $lines]
    # every sample must have measured: a lost sample would bias the sigma
    if {$n < 2 || ![dict exists $r runs] || $n != [dict get $r runs]} { return $f }
    dict set f runs $n
    set step {}
    set step_open {}
    foreach a $g_hi b $g_lo ao $go_hi bo $go_lo {
        lappend step [expr {$a - $b}]
        lappend step_open [expr {$ao - $bo}]
    }
    lassign [mean_sigma $vos_hi] m_hi s_hi
    lassign [mean_sigma $vos_lo] m_lo s_lo
    lassign [mean_sigma $step] m_st s_st
    lassign [mean_sigma $step_open] m_op s_op
    # identical samples mean the seed was re-applied at every re-source: a bench bug, not a perfect circuit
    if {$s_hi == 0 || $s_lo == 0 || $s_st == 0} {
        puts stderr "bench: tb_lvga_mc: all samples equal (seeding bug)"
        return $f
    }
    dict set f vos_hi_sigma_mv [expr {$s_hi * 1e3}]
    dict set f vos_lo_sigma_mv [expr {$s_lo * 1e3}]
    dict set f vos_sigma_mv [expr {max($s_hi, $s_lo) * 1e3}]
    dict set f vos_mean_mv [expr {(abs($m_hi) > abs($m_lo) ? $m_hi : $m_lo) * 1e3}]
    dict set f step_sigma_db $s_st
    # the dc-sweep offset against the Newton one; and the largest offset, which a sigma must stay well below
    set diff 0.0
    set big 0.0
    foreach a $vos_hi b $vos_lo c $vdc_hi d $vdc_lo {
        set diff [expr {max($diff, abs($c - $a), abs($d - $b))}]
        set big [expr {max($big, abs($a), abs($b))}]
    }
    dict set f vos_diff_mv [expr {$diff * 1e3}]
    dict set f vos_max_abs_mv [expr {$big * 1e3}]
    dict set f step_mean_db $m_st
    dict set f step_open_sigma_db $s_op
    dict set f step_open_mean_db $m_op
    # The step again from the dc-op gains: per sample against the AC step, and its sigma by the pairwise form
    # (not mean_sigma), against the reported one: a max, a mean or another quantity's sigma reported shows there.
    set step_dc {}
    set diff 0.0
    foreach a $gdc_hi b $gdc_lo s $step {
        lappend step_dc [expr {$a - $b}]
        set diff [expr {max($diff, abs($a - $b - $s))}]
    }
    dict set f step_mc_diff_db $diff
    set s_dc [sigma_pairs $step_dc]
    dict set f step_sigma_dc_db $s_dc
    dict set f step_sigma_diff_db [expr {$s_dc - [dict get $f step_sigma_db]}]
    return $f
}

proc bench::post_tb_lvga_tran {lines ref} {
    set r [raw_dict $lines]
    set f {}
    catch { dict set f amp_hi_mv [expr {[dict get $r amp_hi] * 1e3}] }
    catch { dict set f amp_lo_mv [expr {[dict get $r amp_lo] * 1e3}] }
    catch {
        set tran [expr {20 * log10([dict get $r amp_hi] / [dict get $r amp_lo])}]
        dict set f step_tran_db $tran
    }
    catch {
        set ac [expr {[dict get $r gac_hi] - [dict get $r gac_lo]}]
        dict set f step_ac_db $ac
    }
    catch { dict set f step_diff_db [expr {$tran - $ac}] }
    catch { dict set f idd_op_ua [expr {[dict get $r idd_op] * 1e6}] }
    catch { dict set f idd_tran_lo_ua [expr {[dict get $r idd_tran_lo] * 1e6}] }
    catch { dict set f idd_tran_hi_ua [expr {[dict get $r idd_tran_hi] * 1e6}] }
    # Each Vc state against tb_lvga_ac's op point of the same state (swapped states differ by 0.6-1.5 %), and the
    # reported current (the larger state's) against the larger average (min for max): the signed difference of the
    # largest size, in % of the op value.
    catch {
        set lo [dict get $f idd_tran_lo_ua]
        set hi [dict get $f idd_tran_hi_ua]
        set worst 0.0
        foreach tr [list $lo $hi [expr {max($lo, $hi)}]] \
                op [list [dict get $ref idd_lo_ua] [dict get $ref idd_hi_ua] [dict get $ref idd_ua]] {
            set d [expr {100.0 * ($tr - $op) / $op}]
            if {abs($d) > abs($worst)} { set worst $d }
        }
        dict set f idd_diff_pct $worst
    }
    catch { dict set f f_bw_mhz [dict get $ref bw_mhz] }
    catch { dict set f amp_bw_mv [expr {[dict get $r amp_bw] * 1e3}] }
    catch { dict set f amp_ref_mv [expr {[dict get $r amp_ref] * 1e3}] }
    # the tone at tb_lvga_ac's -3 dB frequency over the tone at its 10 kHz reference, less the -3 dB it should be
    catch { dict set f bw_dev_db [expr {20 * log10([dict get $r amp_bw] / [dict get $r amp_ref]) + 3}] }
    return $f
}

proc bench::fmt {v} {
    if {[is_num $v]} { return [format %.6g $v] }
    return $v
}

proc bench::run {name view corner_id args} {
    variable top
    variable netlists
    variable extras
    variable reads_ac
    set opt [dict create -netlist "" -runs "" -rundir "" -result "" -ac ""]
    foreach {k v} $args {
        if {![dict exists $opt $k]} { error "bench: unknown option '$k' (known: [dict keys $opt])" }
        dict set opt $k $v
    }
    if {![dict exists $netlists $view]} { error "bench: unknown view '$view'" }
    set netlist [dict get $opt -netlist]
    if {$netlist eq ""} { set netlist [file join $top [dict get $netlists $view]] }
    if {![file exists $netlist]} { error "bench: no DUT netlist $netlist for view $view" }
    set template [file join $top benches $name.spice]
    if {![file exists $template]} { error "bench: no bench $template" }
    set corner [spec::corner $corner_id]
    set rundir [dict get $opt -rundir]
    if {$rundir eq ""} { set rundir [file join $top build runs $view $name $corner_id] }
    set result [dict get $opt -result]
    if {$result eq ""} { set result [file join $top build results $view $name $corner_id.txt] }

    set mc [expr {$name eq "tb_lvga_mc"}]
    set seed [expr {$mc ? [spec::cond mc_seed] : 0}]
    set runs [dict get $opt -runs]
    if {$runs eq ""} { set runs [spec::cond mc_runs] }

    file delete -force $rundir
    file mkdir $rundir [file dirname $result]
    set fh [open [file join $rundir .spiceinit] w]
    puts $fh "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $fh
    corners::write_lib [file join $rundir corner.lib] $corner $mc
    write_dut [file join $rundir dut.spice] $netlist
    set tokens [dict create vdd [dict get $corner vdd] temp [dict get $corner temp] seed $seed runs $runs]
    foreach c [spec::read_tsv [spec::path conditions.tsv]] { dict set tokens [dict get $c name] [dict get $c value] }
    set ref {}
    if {$name in $reads_ac} {
        set acfile [dict get $opt -ac]
        if {$acfile eq ""} { set acfile [file join [file dirname [file dirname $result]] tb_lvga_ac $corner_id.txt] }
        set ref [read_ac $acfile $view $corner_id $netlist]
        dict set tokens f_bw [expr {[dict get $ref bw_mhz] * 1e6}]
        set worse [expr {[dict get $ref bw_lo_mhz] <= [dict get $ref bw_hi_mhz] ? "vc_lo" : "vc_hi"}]
        dict set tokens vc_bw [dict get $tokens $worse]
    }
    set fh [open [file join $rundir $name.spice] w]
    puts -nonewline $fh [fill_template $template $tokens]
    close $fh

    set t0 [clock milliseconds]
    set failed [catch {
        exec sh -c "cd '$rundir' && exec ngspice -b $name.spice > ngspice.log 2>&1"
    } msg]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set fh [open [file join $rundir ngspice.log] r]
    set log [read $fh]
    close $fh
    set lines [raw_lines $log]
    set done [expr {[dict exists [raw_dict $lines] done]}]
    set figs [post_$name $lines $ref]

    set want {}
    foreach r [spec::rows] { if {[dict get $r bench] eq $name} { lappend want [dict get $r measure] } }
    lappend want {*}[dict get $extras $name]
    set missing {}
    set fh [open $result w]
    foreach k {bench view corner fet rc temp vdd seed netlist} \
            v [list $name $view $corner_id [dict get $corner fet] [dict get $corner rc] [dict get $corner temp] \
                   [dict get $corner vdd] $seed [rel $netlist]] {
        puts $fh "$k $v"
    }
    foreach k $want {
        set v nan
        if {[dict exists $figs $k]} { set v [dict get $figs $k] }
        if {$v eq "" || ($k ne "curve" && ![is_num $v])} { lappend missing $k; set v nan }
        puts $fh "$k [fmt $v]"
    }
    puts $fh "sim_s [format %.1f $secs]"
    close $fh
    if {$failed || !$done} {
        error "bench: ngspice failed in [rel $rundir] (see ngspice.log)"
    }
    if {[llength $missing]} { error "bench: $name $view $corner_id: not measured: $missing" }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh flow/bench.tcl BENCH VIEW CORNER ?-netlist FILE? ?-runs N?"
        exit 2
    }
    lassign $argv name view corner
    if {[catch { bench::run $name $view $corner {*}[lrange $argv 3 end] } msg]} {
        puts stderr $msg
        exit 1
    }
    puts "[bench::rel $msg]: written"
}
