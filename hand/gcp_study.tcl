# gcp_study.tcl: the VGA's gain-control port (issue 19) on the schematic: where its lag comes from, and candidate
# changes of the conveyor and the segment tails, each as element edits of a copy of the vga netlist.
#   tclsh hand/gcp_study.tcl ?-out DIR? ?-corners LIST? ?-cands LIST? ?-sim 0|1? ?-law 0|1? ?-jobs N?
#     -out DIR      run folders and tables (default build/gcp_study); nothing here is committed
#     -corners      ids of spec/corners.tsv (default: the five spec corners)
#     -cands        candidates of gcp::cands (default: all; base is today's vga)
#     -sim 0        read the run folders of an earlier run instead of simulating again
#     -law 0        leave out tb_vga_law on the candidates (flow/bench.tcl with -netlist)
#     -jobs N       ngspice runs at once (default 3; each one thread, .spiceinit)
# Needs build/netlist/vga.spice (make netlist) and tb_bias_dc's results of the schematic at the corners
# (build/results/sch/tb_bias_dc/<corner>.txt: flow/bench.tcl tb_bias_dc sch <corner>), whose references and vcm the
# decks use as tb_vga_law does (ib and nb2 each iref_nom from a supply of their own, c_vga_out on every output).
#
# What each deck (DIR/<cand>/<corner>/gcp.spice) measures, Vc from an ideal source (stimulus only):
# 1. ac: Vc (ac 1) to the tail current of each segment of the half I+ (a 0 V source in series with the tail's drain
#    in vga_seg, i(v.xdut.xhip.xp<k>.vpt)) and to the current each conveyor output hands to its tap line (0 V sources
#    between vga_conv's bn pins and bn0..bn7 in vga, i(v.xdut.vpc<k>)), at every Vc of the grid (vc_lo .. vc_hi by
#    vc_step), 20 points a decade from 10 kHz to 100 MHz; a dc sweep of Vc gives the currents themselves.
#    The port: P(f) = sum_k 2^-k H_k(f) over the taps' tail currents (tap k is attenuated 2^-k by the ladder, and a
#    segment's gm follows its tail current), and P / sum_k 2^-k I_k the port's d ln(gain) / dVc: its low-frequency
#    value in dB/V is held against the slope of the law (a check of the weights, not a row).
# 2. Per node (bn0..7, the conveyor's nfet diodes ps0..5, its pfet diodes pb0..6, the stages' tails): an ac current
#    of 1 A injected into the node alone (Vc ac 0) at 10 kHz: Y = 1 / v(node), R = 1 / Re Y, C = Im Y / w, the
#    node's own pole 1 / (2 pi R C), at the Vc points of node_points (per period of the references).
# 3. Second method: a step of Vc (dv_step, 1 ns ramp, from the point - dv_step / 2 to the point + dv_step / 2, so
#    that the static second-order part cancels) at the tran points; each tail current's response s(t) gives
#    H(w) = sum_i (s_i - s_{i-1}) exp(-j w t_i') / dv_step (t_i' the middle of the interval from the ramp's middle),
#    its phase at 0.2 and 0.6 MHz against the ac's at the same Vc.
# Poles of a transfer: a fit of K (1 + s/z) / ((1 + s/p1) (1 + s/p2)) to the ac points from 10 kHz to 10 MHz
# (Sanathanan-Koerner iterations of Levy's linear fit), and f45, where its phase has fallen 45 deg (no model).
# ngspice's pz on the whole vga was tried: KLU refuses pz, and the sparse solver did not finish in 5 minutes.
# Writes DIR/port.tsv, DIR/nodes.tsv, DIR/tran.tsv, DIR/cands.tsv, DIR/summary.md and prints the summary.
source [file join [file dirname [info script]] .. flow spec.tcl]
source [file join [file dirname [info script]] .. flow corners.tcl]
source [file join [file dirname [info script]] .. flow files.tcl]
source [file join [file dirname [info script]] .. flow ngspice.tcl]

namespace eval gcp {
    variable top [file normalize [file join [file dirname [info script]] ..]]
    variable pi [expr {acos(-1)}]
    # Vc grid of the ac (V), the tran points and the per-node points (offsets from vr3 and from vr1, vr5, in V)
    variable vc_lo 0.06
    variable vc_hi 0.70
    variable vc_step 0.02
    variable node_points {vr1+0.04 vr3 vr3+0.02 vr3+0.04 vr3+0.06 vr5+0.04}
    variable tran_points {vr1+0.04 vr3+0.02 vr3+0.04 vr5+0.04}
    # the candidates other than base: fewer per-node and tran points (the ac grid is the same)
    variable node_points_cand {vr3 vr3+0.04}
    variable tran_points_cand {vr3+0.04}
    variable dv_step 1e-3
    variable t_step 1e-6
    variable t_stop 13e-6
    variable n_taps 8
    # Candidates: element edits {subckt element {param value ...}} of build/netlist/vga.spice.
    variable cands {
        base {}
        I2 {
            vconv_in XNI0 {W 20} vconv_in XPD0 {W 16}
            vconv_stage XMT {W 16}
            vconv_mirror XND {W 8} vconv_mirror XNM {W 8} vconv_mirror XPD {W 16}
            vga_seg XMD {W 8}
        }
        T4 {
            vga_seg XMT {W 64 L 0.5 nf 8} vga_seg XMD {W 2 L 0.5}
        }
        T8 {
            vga_seg XMT {W 32 L 0.5 nf 4} vga_seg XMD {W 1 L 0.5}
        }
        I2T4 {
            vconv_in XNI0 {W 20} vconv_in XPD0 {W 16}
            vconv_stage XMT {W 16}
            vconv_mirror XND {W 8} vconv_mirror XNM {W 8} vconv_mirror XPD {W 16}
            vga_seg XMT {W 64 L 0.5 nf 8} vga_seg XMD {W 4 L 0.5}
        }
        I2T4W {
            vconv_in XNI0 {W 20} vconv_in XPD0 {W 16 L 1}
            vconv_stage XMT {W 16 L 1}
            vconv_mirror XND {W 4 L 1} vconv_mirror XNM {W 4 L 1} vconv_mirror XPD {W 16 L 1}
            vga_seg XMT {W 64 L 0.5 nf 8} vga_seg XMD {W 4 L 0.5}
        }
        I2T4WP {
            vconv_in XNI0 {W 20} vconv_in XPD0 {W 16 L 1}
            vconv_stage XMT {W 16 L 1} vconv_stage XMA {W 64 nf 8} vconv_stage XMB {W 64 nf 8}
            vconv_mirror XND {W 4 L 1} vconv_mirror XNM {W 4 L 1} vconv_mirror XPD {W 16 L 1}
            vga_seg XMT {W 64 L 0.5 nf 8} vga_seg XMD {W 4 L 0.5}
        }
        I2T8W {
            vconv_in XNI0 {W 20} vconv_in XPD0 {W 16 L 1}
            vconv_stage XMT {W 16 L 1}
            vconv_mirror XND {W 4 L 1} vconv_mirror XNM {W 4 L 1} vconv_mirror XPD {W 16 L 1}
            vga_seg XMT {W 32 L 0.5 nf 4} vga_seg XMD {W 2 L 0.5}
        }
    }
    variable what {
        base "today's vga"
        I2 "conveyor at 10 uA (first tail XNI0 20/2 into XPD0 16/2, stage tails 16/2, mirrors 8/2 8/2 16/2), bn diodes 8/1 (x16)"
        T4 "segment tails 64/0.5 nf 8 (a quarter of the gate area, same W/L), bn diodes 2/0.5 (x32)"
        T8 "segment tails 32/0.5 nf 4 (an eighth of the gate area, W/L halved), bn diodes 1/0.5 (x32)"
        I2T4 "I2 and the tails of T4: bn diodes 4/0.5 (x16)"
        I2T4W "I2T4 with the conveyor's mirrors at L 1: pfets 16/1 (XPD0, XPD, the stage tails: W/L 16, twice I2's), nfets 4/1"
        I2T4WP "I2T4W with the conveyor's pairs at 64/0.5 nf 8 (half the gate area on each stage's tail node and on Vc)"
        I2T8W "I2T4W with the tails of T8: bn diodes 2/0.5 (x16)"
    }
}

