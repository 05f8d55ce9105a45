# tb_squarer_quad_precharge: figures of the deck tb_squarer_quad_precharge.spice (flow/bench.tcl runs it and calls
# post). tokens derives the stimulus times (the release from tb_loop_tran's t_pre_us at the same view and corner) and
# the deck's lines for the eight coupled nodes, which it finds in the DUT's netlist (coupled_nodes).
#   spread_mv     the largest difference between two coupled nodes of one level (the four upper nodes, the four
#                 lower ones) in their distance from their target (each node's value at the enabled op) at t_read,
#                 sq_pre_t_read after pre's falling edge (the switches are off, their charge has moved): the offset a
#                 leaf then sees at its inputs: sq_pre_spread
#   decay_ratio   the farthest node's distance sq_pre_t_decay later over its distance at t_read times
#                 exp(-t_decay / tau), tau the node's time constant from its AC impedance at sq_pre_f_ac (1 A into
#                 every coupled node at once): sq_pre_decay_xcheck
# Extras: dist_mv, the largest distance of a coupled node from its target at t_read (a level's nodes move together:
# docs/squarer.md says why it is no row), each node's signed distance dist_<node>_mv, hu_lag_mv (the upper level
# hu's own distance from its op at t_read); tau_us (the farthest node's), tau_u_us and tau_l_us (the longest of each
# level); t_pre_us (the release the deck used, from tb_loop_tran) and t_pre_f_us (pre's falling 50 % crossing in
# this run, from the enable edge).
namespace eval tb_squarer_quad_precharge {
    variable extras {dist_mv dist_ipu_mv dist_imu_mv dist_qpu_mv dist_qmu_mv dist_ipl_mv dist_iml_mv dist_qpl_mv
                     dist_qml_mv hu_lag_mv tau_us tau_u_us tau_l_us t_pre_us t_pre_f_us}
    variable reads tb_loop_tran
    variable reads_figures {t_pre_us}
    # the coupled nodes by name: the VGA output their cap hangs on, and the level (u: the pfet switch on preb to
    # hu, l: the nfet switch on pre to vcm)
    variable outputs {oip ip oim im oqp qp oqm qm}
    variable nodes {ipu imu qpu qmu ipl iml qpl qml}
}

# The words of every element line of `.subckt CELL` in a netlist (continuation lines joined).
proc tb_squarer_quad_precharge::subckt_lines {text cell} {
    set out {}
    set in 0
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set w [regexp -all -inline {\S+} $line]
        set w0 [string tolower [lindex $w 0]]
        if {$w0 eq ".subckt"} { set in [expr {[lindex $w 1] eq $cell}]; continue }
        if {$w0 eq ".ends"} { set in 0; continue }
        if {$in && [string match -nocase x* $w0]} { lappend out $w }
    }
    return $out
}

# a net's name without the extraction's sub-node suffix (ipu, or a_123_456 of a_123_456.t2)
proc tb_squarer_quad_precharge::base {net} { regsub {\.t[0-9]+$} $net "" }

# The coupled nodes of the squarer in a netlist text: dict name -> {node level_net}, node the net (an extracted
# view's sub-node) on the coupling cap's plate, level_net the net its pre-charge switch ties it to (hu or vcm).
# Found by what they join, so that an extracted view, whose internal nets carry no names, reads like the schematic:
# each MiM cap with one plate on a VGA output pin (its other plate is the node), each switch (nfet gated by pre,
# pfet gated by preb) with one side on such a node. Fails unless every one of the eight is found once.
proc tb_squarer_quad_precharge::coupled_nodes {text cell} {
    variable outputs
    variable nodes
    set lines [subckt_lines $text $cell]
    set plate {}
    foreach w $lines {
        if {![string match -nocase *cap_mim_m3_1 [lindex $w 3]]} continue
        lassign [lrange $w 1 2] a b
        foreach {p q} [list $a $b $b $a] {
            if {[dict exists $outputs [base $p]]} { dict set plate [base $q] [list $q [dict get $outputs [base $p]]] }
        }
    }
    set out {}
    foreach w $lines {
        set model [string tolower [lindex $w 5]]
        lassign [lrange $w 1 3] d g s
        set g [base $g]
        if {$model eq "sky130_fd_pr__nfet_01v8" && $g eq "pre"} {
            set lvl l
        } elseif {$model eq "sky130_fd_pr__pfet_01v8" && $g eq "preb"} {
            set lvl u
        } else continue
        foreach {x y} [list $d $s $s $d] {
            if {![dict exists $plate [base $x]]} continue
            lassign [dict get $plate [base $x]] node ch
            set name $ch$lvl
            if {[dict exists $out $name]} { error "tb_squarer_quad_precharge: two switches on node $name" }
            dict set out $name [list $node $y]
        }
    }
    foreach n $nodes {
        if {![dict exists $out $n]} { error "tb_squarer_quad_precharge: no coupled node $n found in the netlist" }
    }
    if {[dict size $out] != [llength $nodes]} {
        error "tb_squarer_quad_precharge: [dict size $out] coupled nodes, want 8"
    }
    return $out
}

