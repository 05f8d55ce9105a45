# vx_study.tcl: the reference V_x of bias over the skewed corners (issue 18), designed from single devices.
#   tclsh hand/vx_study.tcl ?-out DIR? ?-check DIR? ?-cand DIR? ?-sim 0|1? ?-circuit 0|1?
#     -out DIR      run folder and tables (default build/vx_study); nothing here is committed
#     -check DIR    a results tree of tb_bias_dc on today's bias (default build/results/sch/tb_bias_dc): where a
#                   corner's result is there, its spacing stands beside the model's
#     -cand DIR     a results tree of tb_bias_dc run on the recommended candidate's variant netlist (flow/bench.tcl
#                   tb_bias_dc sch CORNER -netlist DIR_OUT/bias_<name>.spice -result DIR/CORNER.txt): same use
#     -sim 0        read the device tables of an earlier run in DIR instead of simulating them again
#     -circuit 0    leave out the circuit's own operating points (hand/vx_circuit.spice)
# 1. hand/vx_study.spice at the five spec corners and at tt -40 C and tt 125 C (ngspice, one thread, one run at a
#    time, flow/corners.tcl's corner library): tables of the nfet diode MN1 (8/2), of MN2 (64/2 nf 8: gate, source
#    and drain held), of the pfet diode MPB (16/4 nf 2), of MPA and the candidates' feeds (pfets L 4 on MPB's gate)
#    against their Vsd, of three pfet diodes referred to ground (16/4 nf 2, 4/4, 2/8; source and well at the node),
#    and res_high_po_0p35 at L 40 and 91 um (the sheet and the heads).
# 2. The model of today's reference: the beta multiplier solved on those tables (MN1's Vgs at its current equals
#    MN2's gate at MN2's current, MN2's source on R1, its drain on pg = vdd - Vsg(MPB); MN1's current is MPA's copy
#    read at MPA's Vsd), V_x = Vgs(MN1) + I1 R3; at each condition and at its vdd -10 % / +10 %.
# 3. The candidates: today's core (its node vx renamed vx0) plus a pfet diode MPD (source and well at q, gate and
#    drain at vss) fed from vdd by MPQ, and a summing node vm, the string amplifier's input in place of vx: R_a from
#    vx0, R_b from q, R_g to vss and a PTAT feed MPX (a copy of MPA) into vm. Then
#      V_x = R_p (vx0 / R_a + q / R_b + I_x),  R_p = R_a || R_b || R_g,
#    a weighted sum of the nfet term (with its PTAT part), the pfet diode's Vsg and a PTAT current, all weights
#    ratios of resistors and of mirrors. For each candidate's devices the lengths of R_a R_b R_g are solved (Newton)
#    so that V_x at tt is today's (the strings stay as drawn), sf_hl equals fs_lh and tt -40 C equals tt 125 C.
#    Each candidate's variant of cells/bias/bias.spice is written to DIR/bias_<name>.spice (the product is not
#    changed).
# 4. The second computation: hand/vx_circuit.spice, bias itself (today's netlist and the recommended candidate's
#    variant) at its operating point at every condition and vdd -10 % / +10 %; its V_x (and vx0, q) beside the
#    model's.
# Writes DIR/devices.tsv, DIR/model.tsv (V_x and spacing per design, condition and vdd factor), DIR/summary.md (the
# tables of docs/bias.md's section on issue 18) and prints the summary. Exit 1 when a run fails or a figure is not a
# number.
source [file join [file dirname [info script]] .. flow spec.tcl]
source [file join [file dirname [info script]] .. flow corners.tcl]
source [file join [file dirname [info script]] .. flow files.tcl]
source [file join [file dirname [info script]] .. flow ngspice.tcl]
# the design note's conditions (the spec corners and tt at -40 / 125 C): hand::conditions, one list for both
source [file join [file dirname [info script]] hand.tcl]

namespace eval vx {
    variable here [file normalize [file dirname [info script]]]
    variable top [file normalize [file join [file dirname [info script]] ..]]
    # today's reference (cells/bias/bias.spice): lengths of res_high_po_0p35 (um), strips of the VR string
    variable today {L1 40 L3 91 n_sx 19 n_step 2}
    # the candidate pfet diodes of the deck: name -> size
    variable pdiodes {q1 {16/4 nf 2} q2 {4/4} q3 {2/8}}
    variable w_res 0.35
    # the candidates (section 3): pfet diode, its feed fq and the feed fx of the tap (pfets L 4 on MPB's gate)
    variable cands {
        A {pd q1 fq f1 fx f3}
        B {pd q1 fq f2 fx f4}
        C {pd q2 fq f2 fx f4}
        D {pd q2 fq f3 fx f4}
        E {pd q1 fq f2 fx f3}
        G {pd q1 fq f3 fx f3}
        H {pd q1 fq f6 fx f3 pieces {15 6 7}}
    }
    variable feeds {f1 {W=32 L=4 nf=4} f2 {W=16 L=4 nf=2} f3 {W=8 L=4 nf=1} f4 {W=4 L=4 nf=1} f5 {W=6 L=4 nf=1} f6 {W=8 L=2 nf=1}}
    variable recommended H
    variable tab
    variable fig
}