proc gcp::seq {n} { set o {}; for {set i 0} {$i < $n} {incr i} { lappend o $i }; return $o }

# ---- netlists ----------------------------------------------------------------------------------------------------

# TEXT with EDITS applied: each {subckt element {param value ...}} sets those params on that element's line inside
# that .subckt (one line each, no continuation lines in these netlists); an edit that finds no line is an error.
proc gcp::edit_netlist {text edits} {
    set lines [split $text \n]
    foreach {sub el pv} $edits {
        set in ""
        set hit 0
        for {set i 0} {$i < [llength $lines]} {incr i} {
            set w [regexp -all -inline {\S+} [lindex $lines $i]]
            if {[string tolower [lindex $w 0]] eq ".subckt"} { set in [lindex $w 1]; continue }
            if {[string tolower [lindex $w 0]] eq ".ends"} { set in ""; continue }
            if {$in ne $sub || [lindex $w 0] ne $el} continue
            foreach {p v} $pv {
                set n 0
                for {set j 0} {$j < [llength $w]} {incr j} {
                    if {[string match -nocase "$p=*" [lindex $w $j]]} { lset w $j "$p=$v"; incr n }
                }
                if {$n != 1} { error "gcp: $sub $el has no one $p=" }
            }
            lset lines $i [join $w " "]
            incr hit
        }
        if {$hit != 1} { error "gcp: edit of $sub $el found $hit lines" }
    }
    return [join $lines \n]
}

# The probe copy: 0 V sources in series with every segment tail's drain (vga_seg) and between the conveyor's bn pins
# and the tap lines (vga). No element changes otherwise.
proc gcp::probe_netlist {text} {
    set out {}
    set in ""
    set nt 0; set nc 0
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] eq ".subckt"} { set in [lindex $w 1] }
        if {$in eq "vga_seg" && [lindex $w 0] eq "XMT" && [lindex $w 1] eq "s"} {
            lset w 1 st
            lappend out [join $w " "] "Vpt s st 0"
            incr nt
            continue
        }
        if {$in eq "vga" && [lindex $w 0] eq "XC" && [lindex $w end] eq "vga_conv"} {
            set w [lmap x $w {expr {[regexp {^bn(\d+)$} $x -> k] ? "bnc$k" : $x}}]
            lappend out [join $w " "]
            for {set k 0} {$k < $::gcp::n_taps} {incr k} { lappend out "Vpc$k bnc$k bn$k 0" }
            incr nc
            continue
        }
        if {[string tolower [lindex $w 0]] eq ".ends"} { set in "" }
        lappend out $line
    }
    if {$nt != 1 || $nc != 1} { error "gcp: probe copy found $nt tails, $nc conveyors" }
    return [join $out \n]
}

proc gcp::write_netlists {outdir} {
    variable top
    variable cands
    set src [file join $top build netlist vga.spice]
    if {![file exists $src]} { error "gcp: no $src (make netlist)" }
    set text [files::read $src]
    file mkdir [file join $outdir net]
    foreach {c edits} $cands {
        set t [edit_netlist $text $edits]
        files::write [file join $outdir net vga_$c.spice] $t
        files::write [file join $outdir net vga_${c}_probe.spice] [probe_netlist $t]
    }
}

# ---- decks -------------------------------------------------------------------------------------------------------

proc gcp::bias_ref {corner} {
    variable top
    set path [file join $top build results sch tb_bias_dc $corner.txt]
    if {![file exists $path]} { error "gcp: no $path (tclsh flow/bench.tcl tb_bias_dc sch $corner)" }
    return [spec::read_result $path]
}

# a point name (vrK+offset) -> Vc
proc gcp::point_v {ref p} {
    if {![regexp {^vr(\d)([+-][0-9.]+)?$} $p -> k off]} { error "gcp: point '$p'" }
    if {$off eq ""} { set off 0 }
    return [expr {[dict get $ref vr${k}_v] + $off}]
}

proc gcp::nodes {} {
    variable n_taps
    set out {}
    for {set k 0} {$k < $n_taps} {incr k} { lappend out bn$k xdut.bn$k }
    for {set j 0} {$j < $n_taps - 2} {incr j} { lappend out ps$j xdut.xc.ps$j }
    for {set j 0} {$j < $n_taps - 1} {incr j} { lappend out pb$j xdut.xc.pb$j }
    for {set j 0} {$j < $n_taps - 1} {incr j} { lappend out tail$j xdut.xc.xs$j.tail }
    return $out
}

