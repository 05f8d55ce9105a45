# tb_trim_load: figures of the gate-level bench tb_trim_load.v from its RESULT lines (flow/bench.tcl compiles and
# runs it, then calls post). The bench is functional (the kit cells' models without delays): every corner gives
# the same figures; the corner's timing is the timing rows' business.
#   readback_errors      the 16 trim codes and the 4 msel values: those not read back right on the outputs (the
#                        DAC's and the mux's inputs) after their load, or whose load moved the outputs while it
#                        was shifting in; a code or value no load carried counts as wrong
#   reset_code           16 * msel + trim read after reset: 8 is trim 8 with msel 0
#   readback_sdo_diff    the 16 loads less those whose code, read back bit by bit on sdo while the next one shifted
#                        in, equals the outputs held meanwhile (a second reading through the shift chain)
#   rtl_diff             falling clock edges at which trim, msel or sdo differ from the RTL run beside it
namespace eval tb_trim_load {
    variable extras {loads hold_errors}
    variable trim_codes 16
    variable msel_values 4
}

proc tb_trim_load::is_int {x} { return [string is integer -strict $x] }

proc tb_trim_load::post {lines ref} {
    variable trim_codes
    variable msel_values
    set f {}
    set r [bench::raw_dict $lines]
    foreach l $lines {
        if {[lindex $l 0] eq "reset" && [llength $l] == 3} {
            lassign $l - t m
            if {[is_int $t] && [is_int $m]} { dict set f reset_code [expr {16 * $m + $t}] }
        }
    }
    # per trim code and msel value: 1 while every load that carried it came back right, 0 once one did not
    set trims {}
    set msels {}
    set loads 0
    set hold_errors 0
    set held_codes {}
    foreach l $lines {
        if {[lindex $l 0] ne "load" || [llength $l] != 5} continue
        lassign $l - n code out held
        if {![is_int $code]} continue
        incr loads
        set ok [expr {[is_int $out] && $out == $code && $held eq "1"}]
        if {$held ne "1"} { incr hold_errors }
        set t [expr {$code >> 2}]
        set m [expr {$code & 3}]
        dict set trims $t [expr {$ok && (![dict exists $trims $t] || [dict get $trims $t])}]
        dict set msels $m [expr {$ok && (![dict exists $msels $m] || [dict get $msels $m])}]
        dict set held_codes $n $out
    }
    set right 0
    for {set t 0} {$t < $trim_codes} {incr t} { if {[dict exists $trims $t] && [dict get $trims $t]} { incr right } }
    for {set m 0} {$m < $msel_values} {incr m} { if {[dict exists $msels $m] && [dict get $msels $m]} { incr right } }
    dict set f readback_errors [expr {$trim_codes + $msel_values - $right}]
    dict set f loads $loads
    dict set f hold_errors $hold_errors
    set matched {}
    foreach l $lines {
        if {[lindex $l 0] ne "sdo" || [llength $l] != 4} continue
        lassign $l - n window out
        if {[is_int $n] && $n >= 0 && $n < $trim_codes && [is_int $window] && [is_int $out] && $window == $out} {
            dict set matched $n 1
        }
    }
    dict set f readback_sdo_diff [expr {$trim_codes - [dict size $matched]}]
    if {[dict exists $r rtl_diff] && [is_int [dict get $r rtl_diff]]} { dict set f rtl_diff [dict get $r rtl_diff] }
    return $f
}