# the spec corners and the design note's temperatures at tt (hand.tcl's list, so the two studies run the same ones)
proc vx::conditions {} { return [hand::conditions] }

proc vx::read_cols {path} {
    set rows {}
    foreach line [split [files::read $path] \n] {
        if {[string trim $line] eq ""} continue
        lappend rows [regexp -all -inline {\S+} $line]
    }
    return $rows
}

# linear interpolation on a list of x (increasing) and y; extrapolates linearly at the ends
proc vx::interp {xs ys x} {
    set n [llength $xs]
    set lo 0
    set hi [expr {$n - 1}]
    if {$x <= [lindex $xs 0]} {
        set hi 1
    } elseif {$x >= [lindex $xs end]} {
        set lo [expr {$n - 2}]
    } else {
        while {$hi - $lo > 1} {
            set mid [expr {($lo + $hi) / 2}]
            if {[lindex $xs $mid] <= $x} { set lo $mid } else { set hi $mid }
        }
    }
    set x0 [lindex $xs $lo]; set x1 [lindex $xs $hi]
    set y0 [lindex $ys $lo]; set y1 [lindex $ys $hi]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

proc vx::num {v what} {
    if {![string is double -strict $v] || $v ne $v} { error "vx: $what is not a number: '$v'" }
    return $v
}

proc vx::run_devices {outdir {sim 1}} {
    variable here
    variable tab
    set template [files::read [file join $here vx_study.spice]]
    foreach {id c} [conditions] {
        set run [file join $outdir dev $id]
        set vdd [dict get $c vdd]
        if {$sim} {
        file delete -force $run
        file mkdir $run
        ngspice::write_spiceinit $run
        corners::write_lib [file join $run corner.lib] $c
        files::write [file join $run vx_study.spice] \
            [ngspice::limit_deck [string map [list @temp@ [dict get $c temp] @vdd@ $vdd \
                @devices@ [file join $here vx_devices.inc]] $template]]
        set failed [catch {exec sh -c "cd '$run' && exec ngspice -b vx_study.spice < /dev/null > ngspice.log 2> ngspice.err"}]
        set hit [ngspice::limit_hit $run]
        if {$hit ne ""} { error "vx: [ngspice::limit_line "device run $id" $hit]" }
        if {$failed} { error "vx: ngspice failed at $id (see $run/ngspice.log)" }
        }
        dict set tab $id [read_tables $run $id $vdd [dict get $c temp]]
    }
}

# The device tables of one run folder of hand/vx_study.spice (its ngspice.log and wrdata files) at supply vdd and
# temperature temp: -> the dict solve reads for that condition (vdd temp rsq rhead, the I-V tables).
proc vx::read_tables {run id vdd temp} {
    set r [dict create]
    # RESULT lines only: the log also echoes the decks' titles, which are not Tcl lists
    foreach line [split [files::read [file join $run ngspice.log]] \n] {
        if {[regexp {^RESULT (\S+) (\S+)$} $line -> k v]} { dict set r $k $v }
    }
    if {![dict exists $r done]} { error "vx: device run $id did not finish" }
    set t [dict create vdd $vdd temp $temp]
    # resistors: R at 0.1 V, sheet and heads from L 40 and 91
    set r40 [expr {0.1 / abs([num [dict get $r i_r40] "$id i_r40"])}]
    set r91 [expr {0.1 / abs([num [dict get $r i_r91] "$id i_r91"])}]
    set rsq [expr {($r91 - $r40) / ((91.0 - 40.0) / 0.35)}]
    dict set t rsq $rsq
    dict set t rhead [expr {$r40 - 40.0 / 0.35 * $rsq}]
    # MN1, MPB, pfet diodes: current -> voltage
    foreach {name file node} {mn1 mn1.txt n1 mpb mpb.txt pb q1 q1.txt q1 q2 q2.txt q2 q3 q3.txt q3} {
        set xs {}; set ys {}
        foreach row [read_cols [file join $run $file]] {
            lappend xs [num [lindex $row 0] "$id $file"]
            set v [num [lindex $row 1] "$id $file"]
            lappend ys [expr {$name eq "mpb" ? $vdd - $v : $v}]
        }
        dict set t $name [list $xs $ys]
    }
    # MPA and the feeds: current over MPB's 2 uA against Vsd (ascending Vsd)
    foreach name {mpa f1 f2 f3 f4 f5 f6} {
        set xs {}; set ys {}
        foreach row [lreverse [read_cols [file join $run $name.txt]]] {
            lappend xs [expr {$vdd - [lindex $row 0]}]
            lappend ys [expr {abs([num [lindex $row 1] "$id $name"]) / 2e-6}]
        }
        dict set t $name [list $xs $ys]
    }
    # MN2: per drain level and per source level, Id -> Vg (absolute)
    foreach {vd file} {0.5 mn2_d05.txt 1.1 mn2_d11.txt} {
        set per [dict create]
        foreach row [read_cols [file join $run $file]] {
            set vs [format %.3f [lindex $row 3]]
            set id_ [expr {abs([num [lindex $row 1] "$id $file"])}]
            dict lappend per $vs [list $id_ [lindex $row 0]]
        }
        set vss {}
        set tabs {}
        foreach vs [lsort -real [dict keys $per]] {
            set pts [lsort -real -index 0 [dict get $per $vs]]
            # keep the part where Id rises (above 1 nA), as Id -> Vg
            set xs {}; set ys {}
            foreach p $pts {
                if {[lindex $p 0] < 1e-9} continue
                if {[llength $xs] && [lindex $p 0] <= [lindex $xs end]} continue
                lappend xs [lindex $p 0]; lappend ys [lindex $p 1]
            }
            lappend vss $vs
            lappend tabs [list $xs $ys]
        }
        dict set t mn2_$vd [list $vss $tabs]
    }
    return $t
}

proc vx::f1 {cid name x} {
    variable tab
    lassign [dict get $tab $cid $name] xs ys
    return [interp $xs $ys $x]
}
# MN2's absolute gate voltage at current i, source vs, drain vd
proc vx::vg2 {cid i vs vd} {
    variable tab
    set out {}
    foreach d {0.5 1.1} {
        lassign [dict get $tab $cid mn2_$d] vss tabs
        set gs {}
        foreach t $tabs { lassign $t xs ys; lappend gs [interp $xs $ys $i] }
        lappend out [interp $vss $gs $vs]
    }
    lassign $out g05 g11
    return [expr {$g05 + ($g11 - $g05) * ($vd - 0.5) / 0.6}]
}
proc vx::res {cid l {n 1}} {
    variable tab
    variable w_res
    return [expr {$n * [dict get $tab $cid rhead] + $l / $w_res * [dict get $tab $cid rsq]}]
}
# the number of strips in series a candidate draws each of R_a R_b R_g as (its `pieces`; one where it names none)
proc vx::pieces {d} {
    if {[dict exists $d pieces]} { return [dict get $d pieces] }
    return {1 1 1}
}

# The reference at condition cid, supply vdd: design d (dict: L1 L3 today's; a candidate adds pd r x La Lb Lg) ->
# dict i (MN2's current) i1 (MN1's) vx0 (the top of R3) vgs1 and, for a candidate, q (the pfet diode's source), ia
# (Ra's current, vx0 to m), ib (Rb's, q to m), ipd (the pfet diode's), iq (its feed), ix (the PTAT feed of m); vx is
# the amplifier's input: vx0 today, m for a candidate.
proc vx::solve {cid vdd d} {
    set r1 [res $cid [dict get $d L1]]
    set r3 [res $cid [dict get $d L3]]
    set cand [dict exists $d pd]
    if {$cand} {
        lassign [pieces $d] na nb ng
        set ra [res $cid [dict get $d La] $na]
        set rb [res $cid [dict get $d Lb] $nb]
        set rg [res $cid [dict get $d Lg] $ng]
        set fq [dict get $d fq]
        set fx [dict get $d fx]
        set pd [dict get $d pd]
    }
    set lo 0.3e-6
    set hi 8e-6
    set vx0 0.75
    set q 1.1
    set m 0.75
    set ia 0.0
    for {set n 0} {$n < 48} {incr n} {
        set i [expr {sqrt($lo * $hi)}]
        set vsgb [f1 $cid mpb $i]
        set rb0 [f1 $cid mpa $vsgb]
        for {set k 0} {$k < 30} {incr k} {
            set iA [expr {$i * [f1 $cid mpa [expr {$vdd - $vx0}]] / $rb0}]
            if {$cand} {
                set iq [expr {$i * [f1 $cid $fq [expr {$vdd - $q}]] / $rb0}]
                set ix [expr {$i * [f1 $cid $fx [expr {$vdd - $m}]] / $rb0}]
                set ia [expr {($vx0 - $m) / $ra}]
                set ib [expr {($q - $m) / $rb}]
                set ipd [expr {max($iq - $ib, 1e-8)}]
                set q [expr {0.5 * $q + 0.5 * [f1 $cid $pd $ipd]}]
                set mn [expr {($ix + $vx0 / $ra + $q / $rb) / (1.0 / $ra + 1.0 / $rb + 1.0 / $rg)}]
                set m [expr {0.5 * $m + 0.5 * $mn}]
            }
            set i1 [expr {$iA - $ia}]
            set vx0 [expr {0.5 * $vx0 + 0.5 * ([f1 $cid mn1 $i1] + $i1 * $r3)}]
        }
        set g2 [vg2 $cid $i [expr {$i * $r1}] [expr {$vdd - $vsgb}]]
        if {[f1 $cid mn1 $i1] - $g2 > 0} { set lo $i } else { set hi $i }
    }
    set out [dict create i $i i1 $i1 vx0 $vx0 vgs1 [f1 $cid mn1 $i1] vx $vx0]
    if {$cand} {
        dict set out vx $m
        foreach v {q ia ib ipd iq ix} { dict set out $v [set $v] }
    }
    return $out
}

# The residuals a design must null: V_x at tt equal to today's (the strings stay as drawn), sf_hl equal to fs_lh,
# tt -40 C equal to tt 125 C.
proc vx::residuals {d target} {
    set out {}
    foreach cid {tt sf_hl fs_lh tt_m40 tt_125} { lappend out [dict get [solve $cid [dict get $vx::tab $cid vdd] $d] vx] }
    lassign $out tt sf fs cold hot
    return [list [expr {$tt - $target}] [expr {$sf - $fs}] [expr {$cold - $hot}]]
}
proc vx::det3 {a b c} {
    lassign $a a0 a1 a2; lassign $b b0 b1 b2; lassign $c c0 c1 c2
    return [expr {$a0 * ($b1 * $c2 - $b2 * $c1) - $b0 * ($a1 * $c2 - $a2 * $c1) + $c0 * ($a1 * $b2 - $a2 * $b1)}]
}
# Newton on the logarithms of La Lb Lg (finite differences): -> the candidate's design dict
proc vx::design {cand target} {
    variable today
    set base [dict merge $today $cand]
    set names {La Lb Lg}
    set p [lmap v {1200 900 900} {expr {log($v)}}]
    for {set it 0} {$it < 25} {incr it} {
        set d $base
        foreach n $names v $p { dict set d $n [expr {exp($v)}] }
        set e [residuals $d $target]
        if {max(abs([lindex $e 0]), abs([lindex $e 1]), abs([lindex $e 2])) < 2e-5} { return $d }
        set cols {}
        foreach j {0 1 2} {
            set d2 $d
            dict set d2 [lindex $names $j] [expr {exp([lindex $p $j] + 0.01)}]
            lappend cols [lmap a [residuals $d2 $target] b $e {expr {($a - $b) / 0.01}}]
        }
        lassign $cols c0 c1 c2
        set ne [lmap v $e {expr {-$v}}]
        set dd [det3 $c0 $c1 $c2]
        set dp [list [expr {[det3 $ne $c1 $c2] / $dd}] [expr {[det3 $c0 $ne $c2] / $dd}] [expr {[det3 $c0 $c1 $ne] / $dd}]]
        set p [lmap a $p b $dp {expr {$a + max(-0.7, min(0.7, $b))}}]
    }
    error "vx: the design of [dict get $cand name] did not converge (residuals $e)"
}

# The reference before issue 18 (its core's node vx straight into the string amplifier), from the netlist view
# cells/bias/bias.spice, which since issue 18 holds candidate H: the summing network (MPD MPQ MPX and the strips
# XRA_* XRB_* XRG_*) left out, vx0 and vm named vx again. Every other line as drawn. -> the netlist text
proc vx::core_netlist {} {
    variable top
    set lines {}
    set dropped 0
    foreach line [split [string trimright [files::read [file join $top cells bias bias.spice]]] \n] {
        if {[regexp {^X(MPD|MPQ|MPX|RA_\d+|RB_\d+|RG_\d+) } $line]} { incr dropped; continue }
        if {[regexp {^(XMPA|XR3|XMA2) } $line]} { set line [regsub -all {\m(vx0|vm)\M} $line vx] }
        lappend lines $line
    }
    if {[llength [lsearch -all -regexp $lines {\m(vx0|vm|q)\M}]] != 0 || [llength [lsearch -all -regexp $lines {^(XMPA|XR3) vx }]] != 2
        || [llength [lsearch -all -regexp $lines {^XMA2 \S+ vx }]] != 1} {
        error "vx: bias.spice is neither the core alone nor the core with its summing network"
    }
    return "[join $lines \n]\n"
}

# the variant of bias.spice for a candidate (build/ only): the amplifier's input vx becomes the tap vm of the
# summing network; MPA and R3 keep the node, renamed vx0; R_a R_b R_g drawn as `pieces` equal strips in series
proc vx::variant {d path} {
    set lines {}
    foreach line [split [string trimright [core_netlist]] \n] {
        if {[regexp {^XMPA } $line]} { set line [string map {"XMPA vx " "XMPA vx0 "} $line] }
        if {[regexp {^XR3 } $line]} { set line [string map {"XR3 vx " "XR3 vx0 "} $line] }
        if {[regexp {^XMA2 } $line]} { set line [string map {" vx " " vm "} $line] }
        if {[regexp {^\.ends} $line]} {
            set pw [dict get {q1 {W=16 L=4 nf=2} q2 {W=4 L=4 nf=1} q3 {W=2 L=8 nf=1}} [dict get $d pd]]
            variable feeds
            lappend lines "XMPQ q pg vdd vdd sky130_fd_pr__pfet_01v8 [lindex [dict get $feeds [dict get $d fq]] 1] [lindex [dict get $feeds [dict get $d fq]] 0] [lindex [dict get $feeds [dict get $d fq]] 2] m=1"
            lappend lines "XMPX vm pg vdd vdd sky130_fd_pr__pfet_01v8 [lindex [dict get $feeds [dict get $d fx]] 1] [lindex [dict get $feeds [dict get $d fx]] 0] [lindex [dict get $feeds [dict get $d fx]] 2] m=1"
            lappend lines "XMPD vss vss q q sky130_fd_pr__pfet_01v8 [lindex $pw 1] [lindex $pw 0] [lindex $pw 2] m=1"
            foreach {name a z L} [list RA vx0 vm [dict get $d La] RB q vm [dict get $d Lb] RG vm vss [dict get $d Lg]] n [pieces $d] {
                for {set k 0} {$k < $n} {incr k} {
                    set p [expr {$k ? "[string tolower $name]$k" : $a}]
                    set m [expr {$k < $n - 1 ? "[string tolower $name][expr {$k + 1}]" : $z}]
                    set inst [expr {$n > 1 ? "X${name}_$k" : "X$name"}]
                    lappend lines [format "%s %s %s vss sky130_fd_pr__res_high_po_0p35 L=%.2f mult=1 m=1" $inst $p $m [expr {$L / $n}]]
                }
            }
        }
        lappend lines $line
    }
    files::write $path "[join $lines \n]\n"
}

# The circuit's own operating point (hand/vx_circuit.spice) of a netlist of bias at every condition and at its vdd
# -10 % / +10 %: -> dict cid -> dict of the RESULT figures (sp_F vx_F sx_F i_F and, for a candidate, vx0_F q_F)
proc vx::circuit {outdir name netlist cand} {
    variable here
    set template [files::read [file join $here vx_circuit.spice]]
    set extra ""
    if {$cand} {
        set extra {echo RESULT vx0_$f $&v(xdut.vx0)
  echo RESULT q_$f $&v(xdut.q)}
    }
    set res [dict create]
    foreach {id c} [conditions] {
        set run [file join $outdir circuit $name $id]
        file delete -force $run
        file mkdir $run
        ngspice::write_spiceinit $run
        corners::write_lib [file join $run corner.lib] $c
        files::write [file join $run vx_circuit.spice] [ngspice::limit_deck [string map [list @temp@ [dict get $c temp] \
            @vdd@ [dict get $c vdd] @netlist@ [file normalize $netlist] @vx@ [expr {$cand ? "vm" : "vx"}] \
            @extra@ $extra] $template]]
        set failed [catch {exec sh -c "cd '$run' && exec ngspice -b vx_circuit.spice < /dev/null > ngspice.log 2> ngspice.err"}]
        set hit [ngspice::limit_hit $run]
        if {$hit ne ""} { error "vx: [ngspice::limit_line "circuit run $name $id" $hit]" }
        if {$failed} { error "vx: ngspice failed at $name $id (see $run/ngspice.log)" }
        set r [dict create]
        foreach line [split [files::read [file join $run ngspice.log]] \n] {
            if {[lindex $line 0] eq "RESULT" && [llength $line] == 3} {
                dict set r [lindex $line 1] [num [lindex $line 2] "circuit $name $id [lindex $line 1]"]
            }
        }
        if {![dict exists $r done]} { error "vx: circuit run $name $id did not finish" }
        dict set res $id $r
    }
    return $res
}

# The model against the circuit: a table of V_x (and for a candidate vx0 and q) per condition and vdd factor
proc vx::held {title d circ cand} {
    variable tab
    set md [list "" "### $title" "" \
        "| condition | vdd | V_x model (V) | V_x circuit (V) | spacing circuit (mV) | model against tt (%) | circuit against tt (%) | model minus circuit (points of %) |[expr {$cand ? { vx0 model / circuit (V) | q model / circuit (V) |} : {}}]" \
        "|[string repeat ---| [expr {$cand ? 10 : 8}]]"]
    set vt [dict get [solve tt [dict get $tab tt vdd] $d] vx]
    set ct [dict get $circ tt vx_1.0]
    set worst 0.0
    foreach cid [dict keys $circ] {
        foreach f {1.0 0.9 1.1} {
            set vdd [expr {[dict get $tab $cid vdd] * $f}]
            set s [solve $cid $vdd $d]
            set r [dict get $circ $cid]
            set mp [expr {([dict get $s vx] / $vt - 1) * 100}]
            set cp [expr {([dict get $r vx_$f] / $ct - 1) * 100}]
            set worst [expr {max($worst, abs($mp - $cp))}]
            set row "| $cid | [format %.3f $vdd] | [format %.4f [dict get $s vx]] | [format %.4f [dict get $r vx_$f]] | [format %.2f [expr {[dict get $r sp_$f] * 1e3}]] | [format %+.2f $mp] | [format %+.2f $cp] | [format %+.2f [expr {$mp - $cp}]] |"
            if {$cand} {
                append row " [format %.4f [dict get $s vx0]] / [format %.4f [dict get $r vx0_$f]] | [format %.4f [dict get $s q]] / [format %.4f [dict get $r q_$f]] |"
            }
            lappend md $row
        }
    }
    lappend md "" "Largest |model minus circuit|: [format %.2f $worst] points of %."
    return [list $md $worst]
}

proc vx::pct {v ref} { return [format %+.2f [expr {($v / $ref - 1) * 100}]] }

# A design solved at a condition's vdd and at vdd -10 % / +10 %: the three solutions (vdd factors 1.0 0.9 1.1, in
# that order), each solved once.
proc vx::at_vdds {cid vdd d} {
    return [lmap f {1.0 0.9 1.1} {solve $cid [expr {$vdd * $f}] $d}]
}

# model.tsv's rows of one design at one condition: V_x and the spacing at each vdd factor.
proc vx::model_rows {name cid sols} {
    return [lmap f {1.0 0.9 1.1} s $sols {
        set x [dict get $s vx]
        join [list $name $cid $f $x [expr {$x * 2 / 19.0 * 1e3}]] \t
    }]
}

proc vx::main {argv} {
    variable top
    variable today
    variable tab
    set opts [dict create -out [file join $top build vx_study] -check [file join $top build results sch tb_bias_dc] \
        -cand "" -sim 1 -circuit 1]
    foreach {k v} $argv {
        if {![dict exists $opts $k]} { error "vx: unknown option $k" }
        dict set opts $k $v
    }
    set out [file normalize [dict get $opts -out]]
    file mkdir $out
    run_devices $out [dict get $opts -sim]
    set conds {}
    foreach {id c} [conditions] { lappend conds $id }
    set spec_ids [lmap c [spec::corners] {dict get $c id}]
    set md {}
    # devices
    set rows {}
    set tsv [list "condition\ttemp\tvdd\tvgs_mn1_2u\tvsg_mpb_2u\tvsg_q1_2u\tvsg_q2_2u\tvsg_q3_2u\trsq\trhead\ti_ptat\tdvgs"]
    set ref [solve tt [dict get $tab tt vdd] $today]
    foreach cid $conds {
        set s [solve $cid [dict get $tab $cid vdd] $today]
        set dv [expr {[dict get $s i] * [res $cid [dict get $today L1]]}]
        set f [list [dict get $tab $cid temp] [dict get $tab $cid vdd] [f1 $cid mn1 2e-6] [f1 $cid mpb 2e-6] \
            [f1 $cid q1 2e-6] [f1 $cid q2 2e-6] [f1 $cid q3 2e-6] [dict get $tab $cid rsq] [dict get $tab $cid rhead] \
            [dict get $s i] $dv]
        foreach v $f { num $v "$cid device figure" }
        lappend tsv [join [list $cid {*}$f] \t]
        lassign $f t vdd vn vb q1 q2 q3 rsq rh i dv
        lappend rows [list $cid $t $vdd [format %.4f $vn] [format %.4f $vb] [format %.4f $q1] [format %.4f $q2] \
            [format %.4f $q3] [format %.1f $rsq] [format %.0f $rh] [format %.3f [expr {$i * 1e6}]] \
            [format %.1f [expr {$dv * 1e3}]]]
    }
    files::write [file join $out devices.tsv] [join $tsv \n]
    lappend md "### Devices (single devices, each condition)" "" \
        "| condition | T (C) | vdd (V) | Vgs MN1 8/2 at 2 uA (V) | Vsg MPB 16/4 at 2 uA (V) | Vsg pfet diode 16/4 nf 2 at 2 uA (V) | Vsg 4/4 (V) | Vsg 2/8 (V) | res_high_po_0p35 sheet (Ohm/sq) | head (Ohm) | beta multiplier's current, model (uA) | dVgs = I R1 (mV) |" \
        "|[string repeat ---| 12]"
    foreach r $rows { lappend md "| [join $r { | }] |" }
    # today's reference against the circuit
    set vx_tt [dict get $ref vx]
    set sp_tt [expr {$vx_tt * [dict get $today n_step] / [dict get $today n_sx] * 1e3}]
    lappend md "" "### Today's reference: the model against tb_bias_dc (schematic)" "" \
        "| condition | I1 (uA) | Vgs MN1 (V) | V_x model (V) | spacing, model (mV) | against tt (%) | vdd -10 % / +10 % (%) | spacing, tb_bias_dc (mV) | against tt (%) | model minus circuit (points of %) |" \
        "|[string repeat ---| 10]"
    set mtsv [list "design\tcondition\tvdd_factor\tvx\tspacing_mv"]
    set bench_tt ""
    set rt [file join [dict get $opts -check] tt.txt]
    if {[file exists $rt]} { set bench_tt [dict get [spec::read_result $rt] vr_step_mv] }
    foreach cid $conds {
        set sols [at_vdds $cid [dict get $tab $cid vdd] $today]
        lassign $sols s
        lassign [lmap x $sols {dict get $x vx}] v lo hi
        lappend mtsv {*}[model_rows today $cid $sols]
        set sp [expr {$v * 2 / 19.0 * 1e3}]
        set b "not run"; set bp ""; set dd ""
        set rf [file join [dict get $opts -check] $cid.txt]
        if {$bench_tt ne "" && [file exists $rf]} {
            set bv [dict get [spec::read_result $rf] vr_step_mv]
            set b [format %.2f $bv]
            set bp [pct $bv $bench_tt]
            set dd [format %+.2f [expr {($sp / $sp_tt - $bv / $bench_tt) * 100}]]
        } elseif {$cid ni $spec_ids} { set b "no bench (not a spec corner)" }
        lappend md "| $cid | [format %.3f [expr {[dict get $s i1] * 1e6}]] | [format %.4f [dict get $s vgs1]] | [format %.4f $v] | [format %.2f $sp] | [pct $sp $sp_tt] | [pct $lo $v] / [pct $hi $v] | $b | $bp | $dd |"
    }
    # the candidates
    variable cands
    set designs {}
    set failed_designs {}
    foreach {name c} $cands {
        if {[catch {design [dict merge $c [dict create name $name]] $vx_tt} d]} {
            lappend failed_designs "$name ($d)"
            continue
        }
        dict set designs $name $d
        variant $d [file join $out bias_$name.spice]
    }
    lappend md "" "### Candidates: V_x against tt (%), at each condition's vdd and at its vdd -10 % / +10 %" "" \
        "| candidate | pfet diode | feed of q | feed of vm | R_a / R_b / R_g (um of 0p35) | [join $conds { | }] | spread (%) | extra current tt / largest (uA) | vdd - q, least (V) | pfet diode's current, least (uA) |" \
        "|[string repeat ---| [expr {9 + [llength $conds]}]]"
    foreach name [dict keys $designs] {
        set d [dict get $designs $name]
        set cells {}
        set all {}
        set extra {}
        set head {}
        set ipds {}
        foreach cid $conds {
            set vdd [dict get $tab $cid vdd]
            set sols [at_vdds $cid $vdd $d]
            lassign $sols s
            lassign [lmap x $sols {dict get $x vx}] v lo hi
            lappend mtsv {*}[model_rows $name $cid $sols]
            foreach x [list $v $lo $hi] { lappend all [expr {($x / $vx_tt - 1) * 100}] }
            lappend cells "[pct $v $vx_tt] ([pct $lo $vx_tt] / [pct $hi $vx_tt])"
            lappend extra [expr {([dict get $s iq] + [dict get $s ix]) * 1e6}]
            # the pfet diode's headroom and current at each vdd factor
            foreach f {1.0 0.9 1.1} s2 $sols {
                lappend head [expr {$vdd * $f - [dict get $s2 q]}]
                lappend ipds [expr {[dict get $s2 ipd] * 1e6}]
            }
            if {$cid eq "tt"} { set extra_tt [expr {([dict get $s iq] + [dict get $s ix]) * 1e6}] }
            dict set designs $name fig $cid [dict create vx $v lo $lo hi $hi q [dict get $s q] ipd [dict get $s ipd] \
                iq [dict get $s iq] ix [dict get $s ix] ib [dict get $s ib] ia [dict get $s ia]]
        }
        set pd [dict get {q1 {16/4 nf 2} q2 4/4 q3 2/8} [dict get $d pd]]
        variable feeds
        lappend md "| $name | $pd | [dict get $feeds [dict get $d fq]] | [dict get $feeds [dict get $d fx]] | [format %.0f [dict get $d La]] / [format %.0f [dict get $d Lb]] / [format %.0f [dict get $d Lg]] | [join $cells { | }] | [format %+.2f [tcl::mathfunc::min {*}$all]] .. [format %+.2f [tcl::mathfunc::max {*}$all]] | [format %.2f $extra_tt] / [format %.2f [tcl::mathfunc::max {*}$extra]] | [format %.3f [tcl::mathfunc::min {*}$head]] | [format %.2f [tcl::mathfunc::min {*}$ipds]] |"
    }
    foreach f $failed_designs { lappend md "" "No design: $f" }
    # the second computation: the circuit's own operating point at every condition, today's and the recommended
    variable recommended
    if {[dict get $opts -circuit]} {
        files::write [file join $out bias_core.spice] [core_netlist]
        lassign [held "Today's reference: the model against the circuit's operating point (hand/vx_circuit.spice)"             $today [circuit $out today [file join $out bias_core.spice] 0] 0] m1 w1
        lassign [held "Candidate $recommended: the model against the circuit's operating point (hand/vx_circuit.spice)"             [dict get $designs $recommended] [circuit $out $recommended [file join $out bias_$recommended.spice] 1] 1] m2 w2
        lappend md {*}$m1 {*}$m2
    }
    files::write [file join $out model.tsv] [join $mtsv \n]
    # the candidate on the schematic (bench.tcl -netlist build/vx_study/bias_<name>.spice), where it was run
    set cdir [dict get $opts -cand]
    if {$cdir ne ""} {
        variable recommended
        set d [dict get $designs $recommended]
        lappend md "" "### Candidate $recommended: the model against tb_bias_dc on its variant netlist (schematic)" "" \
            "| corner | V_x model (V) | spacing, model (mV) | against tt (%) | spacing, tb_bias_dc (mV) | against tt (%) | model minus circuit (points of %) | vdd_sens, tb_bias_dc (%) | idd, tb_bias_dc (uA) |" \
            "|[string repeat ---| 9]"
        set bt [dict get [spec::read_result [file join $cdir tt.txt]] vr_step_mv]
        foreach cid $spec_ids {
            set v [dict get $designs $recommended fig $cid vx]
            set sp [expr {$v * 2 / 19.0 * 1e3}]
            set rf [file join $cdir $cid.txt]
            if {![file exists $rf]} { lappend md "| $cid | [format %.4f $v] | [format %.2f $sp] | [pct $v $vx_tt] | not run | | | | |"; continue }
            set r [spec::read_result $rf]
            set bv [dict get $r vr_step_mv]
            lappend md "| $cid | [format %.4f $v] | [format %.2f $sp] | [pct $v $vx_tt] | [format %.2f $bv] | [pct $bv $bt] | [format %+.2f [expr {($v / $vx_tt - $bv / $bt) * 100}]] | [format %.2f [dict get $r vdd_sens_pct]] | [format %.1f [dict get $r idd_ua]] |"
        }
        lappend md "" "### The bias rows that follow V_x: tb_bias_dc on today's bias / on candidate $recommended (schematic)" "" \
            "| corner | vmid (V) | vcm (V) | trim_mid (dB) | VR0 (V) | iref (uA) | idd (uA) | vdd_sens (%) |" "|[string repeat ---| 8]"
        foreach cid $spec_ids {
            set a [file join [dict get $opts -check] $cid.txt]
            set b [file join $cdir $cid.txt]
            if {![file exists $a] || ![file exists $b]} continue
            set ra [spec::read_result $a]
            set rb [spec::read_result $b]
            set row "| $cid |"
            foreach {k fmt} {vmid_v %.4f vcm_v %.4f trim_mid_db %+.3f vr0_v %.4f iref_ua %.3f idd_ua %.1f vdd_sens_pct %.2f} {
                append row " [format $fmt [dict get $ra $k]] / [format $fmt [dict get $rb $k]] |"
            }
            lappend md $row
        }
    }
    files::write [file join $out summary.md] [join $md \n]
    puts [join $md \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {vx::main $argv} msg]} { puts stderr $msg; exit 1 }
}