proc gcp::points {cand} {
    variable node_points; variable tran_points; variable node_points_cand; variable tran_points_cand
    if {$cand eq "base"} { return [list $node_points $tran_points] }
    return [list $node_points_cand $tran_points_cand]
}

proc gcp::deck {cid netlist ref node_points tran_points} {
    variable vc_lo; variable vc_hi; variable vc_step
    variable dv_step; variable t_step; variable t_stop; variable n_taps
    set c [spec::corner $cid]
    set vcm [dict get $ref vcm_v]
    set iref [spec::cond iref_nom]
    set cl [spec::cond c_vga_out]
    set d {}
    lappend d "* gcp_study: the VGA's gain-control port at $cid (written by hand/gcp_study.tcl; ideal sources are stimulus only)"
    lappend d ".lib corner.lib corner" ".include $netlist" ".temp [dict get $c temp]" ".option klu"
    lappend d "XDUT vip vim vqp vqm vc vcm ib nb2 vdd vss vr0 vr1 vr2 vr3 vr4 vr5 vr6 oip oim oqp oqm vga"
    lappend d "Vsup vdd 0 [dict get $c vdd]" "Vbsup vbsup 0 [dict get $c vdd]" "Vss vss 0 0" "Vcm vcm 0 $vcm"
    foreach p {vip vim vqp vqm} { lappend d "V$p $p 0 $vcm" }
    lappend d "Vc vc vcs dc $vc_lo ac 1"
    lappend d "Vstep vcs 0 dc 0 pwl(0 0 $t_step 0 [expr {$t_step + 1e-9}] $dv_step)"
    for {set k 0} {$k < 7} {incr k} { lappend d "Vr$k vr$k 0 [dict get $ref vr${k}_v]" }
    lappend d "Iib vbsup ib $iref" "Inb2 vbsup nb2 $iref"
    foreach o {oip oim oqp oqm} { lappend d "C$o $o 0 $cl" }
    foreach {n node} [nodes] { lappend d "Ij_$n 0 $node dc 0 ac 0" }
    set it [lmap k [seq $n_taps] {string cat "i(v.xdut.xhip.xp$k.vpt)"}]
    set ic [lmap k [seq $n_taps] {string cat "i(v.xdut.vpc$k)"}]
    lappend d ".control" "option noopiter"
    # the currents over the grid
    lappend d "dc vc $vc_lo $vc_hi $vc_step"
    lappend d "let k = 0" "while k < length(v(vc))" "  let x = v(vc)\[k\]"
    set e "  echo RESULT cur \$&x"
    for {set k 0} {$k < $n_taps} {incr k} {
        lappend d "  let t$k = [lindex $it $k]\[k\]" "  let c$k = [lindex $ic $k]\[k\]"
        append e " \$&t$k"
    }
    for {set k 0} {$k < $n_taps} {incr k} { append e " \$&c$k" }
    lappend d $e "  let k = k + 1" "end" "destroy all"
    # ac over the grid, and at the tran points (tag acx)
    set n [expr {round(($vc_hi - $vc_lo) / $vc_step)}]
    lappend d "let m = 0" "while m <= $n" "  let vcv = $vc_lo + m * $vc_step" "  alter vc dc = \$&vcv"
    set d [concat $d [ac_block ac $it $ic]]
    lappend d "  let m = m + 1" "end"
    foreach p $tran_points {
        lappend d "let vcv = [point_v $ref $p]" "alter vc dc = \$&vcv"
        set d [concat $d [ac_block acx $it $ic]]
    }
    # per node: Y at 10 kHz
    lappend d "alter vc acmag = 0"
    foreach p $node_points {
        set v [point_v $ref $p]
        lappend d "alter vc dc = $v"
        foreach {nm node} [nodes] {
            lappend d "alter ij_$nm acmag = 1" "ac dec 1 1e4 1e4" "let zr = real(v($node))" "let zi = imag(v($node))" \
                "echo RESULT node $p $v $nm \$&zr \$&zi" "destroy all" "alter ij_$nm acmag = 0"
        }
    }
    # tran steps
    lappend d "option reltol = 1e-5"
    set i 0
    foreach p $tran_points {
        set v [point_v $ref $p]
        lappend d "alter vc dc = [expr {$v - $dv_step / 2}]" "tran 2n $t_stop 0 2n" "wrdata tr_$i [join [concat $it $ic] { }]" \
            "echo RESULT tran $i $p $v" "destroy all"
        incr i
    }
    lappend d "echo RESULT done 1" "quit 0" ".endc" ".end"
    return [join $d \n]
}

# one ac of Vc at the Vc in vector vcv, its points echoed as RESULT TAG vc f (re im) of every tail and conveyor current
proc gcp::ac_block {tag it ic} {
    set d [list "  ac dec 20 1e4 1e8" "  let k = 0" "  while k < length(frequency)" "    let f = real(frequency\[k\])"]
    set e "    echo RESULT $tag \$&vcv \$&f"
    foreach v [concat $it $ic] {
        set nm [string map {( _ ) _ . _} $v]
        lappend d "    let r$nm = real($v\[k\])" "    let q$nm = imag($v\[k\])"
        append e " \$&r$nm \$&q$nm"
    }
    lappend d $e "    let k = k + 1" "  end" "  destroy all"
    return $d
}

