# tb_bias_ramp: figures of the deck tb_bias_ramp.spice (flow/bench.tcl runs it and calls post). Times count from
# vdd at 90 % (t90 of the deck); a reference settled before it gives a negative time. The settling is found as in
# tb_bias_start.
source [file join [file dirname [info script]] tb_bias_start.tcl]
namespace eval tb_bias_ramp {
    variable extras {ramp_gear_us}
}

proc tb_bias_ramp::tokens {ref tokens} {
    return [dict create t_end [expr {[dict get $tokens t_ramp] + 3e-6}]]
}

proc tb_bias_ramp::post {lines ref} {
    set f {}
    set s [tb_bias_start::settling $lines t90]
    if {![dict exists $s start]} { return $f }
    dict set f start_ramp_us [expr {[dict get $s start] * 1e6}]
    if {[dict exists $s gear]} {
        dict set f ramp_gear_us [expr {[dict get $s gear] * 1e6}]
        dict set f ramp_diff_us [expr {([dict get $s gear] - [dict get $s start]) * 1e6}]
    }
    return $f
}
