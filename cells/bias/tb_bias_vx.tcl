# tb_bias_vx: the single-device model of V_x (hand/vx_study.tcl's, docs/bias.md) against the circuit, at one corner
# (flow/bench.tcl runs tb_bias_vx.spice and calls post). The model: the beta multiplier solved on the tables of its
# devices, the pfet diode at its feed's current, the summing node vm of vx0, q and the PTAT feed through R_a R_b R_g
# (vx::solve), with the lengths, strip counts and device sizes read from the DUT's netlist; the devices of the
# tables are those of hand/vx_devices.inc, so a netlist whose core, diode or feeds that file does not hold stops
# the bench (no figure). Figures: each of V_x (vm), vx0 (the nfet term, the top of R3) and q (the pfet term, the
# diode's source), the model over the circuit less 1, in %. At the skewed corners the two terms move against each
# other by 2 to 4.5 % and their sum by 0.1 %, so a term taken with the wrong sign or twice its weight moves V_x by
# 0.7 % or more: the rows' limits sit well inside that.
source [file join [file dirname [info script]] .. .. hand vx_study.tcl]
namespace eval tb_bias_vx {
    variable extras {vx_model_v vx_circuit_v vx0_model_v vx0_circuit_v q_model_v q_circuit_v}
    variable sources {hand/vx_study.tcl hand/vx_study.spice hand/vx_devices.inc hand/hand.tcl}
}

# The single devices' deck (hand/vx_study.spice at this corner's temperature and supply, its counts written in as
# for every run) into the run folder, which the deck sources after the DUT's operating point.
proc tb_bias_vx::tokens {ref tokens} {
    set deck [file join [dict get $bench::context rundir] vx_devices_deck.spice]
    set text [string map [list @temp@ [dict get $tokens temp] @vdd@ [dict get $tokens vdd] \
        @devices@ [file join $::vx::here vx_devices.inc]] [files::read [file join $::vx::here vx_study.spice]]]
    files::write $deck [ngspice::limit_deck $text]
    return [dict create vx_deck [file tail $deck]]
}

# The DUT's lines: instance -> {nets params} (params a dict W L nf, or L), its element lines by name
proc tb_bias_vx::elements {netlist} {
    set out [dict create]
    foreach line [split [files::read $netlist] \n] {
        if {![regexp {^X(\S+)\s} $line -> name]} continue
        set p [dict create]
        foreach kv [regexp -all -inline {\m[A-Za-z]+=\S+} $line] {
            lassign [split $kv =] k v
            dict set p $k $v
        }
        dict set out $name $p
    }
    return $out
}

# The size a table of hand/vx_devices.inc was taken at, as its W= L= nf= words (vx_study's feeds' form)
proc tb_bias_vx::size {p what} {
    foreach k {W L nf} { if {![dict exists $p $k]} { error "tb_bias_vx: $what has no $k" } }
    return [format "W=%g L=%g nf=%g" [dict get $p W] [dict get $p L] [dict get $p nf]]
}

# The model's design dict from the netlist: the core's lengths, the diode's and the feeds' tables by their size,
# R_a R_b R_g as the sum of their strips and the strip counts.
proc tb_bias_vx::design {netlist} {
    set e [elements $netlist]
    foreach {inst want} {MN1 {W=8 L=2 nf=1} MN2 {W=64 L=2 nf=8} MPA {W=16 L=4 nf=2} MPB {W=16 L=4 nf=2}} {
        if {![dict exists $e $inst]} { error "tb_bias_vx: the netlist has no X$inst" }
        if {[size [dict get $e $inst] X$inst] ne $want} { error "tb_bias_vx: X$inst is not the $want of the model's tables" }
    }
    set d [dict create L1 [dict get $e R1 L] L3 [dict get $e R3 L] n_sx 19 n_step 2]
    set pds {q1 {W=16 L=4 nf=2} q2 {W=4 L=4 nf=1} q3 {W=2 L=8 nf=1}}
    foreach {key inst table} [list pd MPD $pds fq MPQ $::vx::feeds fx MPX $::vx::feeds] {
        if {![dict exists $e $inst]} { error "tb_bias_vx: the netlist has no X$inst" }
        set s [size [dict get $e $inst] X$inst]
        set hit ""
        dict for {name sz} $table { if {$sz eq $s} { set hit $name } }
        if {$hit eq ""} { error "tb_bias_vx: X$inst ($s) has no table in hand/vx_devices.inc" }
        dict set d $key $hit
    }
    set pieces {}
    foreach r {RA RB RG} key {La Lb Lg} {
        set sum 0.0
        set n 0
        dict for {inst p} $e {
            if {![regexp "^${r}_\\d+\$" $inst]} continue
            set sum [expr {$sum + [dict get $p L]}]
            incr n
        }
        if {!$n} { error "tb_bias_vx: the netlist has no X${r}_* strips" }
        dict set d $key $sum
        lappend pieces $n
    }
    dict set d pieces $pieces
    return $d
}

proc tb_bias_vx::post {lines ref} {
    set f {}
    set r [bench::raw_dict $lines]
    foreach k {vx vx0 q} { if {![dict exists $r $k] || ![bench::is_num [dict get $r $k]]} { return $f } }
    set ctx $bench::context
    set c [spec::corner [dict get $ctx corner]]
    set cid [dict get $c id]
    set vdd [dict get $c vdd]
    dict set ::vx::tab $cid [vx::read_tables [dict get $ctx rundir] $cid $vdd [dict get $c temp]]
    set netlist [dict get $ctx netlist]
    if {[file pathtype $netlist] ne "absolute"} { set netlist [file join $::vx::top $netlist] }
    set s [vx::solve $cid $vdd [design $netlist]]
    foreach {key node} {vx vx vx0 vx0 q q} {
        set m [dict get $s $node]
        set v [dict get $r $key]
        dict set f ${key}_model_v $m
        dict set f ${key}_circuit_v $v
        dict set f ${key}_model_diff_pct [expr {($m / $v - 1) * 100}]
    }
    return $f
}