proc tb_squarer_quad_precharge::tokens {ref tokens} {
    variable nodes
    set cell [dict get $bench::context block]
    set found [coupled_nodes [files::read [dict get $bench::context netlist]] $cell]
    # the nodes the deck reads: the eight and the upper level hu (the pfet switches' other side)
    set probe {}
    foreach n $nodes { dict set probe $n "xdut.[lindex [dict get $found $n] 0]" }
    dict set probe hu "xdut.[lindex [dict get $found ipu] 1]"
    set ten [dict get $tokens t_det_en]
    set vcm [dict get $tokens vcm]
    set trel [expr {$ten + [dict get $ref t_pre_us] * 1e-6}]
    set tread [expr {$trel + [dict get $tokens sq_pre_t_read]}]
    set tread1 [expr {$tread + [dict get $tokens sq_pre_t_decay]}]
    set tib [expr {$ten + [dict get $tokens loop_t_ib]}]
    set t [dict create t_en $ten t_on [expr {$ten + 1e-9}] t_vcm1 [expr {$ten + [dict get $tokens sq_pre_t_vcm]}] \
               t_ib0 $tib t_ib1 [expr {$tib + 10e-9}] \
               t_pb0 [expr {$trel - 2e-9}] t_pb1 $trel t_pf0 [expr {$trel - 1e-9}] t_pf1 [expr {$trel + 1e-9}] \
               t_stop [expr {$tread1 + 10e-9}] t_step 2e-9]
    if {[dict get $t t_ib1] >= [dict get $t t_pb0]} {
        error "tb_squarer_quad_precharge: the release ($trel s) comes before ib"
    }
    set inject {}
    set opl {}
    set acl {}
    set trl {}
    set k 0
    dict for {n v} $probe {
        incr k
        # in mV above vcm: ngspice echoes six digits, 1 uV of a level near 1.25 V this way
        lappend opl "let x = (v($v) - $vcm) * 1e3" "echo RESULT op $n \$&x"
        lappend trl "meas tran a0_$k find v($v) at=$tread" "let x = (a0_$k - $vcm) * 1e3" "echo RESULT at0 $n \$&x" \
            "meas tran a1_$k find v($v) at=$tread1" "let x = (a1_$k - $vcm) * 1e3" "echo RESULT at1 $n \$&x"
        if {$n in $nodes} {
            lappend inject "Iz$k 0 $v dc 0 ac 1"
            lappend acl "let zr = real(v($v))" "let zi = imag(v($v))" "echo RESULT z $n \$&zr \$&zi"
        }
    }
    foreach {key l} [list inject_lines $inject op_lines $opl ac_lines $acl tran_lines $trl] {
        dict set t $key [join $l \n]
    }
    return [dict merge $t [dict create t_read $tread t_read1 $tread1 t_rel $trel]]
}

# The lines `TAG node v...` as a dict node -> {v...}, numbers only.
proc tb_squarer_quad_precharge::by_node {lines tag n} {
    set out {}
    foreach r [bench::rows $lines $tag [expr {$n + 1}] 2] { dict set out [lindex $r 0] [lrange $r 1 end] }
    return $out
}

# dist: dict node -> signed distance (mV); the node farthest from its target and that distance, {node d}
proc tb_squarer_quad_precharge::farthest {dist} {
    set worst ""
    set dw 0.0
    dict for {n d} $dist {
        if {$worst eq "" || abs($d) > abs($dw)} { set worst $n; set dw $d }
    }
    return [list $worst $dw]
}

# dist: dict node -> signed distance; the largest difference between two nodes of one level (names ending u, l)
proc tb_squarer_quad_precharge::spread {dist} {
    set worst 0.0
    foreach lvl {u l} {
        set ds [dict values [dict filter $dist key *$lvl]]
        set worst [expr {max($worst, [tcl::mathfunc::max {*}$ds] - [tcl::mathfunc::min {*}$ds])}]
    }
    return $worst
}

proc tb_squarer_quad_precharge::post {lines ref} {
    variable nodes
    set f {}
    set op [by_node $lines op 1]
    set a0 [by_node $lines at0 1]
    set a1 [by_node $lines at1 1]
    set z [by_node $lines z 2]
    foreach n [concat $nodes hu] {
        foreach d {op a0 a1} { if {![dict exists [set $d] $n]} { return $f } }
    }
    set dist {}
    foreach n $nodes {
        set d [expr {[dict get $a0 $n] - [dict get $op $n]}]
        dict set dist $n $d
        dict set f dist_${n}_mv $d
    }
    lassign [farthest $dist] worst dw
    dict set f dist_mv [expr {abs($dw)}]
    dict set f hu_lag_mv [expr {[dict get $a0 hu] - [dict get $op hu]}]
    dict set f spread_mv [spread $dist]
    catch { dict set f t_pre_us [dict get $ref t_pre_us] }
    set raw [bench::raw_dict $lines]
    catch { dict set f t_pre_f_us [expr {([dict get $raw t_pre_f] - [spec::cond t_det_en]) * 1e6}] }
    # each node's time constant from its impedance at sq_pre_f_ac (one pole: Z = R / (1 + j w tau))
    set w [expr {2 * acos(-1) * [spec::cond sq_pre_f_ac]}]
    set tau {}
    foreach n $nodes {
        if {![dict exists $z $n]} { return $f }
        lassign [dict get $z $n] re im
        dict set tau $n [bench::ratio [expr {-$im}] [expr {$w * $re}]]
    }
    dict set f tau_us [expr {1e6 * [dict get $tau $worst]}]
    foreach lvl {u l} {
        dict set f tau_${lvl}_us [expr {1e6 * [tcl::mathfunc::max {*}[dict values [dict filter $tau key *$lvl]]]}]
    }
    # the farthest node's distance sq_pre_t_decay later against the one-pole decay of its distance at t_read
    set d1 [expr {[dict get $a1 $worst] - [dict get $op $worst]}]
    set pred [expr {$dw * exp(-[spec::cond sq_pre_t_decay] / [dict get $tau $worst])}]
    dict set f decay_ratio [bench::ratio $d1 $pred]
    return $f
}