# Writes every run folder and runs the decks (and tb_vga_law on each candidate's netlist when law is 1) at most
# jobs at once; each job writes its exit status to rc in its folder.
proc gcp::run_all {outdir cnames corners jobs law} {
    variable top
    set queue {}
    foreach c $cnames {
        foreach cid $corners {
            set run [file join $outdir $c $cid]
            file delete -force $run
            file mkdir $run
            ngspice::write_spiceinit $run
            corners::write_lib [file join $run corner.lib] [spec::corner $cid]
            files::write [file join $run gcp.spice] \
                [ngspice::limit_deck [deck $cid [file join $outdir net vga_${c}_probe.spice] [bias_ref $cid] {*}[points $c]]]
            lappend queue $run "ngspice -b gcp.spice < /dev/null > ngspice.log 2> ngspice.err"
            if {$law} {
                set lrun [file join $outdir law $c $cid]
                file delete -force $lrun
                file mkdir $lrun
                set cmd "cd '$top' && tclsh flow/bench.tcl tb_vga_law sch $cid -netlist '[file join $outdir net vga_$c.spice]'"
                append cmd " -rundir '[file join $lrun run]' -result '[file join $lrun result.txt]'"
                append cmd " -ref '[file join $top build results sch tb_bias_dc $cid.txt]' > '[file join $lrun bench.log]' 2>&1"
                lappend queue $lrun $cmd
            }
        }
    }
    set running {}
    set dirs {}
    while {[llength $queue] || [dict size $running]} {
        while {[dict size $running] < $jobs && [llength $queue]} {
            set queue [lassign $queue d cmd]
            lappend dirs $d
            file delete -force [file join $d rc]
            exec sh -c "cd '$d' && { $cmd; }; echo \$? > '$d/rc.tmp'; mv '$d/rc.tmp' '$d/rc'" < /dev/null > /dev/null 2> /dev/null &
            dict set running $d [clock milliseconds]
        }
        after 500
        foreach d [dict keys $running] {
            if {![file exists [file join $d rc]]} continue
            set s [expr {([clock milliseconds] - [dict get $running $d]) / 1000.0}]
            files::write [file join $d sim_s] $s
            puts "gcp: [files::rel $d] rc [string trim [files::read [file join $d rc]]] ${s} s"
            flush stdout
            dict unset running $d
        }
    }
    foreach d $dirs {
        set hit [ngspice::limit_hit $d]
        if {$hit ne ""} { error "gcp: [ngspice::limit_line [files::rel $d] $hit]" }
        if {[string trim [files::read [file join $d rc]]] ne "0"} { error "gcp: run failed in $d" }
    }
}

# Further benches of vga (tb_vga_loop, tb_vga_mc: no result read) on each candidate's netlist, at the corners of
# their rows (tb_vga_mc at tt only): DIR/extra/<cand>/<bench>_<corner>.txt; a table DIR/extra.tsv of their figures.
proc gcp::run_extra {outdir cnames corners jobs benches} {
    variable top
    set figs {tb_vga_loop {bw_mhz pm_deg} tb_vga_mc {iq_gain_sigma_db iq_phase_sigma_deg vos_out_sigma_mv}}
    set queue {}
    foreach c $cnames {
        foreach b $benches {
            foreach cid [expr {$b eq "tb_vga_mc" ? {tt} : $corners}] {
                set d [file join $outdir extra $c ${b}_$cid]
                file delete -force $d
                file mkdir $d
                lappend queue $d "cd '$top' && tclsh flow/bench.tcl $b sch $cid -netlist '[file join $outdir net vga_$c.spice]' -rundir '[file join $d run]' -result '[file join $d result.txt]' > '[file join $d bench.log]' 2>&1"
            }
        }
    }
    set running {}
    while {[llength $queue] || [dict size $running]} {
        while {[dict size $running] < $jobs && [llength $queue]} {
            set queue [lassign $queue d cmd]
            file delete -force [file join $d rc]
            exec sh -c "{ $cmd; }; echo \$? > '$d/rc.tmp'; mv '$d/rc.tmp' '$d/rc'" < /dev/null > /dev/null 2> /dev/null &
            dict set running $d [clock milliseconds]
        }
        after 500
        foreach d [dict keys $running] {
            if {![file exists [file join $d rc]]} continue
            puts "gcp: [files::rel $d] rc [string trim [files::read [file join $d rc]]] [expr {([clock milliseconds] - [dict get $running $d]) / 1000.0}] s"
            flush stdout
            dict unset running $d
        }
    }
    set tsv [list [join {cand bench corner figure value sim_s} \t]]
    foreach c $cnames {
        foreach b $benches {
            foreach cid [expr {$b eq "tb_vga_mc" ? {tt} : $corners}] {
                set r [file join $outdir extra $c ${b}_$cid result.txt]
                if {![file exists $r]} { lappend tsv [join [list $c $b $cid failed - -] \t]; continue }
                set res [spec::read_result $r]
                foreach k [dict get $figs $b] {
                    lappend tsv [join [list $c $b $cid $k [dict get $res $k] [dict get $res sim_s]] \t]
                }
            }
        }
    }
    files::write [file join $outdir extra.tsv] [join $tsv \n]\n
}

# ---- figures -----------------------------------------------------------------------------------------------------

proc gcp::results {run} {
    set out {}
    foreach line [split [files::read [file join $run ngspice.log]] \n] {
        if {[regexp {^RESULT (.*)$} $line -> rest]} { lappend out [regexp -all -inline {\S+} $rest] }
    }
    if {![llength [lsearch -all -inline -index 0 $out done]]} { error "gcp: $run did not finish" }
    return $out
}

proc gcp::cplx_div {a b} {
    lassign [lmap x [concat $a $b] {expr {double($x)}}] ar ai br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}
proc gcp::deg {z} { lassign $z r i; return [expr {atan2($i, $r) * 180 / $::gcp::pi}] }
proc gcp::wrap {d} { while {$d > 180} { set d [expr {$d - 360}] }; while {$d <= -180} { set d [expr {$d + 360}] }; return $d }

# phases (deg, unwrapped from the first point) of a list of complex values
proc gcp::unwrap {zs} {
    set out {}
    set prev ""
    foreach z $zs {
        set p [deg $z]
        if {$prev ne ""} { set p [expr {$prev + [wrap [expr {$p - $prev}]]}] }
        lappend out $p
        set prev $p
    }
    return $out
}

# value of ys at x by linear interpolation in log x
proc gcp::at_logf {fs ys f} {
    for {set i 1} {$i < [llength $fs]} {incr i} {
        set f0 [expr {double([lindex $fs [expr {$i - 1}]])}]; set f1 [expr {double([lindex $fs $i])}]
        if {$f >= $f0 && $f <= $f1} {
            set a [expr {log($f / $f0) / log($f1 / $f0)}]
            return [expr {[lindex $ys [expr {$i - 1}]] * (1 - $a) + [lindex $ys $i] * $a}]
        }
    }
    error "gcp: $f outside the sweep"
}

