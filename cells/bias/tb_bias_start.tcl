# tb_bias_start: figures of the deck tb_bias_start.spice (flow/bench.tcl runs it and calls post). Its settling
# procs also serve tb_bias_ramp.tcl.
namespace eval tb_bias_start {
    variable extras {start_gear_us}
    variable refs {vr0 vr1 vr2 vr3 vr4 vr5 vr6 vmid vref vcm}
}

proc tb_bias_start::tokens {ref tokens} {
    return [dict create t_end [expr {[dict get $tokens t_en] + 5e-6}]]
}

# the settling times of one integration: {ref t ...}; empty unless every reference measured
proc tb_bias_start::times {lines tag} {
    variable refs
    set t {}
    foreach l $lines {
        if {[lindex $l 0] eq $tag && [llength $l] == 3 && [bench::is_num [lindex $l 2]]} { dict set t [lindex $l 1] [lindex $l 2] }
    }
    foreach n $refs { if {![dict exists $t $n]} { return {} } }
    return $t
}

# The settling of both integrations counted from the time the raw key t0 gives: dict start (trapezoidal, its
# slowest reference) and, where the gear run measured, gear (its own slowest reference, found by sorting the other
# way); empty when the trapezoidal run did not measure.
proc tb_bias_start::settling {lines t0key} {
    set r [bench::raw_dict $lines]
    set st [times $lines st]
    set sg [times $lines sg]
    if {![llength $st] || ![dict exists $r $t0key]} { return {} }
    set t0 [dict get $r $t0key]
    set out [dict create start [expr {[lindex [lsort -stride 2 -index 1 -real $st] end] - $t0}]]
    if {[llength $sg]} { dict set out gear [expr {[lindex [lsort -stride 2 -index 1 -real -decreasing $sg] 1] - $t0}] }
    return $out
}

proc tb_bias_start::post {lines ref} {
    set f {}
    set s [settling $lines t_en]
    if {![dict exists $s start]} { return $f }
    dict set f start_us [expr {[dict get $s start] * 1e6}]
    if {[dict exists $s gear]} {
        dict set f start_gear_us [expr {[dict get $s gear] * 1e6}]
        dict set f start_diff_pct [expr {([dict get $s gear] / [dict get $s start] - 1) * 100}]
    }
    return $f
}
