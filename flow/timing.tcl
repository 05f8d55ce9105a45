# timing.tcl: reader of spec/timing.tsv (the timing conditions of the digital blocks) and the files of a digital block.
# Every SDC, STA run and Liberty-point bench takes its numbers through these procs only.
#   source [file join $top flow timing.tcl]
#   timing::value NAME ?CORNER?      -> the value of a row (corner '-' when not given); error when absent
#   timing::ns NAME                  -> a time row in ns (unit 'period' taken as a fraction of clock_period)
#   timing::pair CORNER              -> dict liberty lib_temp lib_vdd rc of a spec corner
#   timing::liberty_file NAME        -> the kit Liberty file of a Liberty name ($PDK_ROOT/sky130A/libs.ref/...)
#   timing::kit_spice CELL           -> the kit's spice library that holds a standard cell (as an absolute path)
#   timing::kit_spice_text CELL      -> the same, as written in headers ($PDK_ROOT kept as text: no host path)
#   timing::liberty_conditions CORNER -> dict temp vdd liberty: the conditions a Liberty-point run uses
#   timing::sta_conditions VIEW CORNER -> the same plus rc_corner and spef: what an STA run uses
#   timing::netlist VIEW BLOCK / spef BLOCK RC   repository-relative files of a digital block (made by its flow)
# A Liberty is named <kit library>__<process>_<temperature>_<supply>: its kit library gives the folder.
source [file join [file dirname [info script]] spec.tcl]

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

proc timing::netlist {view block} {
    switch -- $view {
        sch { return build/digital/$block/$block.syn.v }
        pex { return build/digital/$block/$block.route.v }
    }
    error "timing: unknown view '$view' (sch, pex)"
}

proc timing::spef {block rc} { return build/digital/$block/$block.$rc.spef }

# sch is the synthesized netlist with no wires, so no RC corner applies to it.
proc timing::sta_conditions {block view corner} {
    set out [liberty_conditions $corner]
    if {$view eq "pex"} {
        set rc [value rc $corner]
        dict set out rc_corner $rc
        dict set out spef [spef $block $rc]
    } else {
        dict set out rc_corner -
        dict set out spef -
    }
    return $out
}