# first frequency where the phase (relative to the first point) has fallen by 45 deg; "" if never below 100 MHz
proc gcp::f45 {fs ph} {
    set p0 [lindex $ph 0]
    for {set i 1} {$i < [llength $fs]} {incr i} {
        set a [expr {[lindex $ph [expr {$i - 1}]] - $p0}]
        set b [expr {[lindex $ph $i] - $p0}]
        if {$b <= -45 && $a > -45} {
            set u [expr {(-45 - $a) / ($b - $a)}]
            return [expr {[lindex $fs [expr {$i - 1}]] * pow(double([lindex $fs $i]) / [lindex $fs [expr {$i - 1}]], $u)}]
        }
    }
    return ""
}

# Solve A x = b (small dense, Gaussian elimination with pivoting)
proc gcp::solve {A b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} { lset A $i [concat [lindex $A $i] [lindex $b $i]] }
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $A $r $c]) > abs([lindex $A $p $c])} { set p $r }
        }
        set tmp [lindex $A $c]; lset A $c [lindex $A $p]; lset A $p $tmp
        set piv [lindex $A $c $c]
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set f [expr {[lindex $A $r $c] / $piv}]
            if {$f == 0} continue
            set row [lindex $A $r]
            set prow [lindex $A $c]
            lset A $r [lmap x $row y $prow {expr {$x - $f * $y}}]
        }
    }
    return [lmap i [seq $n] {expr {[lindex $A $i $n] / [lindex $A $i $i]}}]
}

# Fit H(s) = (n0 + n1 x) / (1 + d1 x + d2 x^2), x = s / (2 pi 1 MHz), to points fs (Hz), hs (complex) up to fmax;
# -> the poles' magnitudes in MHz (ascending; a complex pair gives its magnitude twice) and the zero's (signed: a
# right-half-plane zero negative), and the largest relative misfit.
proc gcp::fit {fs hs {fmax 1e7}} {
    set pts {}
    foreach f $fs h $hs { if {$f <= $fmax} { lappend pts [expr {$f / 1e6}] $h } }
    set d1 0.0; set d2 0.0
    for {set it 0} {$it < 6} {incr it} {
        set A [lrepeat 4 [lrepeat 4 0.0]]
        set b [lrepeat 4 0.0]
        foreach {x h} $pts {
            lassign $h hr hi
            # D at x (j x): 1 - d2 x^2 + j d1 x
            set wr [expr {1 - $d2 * $x * $x}]; set wi [expr {$d1 * $x}]
            set w [expr {1.0 / ($wr * $wr + $wi * $wi)}]
            # unknowns n0 n1 d1 d2: n0 + j x n1 - H (j x d1 - x^2 d2) = H
            # j x H = j x (hr + j hi) = -x hi + j x hr
            set rre [list 1.0 0.0 [expr {$x * $hi}] [expr {$x * $x * $hr}]]
            set rim [list 0.0 $x [expr {-$x * $hr}] [expr {$x * $x * $hi}]]
            foreach row [list $rre $rim] rhs [list $hr $hi] {
                for {set i 0} {$i < 4} {incr i} {
                    for {set j 0} {$j < 4} {incr j} {
                        lset A $i $j [expr {[lindex $A $i $j] + $w * [lindex $row $i] * [lindex $row $j]}]
                    }
                    lset b $i [expr {[lindex $b $i] + $w * [lindex $row $i] * $rhs}]
                }
            }
        }
        lassign [solve $A $b] n0 n1 d1 d2
    }
    # poles: roots of 1 + d1 x + d2 x^2 (x in units of 2 pi MHz): magnitudes
    set poles {}
    if {abs($d2) < 1e-12} {
        lappend poles [expr {abs(1.0 / $d1)}]
    } else {
        set disc [expr {$d1 * $d1 - 4 * $d2}]
        if {$disc >= 0} {
            lappend poles [expr {abs((-$d1 + sqrt($disc)) / (2 * $d2))}] [expr {abs((-$d1 - sqrt($disc)) / (2 * $d2))}]
        } else {
            set m [expr {sqrt(1.0 / abs($d2))}]
            lappend poles $m $m
        }
    }
    set zero [expr {$n1 == 0 ? "inf" : $n0 / $n1}]
    set err 0.0
    foreach {x h} $pts {
        lassign $h hr hi
        set dr [expr {1 - $d2 * $x * $x}]; set di [expr {$d1 * $x}]
        lassign [cplx_div [list $n0 [expr {$n1 * $x}]] [list $dr $di]] mr mi
        set e [expr {hypot($mr - $hr, $mi - $hi) / hypot($hr, $hi)}]
        set err [expr {max($err, $e)}]
    }
    return [list [lsort -real $poles] $zero $err]
}

# The ac transfers of one run: dict vc -> {fs {tail0 ... tail7 conv0 ... conv7}} (complex lists)
proc gcp::ac_sets {lines {tag ac}} {
    variable n_taps
    set out {}
    foreach l [lsearch -all -inline -index 0 $lines $tag] {
        set vc [format %.4f [lindex $l 1]]
        set f [expr {double([lindex $l 2])}]
        set vals [lrange $l 3 end]
        if {[llength $vals] != 4 * $n_taps} { error "gcp: ac line of [llength $vals] values" }
        dict lappend out $vc [list $f [lmap {r i} $vals {list $r $i}]]
    }
    return $out
}

# currents (dc) over the grid: dict vc -> {tails convs}
proc gcp::cur_sets {lines} {
    variable n_taps
    set out {}
    foreach l [lsearch -all -inline -index 0 $lines cur] {
        set vc [format %.4f [lindex $l 1]]
        dict set out $vc [list [lrange $l 2 [expr {1 + $n_taps}]] [lrange $l [expr {2 + $n_taps}] end]]
    }
    return $out
}

# The port's transfer from one Vc's points: fs and P(f) = sum_k 2^-k H_tail_k(f)
proc gcp::port_of {pts} {
    variable n_taps
    set fs {}; set ps {}
    foreach p $pts {
        lassign $p f vals
        set r 0.0; set i 0.0
        for {set k 0} {$k < $n_taps} {incr k} {
            lassign [lindex $vals $k] hr hi
            set w [expr {pow(2, -$k)}]
            set r [expr {$r + $w * $hr}]; set i [expr {$i + $w * $hi}]
        }
        lappend fs $f; lappend ps [list $r $i]
    }
    return [list $fs $ps]
}

