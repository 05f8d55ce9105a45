# timing.tcl: reader of spec/timing.tsv (the timing conditions of the digital blocks) and of where the kit keeps its
# Liberty files and cell netlists.
# Every SDC, STA run and Liberty-point bench takes its numbers through these procs only.
#   source [file join $top flow timing.tcl]
#   timing::value NAME ?CORNER?      -> the value of a row (corner '-' when not given); error when absent
#   timing::ns NAME                  -> a time row in ns (unit 'period' taken as a fraction of clock_period)
#   timing::pair CORNER              -> dict liberty lib_temp lib_vdd rc of a spec corner
#   timing::liberty_file NAME        -> the kit Liberty file of a Liberty name ($PDK_ROOT/sky130A/libs.ref/...)
#   timing::kit_spice CELL           -> the kit's spice library that holds a standard cell (as an absolute path)
#   timing::kit_spice_text CELL      -> the same, as written in headers ($PDK_ROOT kept as text: no host path)
#   timing::liberty_conditions CORNER -> dict temp vdd liberty: the conditions a Liberty-point run uses
#   timing::sta_conditions BLOCK VIEW CORNER -> the same plus rc_corner and spef (pex: the block's SPEF of the
#                                    corner's RC corner, cells::digital_file): what an STA run uses
# Clock-to-Q of a kit flop at the point cq_slew, cq_load of the table (the benches whose DUT is a kit flop, and
# flow/sta.tcl's probe of every flop a block uses):
#   timing::cq_liberty LIBERTY CELL  -> dict rise fall: the Liberty's clock-to-Q (the arc of the rising clock edge)
#                                       at the point, ns (flow/liberty.tcl)
#   timing::cq_tokens TOKENS         -> the deck tokens of such a bench from the Liberty its run is made for (token
#                                       liberty) and its supply (vdd): cq_ramp (ns: a linear clock ramp from 0 to vdd
#                                       whose time between the Liberty's slew thresholds is cq_slew), cq_load (pF),
#                                       v_in_rise, v_out_rise, v_out_fall (V: the levels the Liberty measures at)
#   timing::cq_figures CELL RAW      -> the figures of such a bench from its RESULT lines (RAW: dict cq_rise cq_fall
#                                       in s, liberty): cq_rise_ns cq_fall_ns, lib_cq_rise_ns lib_cq_fall_ns (the
#                                       Liberty it names), cq_rise_diff_pct cq_fall_diff_pct (% of the Liberty) and
#                                       cq_order_mismatch (1 when the slower edge is not the Liberty's slower edge)
#   timing::cq_bench NS CELL         defines such a bench's script in namespace NS (flow/bench.tcl): kit_cell CELL,
#                                       extras, conditions (the Liberty's), tokens (cq_tokens), post (cq_figures); a
#                                       bench script of a kit flop is this one call beside its deck
# A Liberty is named <kit library>__<process>_<temperature>_<supply>: its kit library gives the folder.
source [file join [file dirname [info script]] spec.tcl]
source [file join [file dirname [info script]] liberty.tcl]

namespace eval timing {
    variable pdk sky130A
}

proc timing::rows {} { return [spec::read_tsv [spec::path timing.tsv]] }

proc timing::value {name {corner -}} {
    foreach r [rows] {
        if {[dict get $r name] eq $name && [dict get $r corner] eq $corner} { return [dict get $r value] }
    }
    error "timing: no row '$name' for corner '$corner' in spec/timing.tsv"
}

proc timing::unit {name {corner -}} {
    foreach r [rows] {
        if {[dict get $r name] eq $name && [dict get $r corner] eq $corner} { return [dict get $r unit] }
    }
    error "timing: no row '$name' for corner '$corner' in spec/timing.tsv"
}

proc timing::ns {name} {
    set v [value $name]
    switch -- [unit $name] {
        ns      { return $v }
        period  { return [expr {$v * [value clock_period]}] }
    }
    error "timing: $name is in '[unit $name]', not ns or period"
}

proc timing::pair {corner} {
    set out [dict create]
    foreach k {liberty lib_temp lib_vdd rc} { dict set out $k [value $k $corner] }
    return $out
}

proc timing::kit_root {} {
    variable pdk
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) $pdk libs.ref]]} {
        error "nokit: no $pdk kit at \$PDK_ROOT"
    }
    return [file join $::env(PDK_ROOT) $pdk]
}

