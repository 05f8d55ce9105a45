# tb_bias_start: figures of the deck tb_bias_start.spice (flow/bench.tcl runs it and calls post).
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

proc tb_bias_start::post {lines ref} {
    set r [bench::raw_dict $lines]
    set f {}
    set st [times $lines st]
    set sg [times $lines sg]
    if {![llength $st] || ![dict exists $r t_en]} { return $f }
    set t0 [dict get $r t_en]
    # the slowest reference sets the start-up
    set last [lindex [lsort -stride 2 -index 1 -real $st] end-1]
    dict set f start_us [expr {([dict get $st $last] - $t0) * 1e6}]
    if {[llength $sg]} {
        # gear run: its own slowest reference, found by sorting the other way
        set g [lindex [lsort -stride 2 -index 1 -real -decreasing $sg] 1]
        dict set f start_gear_us [expr {($g - $t0) * 1e6}]
        dict set f start_diff_pct [expr {(($g - $t0) / ([dict get $st $last] - $t0) - 1) * 100}]
    }
    return $f
}