# phase figures of a transfer: ph02 ph06 (deg, against its first point) f45 (MHz or -) fit
proc gcp::phase_figs {fs hs} {
    set ph [unwrap $hs]
    set p0 [lindex $ph 0]
    set ph [lmap p $ph {expr {$p - $p0}}]
    set f45 [f45 $fs $ph]
    return [dict create ph02 [at_logf $fs $ph 2e5] ph06 [at_logf $fs $ph 6e5] \
        f45 [expr {$f45 eq "" ? "-" : $f45 / 1e6}] fit [fit $fs $hs]]
}

# The transient's transfer at frequency f from a wrdata file: columns (t v) per vector; index k of the vector
proc gcp::tran_h {rows k f t0 dv} {
    variable pi
    set w [expr {2 * $pi * $f}]
    set re 0.0; set im 0.0
    set prev ""
    foreach row $rows {
        set t [lindex $row [expr {2 * $k}]]
        set s [lindex $row [expr {2 * $k + 1}]]
        if {$prev ne ""} {
            lassign $prev tp sp
            if {$t > $t0 - 1e-8} {
                set tm [expr {($t + $tp) / 2 - $t0}]
                set ds [expr {$s - $sp}]
                set re [expr {$re + $ds * cos($w * $tm)}]
                set im [expr {$im - $ds * sin($w * $tm)}]
            }
        }
        set prev [list $t $s]
    }
    return [list [expr {$re / $dv}] [expr {$im / $dv}]]
}

# ---- analysis of one run ----------------------------------------------------------------------------------------

# The current through each node of nodes (uA) from the conveyor's output currents c0..c7 at one Vc: bn_k its own;
# ps_j and pb_(j+1) what stage j hands on (the taps bn(6-j) .. bn0); tail_j what reaches stage j; pb0 the first tail.
proc gcp::node_currents {convs} {
    variable n_taps
    set out {}
    for {set k 0} {$k < $n_taps} {incr k} { dict set out bn$k [expr {[lindex $convs $k] * 1e6}] }
    for {set j 0} {$j < $n_taps - 1} {incr j} {
        # stage j feeds bn(7-j) and hands on to bn(6-j) .. bn0
        set on 0.0
        for {set k 0} {$k <= $n_taps - 2 - $j} {incr k} { set on [expr {$on + [lindex $convs $k]}] }
        set all [expr {$on + [lindex $convs [expr {$n_taps - 1 - $j}]]}]
        dict set out tail$j [expr {$all * 1e6}]
        dict set out pb$j [expr {$all * 1e6}]
        if {$j < $n_taps - 2} { dict set out ps$j [expr {$on * 1e6}] }
    }
    return $out
}

proc gcp::nearest {d x} {
    set best ""
    foreach k [dict keys $d] { if {$best eq "" || abs($k - $x) < abs($best - $x)} { set best $k } }
    return $best
}

# -> dict: port {vc -> figs}, nodes {list of rows}, tran {rows}, worst {...}
proc gcp::analyse {run ref tran_points} {
    variable n_taps
    variable dv_step
    variable t_step
    set lines [results $run]
    set cur [cur_sets $lines]
    set acs [ac_sets $lines ac]
    set out [dict create port {} nodes {} tran {}]
    # port over the grid
    foreach vc [dict keys $acs] {
        set pts [dict get $acs $vc]
        lassign [port_of $pts] fs ps
        set pf [phase_figs $fs $ps]
        lassign [dict get $cur [nearest $cur $vc]] tails convs
        set g 0.0
        for {set k 0} {$k < $n_taps} {incr k} { set g [expr {$g + pow(2, -$k) * [lindex $tails $k]}] }
        dict set pf dbv [expr {20 / log(10) * [lindex $ps 0 0] / $g}]
        # the tap whose tail lags most at 0.6 MHz among those carrying at least 10 % of the port's low-frequency sum
        set tot [expr {abs([lindex $ps 0 0])}]
        set lag {}
        for {set k 0} {$k < $n_taps} {incr k} {
            set hk [lmap p $pts {lindex $p 1 $k}]
            if {pow(2, -$k) * abs([lindex $hk 0 0]) < 0.1 * $tot} continue
            set f [phase_figs $fs $hk]
            lappend lag [list $k [dict get $f ph02] [dict get $f ph06] [lindex [dict get $f fit] 0 0]]
        }
        dict set pf taps $lag
        dict set out port $vc $pf
    }
    # nodes
    foreach l [lsearch -all -inline -index 0 $lines node] {
        lassign $l - p vc nm zr zi
        lassign [cplx_div {1 0} [list $zr $zi]] yr yi
        set r [expr {1.0 / $yr}]
        set c [expr {$yi / (2 * $::gcp::pi * 1e4)}]
        lassign [dict get $cur [nearest $cur $vc]] tails convs
        set i [dict get [node_currents $convs] $nm]
        set f [expr {$r * $c > 0 ? 1 / (2 * $::gcp::pi * $r * $c) / 1e6 : "-"}]
        dict lappend out nodes [list $p $vc $nm $i $r $c $f]
    }
    # tran against acx at the same Vc
    set acx [ac_sets $lines acx]
    set i 0
    foreach p $tran_points {
        set vc [format %.4f [point_v $ref $p]]
        set pts [dict get $acx [nearest $acx $vc]]
        set fs [lmap q $pts {lindex $q 0}]
        set rows {}
        foreach line [split [files::read [file join $run tr_$i]] \n] {
            set w [regexp -all -inline {\S+} $line]
            if {[llength $w] == 4 * $n_taps} { lappend rows $w }
        }
        set t0 [expr {$t_step + 0.5e-9}]
        # per tap tail (and the port), ac and tran at 0.2 and 0.6 MHz, phases against the low-frequency value
        set hk0 {}
        set hs {}
        for {set k 0} {$k < $n_taps} {incr k} {
            set h0 [tran_h $rows $k 1.0 $t0 $dv_step]
            set h2 [tran_h $rows $k 2e5 $t0 $dv_step]
            set h6 [tran_h $rows $k 6e5 $t0 $dv_step]
            lappend hs [list $h0 $h2 $h6]
        }
        set ap [port_of $pts]
        set tp [list {0 0} {0 0} {0 0}]
        for {set k 0} {$k < $n_taps} {incr k} {
            set w [expr {pow(2, -$k)}]
            set tp [lmap a $tp b [lindex $hs $k] {list [expr {[lindex $a 0] + $w * [lindex $b 0]}] [expr {[lindex $a 1] + $w * [lindex $b 1]}]}]
        }
        set rows_out {}
        set tot [expr {abs([lindex $ap 1 0 0])}]
        foreach k [concat port [seq $n_taps]] {
            if {$k eq "port"} {
                set ah [lindex $ap 1]; set th $tp
            } else {
                set ah [lmap q $pts {lindex $q 1 $k}]
                set th [lindex $hs $k]
                if {pow(2, -$k) * abs([lindex $ah 0 0]) < 0.1 * $tot} continue
            }
            set aph [unwrap $ah]
            set a02 [expr {[at_logf $fs $aph 2e5] - [lindex $aph 0]}]
            set a06 [expr {[at_logf $fs $aph 6e5] - [lindex $aph 0]}]
            # the transient's phases on the ac's branch (within 180 deg of it)
            set t02 [expr {$a02 + [wrap [expr {[deg [lindex $th 1]] - [deg [lindex $th 0]] - $a02}]]}]
            set t06 [expr {$a06 + [wrap [expr {[deg [lindex $th 2]] - [deg [lindex $th 0]] - $a06}]]}]
            set dcr [expr {hypot(0,0) + [lindex $th 0 0] / [lindex $ah 0 0]}]
            lappend rows_out [list $k $a02 $t02 $a06 $t06 $dcr]
        }
        dict lappend out tran [list $p $vc $rows_out]
        incr i
    }
    return $out
}