proc timing::kit_library {name} {
    set at [string first __ $name]
    if {$at <= 0} { error "timing: '$name' is not <kit library>__<name>" }
    return [string range $name 0 [expr {$at - 1}]]
}

proc timing::liberty_file {name} {
    set path [file join [kit_root] libs.ref [kit_library $name] lib $name.lib]
    if {![file exists $path]} { error "timing: the kit has no Liberty $name" }
    return $path
}

proc timing::kit_spice_rel {cell} {
    set lib [kit_library $cell]
    return [file join libs.ref $lib spice $lib.spice]
}

proc timing::kit_spice {cell} {
    set path [file join [kit_root] [kit_spice_rel $cell]]
    if {![file exists $path]} { error "timing: the kit has no spice library for $cell" }
    return $path
}

proc timing::kit_spice_text {cell} {
    variable pdk
    return "\$PDK_ROOT/$pdk/[kit_spice_rel $cell]"
}

proc timing::liberty_conditions {corner} {
    set p [pair $corner]
    return [dict create temp [dict get $p lib_temp] vdd [dict get $p lib_vdd] liberty [dict get $p liberty]]
}

# sch is the synthesized netlist with no wires, so no RC corner applies to it.
proc timing::sta_conditions {block view corner} {
    set out [liberty_conditions $corner]
    if {$view eq "pex"} {
        set rc [value rc $corner]
        dict set out rc_corner $rc
        dict set out spef [cells::digital_file $block $rc.spef]
    } else {
        dict set out rc_corner -
        dict set out spef -
    }
    return $out
}

proc timing::cq_liberty {libname cell} {
    set arc [lindex [liberty::clock_arc [liberty_file $libname] $cell] 2]
    set out [dict create]
    foreach e {rise fall} {
        dict set out $e [liberty::lookup [dict get $arc cell_$e] [ns cq_slew] [value cq_load]]
    }
    return $out
}

proc timing::cq_tokens {tokens} {
    set lib [liberty_file [dict get $tokens liberty]]
    set vdd [dict get $tokens vdd]
    set span [expr {([liberty::attr $lib slew_upper_threshold_pct_rise] - [liberty::attr $lib slew_lower_threshold_pct_rise]) / 100.0}]
    set ramp [expr {[ns cq_slew] * [liberty::attr $lib slew_derate_from_library] / $span}]
    set out [dict create cq_ramp [format %.6g $ramp] cq_load [value cq_load]]
    foreach {token attr} {v_in_rise input_threshold_pct_rise v_out_rise output_threshold_pct_rise
                          v_out_fall output_threshold_pct_fall} {
        dict set out $token [format %.6g [expr {$vdd * [liberty::attr $lib $attr] / 100.0}]]
    }
    return $out
}

# The Liberty compared with is the one the deck names (the one its run was made for); a figure the lines do not
# give is left out (the driver then fails the run).
proc timing::cq_figures {cell raw} {
    set f [dict create]
    if {![dict exists $raw liberty] || [catch {cq_liberty [dict get $raw liberty] $cell} lib]} { return $f }
    foreach e {rise fall} {
        dict set f lib_cq_${e}_ns [dict get $lib $e]
        if {[catch {expr {[dict get $raw cq_$e] * 1e9}} ns]} continue
        dict set f cq_${e}_ns $ns
        dict set f cq_${e}_diff_pct [expr {100.0 * ($ns - [dict get $lib $e]) / [dict get $lib $e]}]
    }
    # which edge is the slower must agree: a rise read for a fall flips it even where the bounds above are wide
    if {[dict exists $f cq_rise_ns] && [dict exists $f cq_fall_ns]} {
        set sim [expr {[dict get $f cq_rise_ns] > [dict get $f cq_fall_ns]}]
        set tab [expr {[dict get $lib rise] > [dict get $lib fall]}]
        dict set f cq_order_mismatch [expr {$sim != $tab}]
    }
    return $f
}

proc timing::cq_bench {ns cell} {
    namespace eval ::$ns [list variable kit_cell $cell]
    namespace eval ::$ns {variable extras {cq_rise_ns cq_fall_ns lib_cq_rise_ns lib_cq_fall_ns}}
    proc ::${ns}::conditions {view corner} { return [timing::liberty_conditions $corner] }
    proc ::${ns}::tokens {ref tokens} { return [timing::cq_tokens $tokens] }
    proc ::${ns}::post {lines ref} [string map [list @CELL@ [list $cell]] {
        return [timing::cq_figures @CELL@ [bench::raw_dict $lines]]
    }]
}