# ---- summary (the tables of docs/vga.md's section on issue 19) ------------------------------------------------

proc gcp::tsv {path} {
    set rows {}
    set head {}
    foreach line [split [files::read $path] \n] {
        if {$line eq ""} continue
        set c [split $line \t]
        if {$head eq ""} { set head $c; continue }
        set r {}
        foreach k $head v $c { dict set r $k $v }
        lappend rows $r
    }
    return $rows
}

proc gcp::summary {outdir cnames corners} {
    variable what
    variable cands
    set md {}
    set cs [tsv [file join $outdir cands.tsv]]
    set ns [tsv [file join $outdir nodes.tsv]]
    set ts [tsv [file join $outdir tran.tsv]]
    lappend md "### Today's port per corner (base)" "" \
        "| corner | worst phase at 0.2 / 0.6 MHz (deg) | at Vc (V) | single pole giving it (MHz) | f45 lowest (MHz) | fit p1 lowest (MHz) | port dc slope (dB/V) | range (dB) |" \
        "|---|---|---|---|---|---|---|---|"
    foreach r $cs {
        if {[dict get $r cand] ne "base"} continue
        lappend md "| [dict get $r corner] | [dict get $r ph02_worst] / [dict get $r ph06_worst] | [dict get $r vc_worst] | [dict get $r feq06_mhz] | [dict get $r f45_min_mhz] | [dict get $r p1_min_mhz] | [dict get $r dbv_mid] | [dict get $r range_db] |"
    }
    foreach pt {vr3 vr3+0.04} {
        lappend md "" "### Nodes of base at $pt (I >= 0.05 uA; the node's own pole 1 / (2 pi R C))" "" \
            "| node | [join $corners { I uA, R kOhm, C pF, f MHz | }] I, R, C, f |" "|---|[string repeat {---|} [llength $corners]]"
        set names {}
        foreach r $ns { if {[dict get $r cand] eq "base" && [dict get $r point] eq $pt && [dict get $r node] ni $names} { lappend names [dict get $r node] } }
        foreach n $names {
            set cells {}
            set any 0
            foreach cid $corners {
                set cell "-"
                foreach r $ns {
                    if {[dict get $r cand] eq "base" && [dict get $r point] eq $pt && [dict get $r corner] eq $cid && [dict get $r node] eq $n} {
                        if {[dict get $r i_ua] >= 0.05} {
                            set cell "[dict get $r i_ua], [dict get $r r_kohm], [dict get $r c_pf], **[dict get $r f_mhz]**"
                            set any 1
                        }
                    }
                }
                lappend cells $cell
            }
            if {$any} { lappend md "| $n | [join $cells { | }] |" }
        }
    }
    lappend md "" "### Second method: the port's phase (deg) by ac and by the step of Vc (base)" "" \
        "| corner | Vc point | 0.2 MHz ac / tran | 0.6 MHz ac / tran | taps: largest difference at 0.2 / 0.6 MHz |" "|---|---|---|---|---|"
    foreach cid $corners {
        foreach r $ts {
            if {[dict get $r cand] ne "base" || [dict get $r corner] ne $cid || [dict get $r tap] ne "port"} continue
            set d2 0; set d6 0
            foreach q $ts {
                if {[dict get $q cand] ne "base" || [dict get $q corner] ne $cid || [dict get $q point] ne [dict get $r point] || [dict get $q tap] eq "port"} continue
                set d2 [expr {max($d2, abs([dict get $q tran02_deg] - [dict get $q ac02_deg]))}]
                set d6 [expr {max($d6, abs([dict get $q tran06_deg] - [dict get $q ac06_deg]))}]
            }
            lappend md "| $cid | [dict get $r point] | [dict get $r ac02_deg] / [dict get $r tran02_deg] | [dict get $r ac06_deg] / [dict get $r tran06_deg] | [fmt $d2] / [fmt $d6] |"
        }
    }
    lappend md "" "### Candidates" "" \
        "| cand | what | worst phase at 0.6 MHz (deg), single pole (MHz): [join $corners { | }] | range min (dB) | window min (mV) | idd max (uA) | slope_var max (%) | conformance max (dB) |" \
        "|---|---|[string repeat {---|} [llength $corners]]---|---|---|---|---|"
    foreach c $cnames {
        set cells {}
        set rng {}; set win {}; set idd {}; set sv {}; set cf {}
        foreach cid $corners {
            foreach r $cs {
                if {[dict get $r cand] ne $c || [dict get $r corner] ne $cid} continue
                lappend cells "[dict get $r ph06_worst], [dict get $r feq06_mhz]"
                foreach {v k} {rng range_db win window_mv idd idd_ua sv slope_var_pct cf conformance_db} {
                    if {[string is double -strict [dict get $r $k]]} { lappend $v [dict get $r $k] }
                }
            }
        }
        set mm [list [expr {[llength $rng] ? [tcl::mathfunc::min {*}$rng] : "-"}] [expr {[llength $win] ? [tcl::mathfunc::min {*}$win] : "-"}] \
            [expr {[llength $idd] ? [tcl::mathfunc::max {*}$idd] : "-"}] [expr {[llength $sv] ? [tcl::mathfunc::max {*}$sv] : "-"}] \
            [expr {[llength $cf] ? [tcl::mathfunc::max {*}$cf] : "-"}]]
        lappend md "| $c | [dict get $what $c] | [join $cells { | }] | [join $mm { | }] |"
    }
    return [join $md \n]\n
}

# ---- main --------------------------------------------------------------------------------------------------------

proc gcp::fmt {x {f %.3g}} { if {[string is double -strict $x]} { return [format $f $x] }; return $x }

proc gcp::main {argv} {
    variable top
    variable cands
    variable what
    set opt [dict create -out [file join $top build gcp_study] -corners {tt ss_hot ff_cold sf_hl fs_lh} \
        -cands [dict keys $cands] -sim 1 -law 1 -jobs 3 -extra {}]
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { error "gcp: unknown option $k" }
        dict set opt $k $v
    }
    set outdir [file normalize [dict get $opt -out]]
    set cnames [dict get $opt -cands]
    set corners [dict get $opt -corners]
    file mkdir $outdir
    write_netlists $outdir
    set t0 [clock seconds]
    if {[dict get $opt -sim]} { run_all $outdir $cnames $corners [dict get $opt -jobs] [dict get $opt -law] }
    set wall [expr {[clock seconds] - $t0}]
    if {[llength [dict get $opt -extra]]} { run_extra $outdir $cnames $corners [dict get $opt -jobs] [dict get $opt -extra] }
    set port_tsv [list [join {cand corner vc ph02_deg ph06_deg f45_mhz p1_mhz p2_mhz zero_mhz fit_err dbv} \t]]
    set node_tsv [list [join {cand corner point vc node i_ua r_kohm c_pf f_mhz} \t]]
    set tran_tsv [list [join {cand corner point vc tap ac02_deg tran02_deg ac06_deg tran06_deg dc_ratio} \t]]
    set cand_tsv [list [join {cand corner ph02_worst ph06_worst vc_worst feq06_mhz p1_min_mhz vc_p1 f45_min_mhz dbv_mid sim_s range_db slope_mv_db conformance_db slope_var_pct idd_ua window_mv gain_max_db droop_var_db n_falling} \t]]
    set md {}
    foreach c $cnames {
        foreach cid $corners {
            set run [file join $outdir $c $cid]
            set ref [bias_ref $cid]
            set a [analyse $run $ref [lindex [points $c] 1]]
            set lo [dict get $ref vr0_v]; set hi [dict get $ref vr6_v]
            set w02 0; set w06 0; set vw ""; set p1m ""; set vp1 ""; set f45m ""; set dbm {}
            dict for {vc pf} [dict get $a port] {
                lassign [dict get $pf fit] poles zero err
                lappend port_tsv [join [list $c $cid $vc [fmt [dict get $pf ph02]] [fmt [dict get $pf ph06]] \
                    [fmt [dict get $pf f45]] [fmt [lindex $poles 0]] [fmt [lindex $poles 1]] [fmt $zero] [fmt $err] \
                    [fmt [dict get $pf dbv]]] \t]
                if {$vc < $lo || $vc > $hi} continue
                if {$vc >= [dict get $ref vr1_v] && $vc <= [dict get $ref vr5_v]} { lappend dbm [dict get $pf dbv] }
                if {[dict get $pf ph06] < $w06} { set w06 [dict get $pf ph06]; set w02 [dict get $pf ph02]; set vw $vc }
                if {$p1m eq "" || [lindex $poles 0] < $p1m} { set p1m [lindex $poles 0]; set vp1 $vc }
                set f [dict get $pf f45]
                if {$f ne "-" && ($f45m eq "" || $f < $f45m)} { set f45m $f }
            }
            foreach n [dict get $a nodes] {
                lassign $n p vc nm i r cc f
                lappend node_tsv [join [list $c $cid $p [format %.4f $vc] $nm [fmt $i] [fmt [expr {$r / 1e3}]] \
                    [fmt [expr {$cc * 1e12}]] [fmt $f]] \t]
            }
            foreach t [dict get $a tran] {
                lassign $t p vc rows
                foreach r $rows {
                    lappend tran_tsv [join [concat [list $c $cid $p $vc [lindex $r 0]] [lmap x [lrange $r 1 end] {fmt $x %.4g}]] \t]
                }
            }
            set law {}
            set lres [file join $outdir law $c $cid result.txt]
            if {[file exists $lres]} { set law [spec::read_result $lres] }
            set lf [lmap k {range_db slope_mv_db conformance_db slope_var_pct idd_ua window_mv gain_max_db droop_var_db n_falling} {
                expr {[dict exists $law $k] ? [fmt [dict get $law $k] %.4g] : "-"}
            }]
            set dbmid [expr {[llength $dbm] ? [tcl::mathop::+ {*}$dbm] / [llength $dbm] : "-"}]
            set sim [expr {[file exists [file join $run sim_s]] ? [files::read [file join $run sim_s]] : "-"}]
            # the single pole that would give the worst phase at 0.6 MHz
            set feq [expr {$w06 < 0 ? 0.6 / tan(-$w06 * $::gcp::pi / 180) : "-"}]
            lappend cand_tsv [join [concat [list $c $cid [fmt $w02] [fmt $w06] $vw [fmt $feq] [fmt $p1m] $vp1 [fmt $f45m] [fmt $dbmid] $sim] $lf] \t]
        }
    }
    files::write [file join $outdir port.tsv] [join $port_tsv \n]\n
    files::write [file join $outdir nodes.tsv] [join $node_tsv \n]\n
    files::write [file join $outdir tran.tsv] [join $tran_tsv \n]\n
    files::write [file join $outdir cands.tsv] [join $cand_tsv \n]\n
    files::write [file join $outdir summary.md] [summary $outdir $cnames $corners]
    puts "gcp: wall ${wall} s; tables in [files::rel $outdir]"
    puts [join $cand_tsv \n]
}

if {[info script] eq $::argv0} {
    if {[catch {gcp::main $argv} msg]} { puts stderr $msg; puts stderr $::errorInfo; exit 1 }
}
