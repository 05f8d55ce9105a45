# liberty.tcl: what the flow reads from a kit Liberty file, and the static state of a gate-level netlist.
#   source [file join $top flow liberty.tcl]
#   liberty::cells FILE NAMES      -> dict cell -> {pins {pin {dir D function F}} ff {clear C preset P ...}
#                                     leak {{when value} ...} leak_avg V}   (leakage in the file's power unit)
#   liberty::power_unit FILE       -> the leakage power unit in W (1nW -> 1e-09)
#   liberty::settle NETLIST CELLS PHASES
#                                  -> dict net -> 0|1: the nets of a netlist (digital::read_netlist) at rest after
#                                     the input phases given in order (each a dict input -> 0|1): the first phase
#                                     sets every flop whose clear or preset it asserts, the later ones keep the
#                                     flops (no clock edge) and settle the logic again
#   liberty::state_leakage NETLIST CELLS NETS
#                                  -> {total avg_total unmatched}: the sum over the instances of the leakage of the
#                                     state their pins are in (the `when` that holds), and of the cells' averages;
#                                     unmatched: instances whose state no `when` names (their average is taken)
# A Liberty boolean (! & | ^, + and * for or and and, constants 0 and 1) is evaluated as a Tcl expression.
namespace eval liberty {}

# The text of the group that starts at index `start` (at or before its opening brace), braces balanced.
proc liberty::group {text start} {
    set open [string first "\{" $text $start]
    set depth 0
    set n [string length $text]
    for {set i $open} {$i < $n} {incr i} {
        set c [string index $text $i]
        if {$c eq "\{"} {
            incr depth
        } elseif {$c eq "\}"} {
            incr depth -1
            if {$depth == 0} { return [string range $text $open $i] }
        }
    }
    error "liberty: unbalanced group at $start"
}

proc liberty::power_unit {path} {
    set fh [open $path r]
    set head [read $fh 20000]
    close $fh
    if {![regexp {leakage_power_unit\s*:\s*"?([0-9.]+)\s*([munpf]?)W"?} $head -> k prefix]} {
        error "liberty: no leakage_power_unit in $path"
    }
    return [expr {$k * [dict get {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $prefix]}]
}

proc liberty::cells {path names} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set out {}
    foreach name [lsort -unique $names] {
        set at [string first "cell (\"$name\")" $text]
        # cells without a Liberty view (fill, some taps) hold no logic and no leakage figure
        if {$at < 0} continue
        set body [group $text $at]
        set pins {}
        foreach {whole pin} [regexp -all -inline -indices {\mpin\s*\("(\w+)"\)\s*\{} $body] {
            set pbody [group $body [lindex $whole 0]]
            set pname [string range $body {*}$pin]
            set dir ""
            set func ""
            regexp {\mdirection\s*:\s*"?(\w+)"?\s*;} $pbody -> dir
            regexp {(?:^|[^_\w])function\s*:\s*"([^"]*)"\s*;} $pbody -> func
            dict set pins $pname [dict create dir $dir function $func]
        }
        set ff {}
        if {[regexp {\m(ff|latch)\s*\("(\w+)"\s*,\s*"(\w+)"\)\s*\{([^\}]*)\}} $body -> kind iq iqn fbody]} {
            set ff [dict create kind $kind iq $iq iqn $iqn]
            foreach key {clear preset clocked_on next_state enable data_in} {
                if {[regexp "\\m$key\\s*:\\s*\"(\[^\"\]*)\"" $fbody -> v]} { dict set ff $key $v }
            }
        }
        set leak {}
        foreach {- v w} [regexp -all -inline {leakage_power\s*\(\)\s*\{\s*value\s*:\s*([0-9.eE+-]+)\s*;\s*when\s*:\s*"([^"]*)"\s*;} $body] {
            lappend leak [list $w $v]
        }
        set avg 0.0
        regexp {\mcell_leakage_power\s*:\s*([0-9.eE+-]+)} $body -> avg
        dict set out $name [dict create pins $pins ff $ff leak $leak leak_avg $avg]
    }
    return $out
}

# A Liberty boolean of pin names -> 0|1 for the values in dict vals; an unknown name is an error.
proc liberty::eval_bool {func vals} {
    set e [string map {& " && " | " || " + " || " * " && " ^ " ^ "} $func]
    set e [regsub -all {[A-Za-z_]\w*} $e {[dict get $vals &]}]
    return [expr "($e) ? 1 : 0"]
}

proc liberty::settle {netlist cells phases} {
    set nets {}
    set state {}
    foreach phase $phases {
        dict for {k v} $phase { dict set nets $k $v }
        # flops first: a flop asserted by this phase's clear or preset takes its value; else it keeps its own
        set changed 1
        set rounds 0
        while {$changed} {
            if {[incr rounds] > 1000} { error "liberty: the logic does not settle" }
            set changed 0
            foreach inst [dict get $netlist insts] {
                lassign $inst name cell conns
                if {![dict exists $cells $cell]} continue
                set c [dict get $cells $cell]
                set vals {}
                set known 1
                dict for {pin info} [dict get $c pins] {
                    if {[dict get $info dir] ne "input"} continue
                    if {![dict exists $conns $pin] || ![dict exists $nets [dict get $conns $pin]]} { set known 0; continue }
                    dict set vals $pin [dict get $nets [dict get $conns $pin]]
                }
                set ff [dict get $c ff]
                if {[dict size $ff]} {
                    set iq [dict get $ff iq]
                    set iqn [dict get $ff iqn]
                    # only the clear and preset pins need be known (the data pin may hang on the flop's own output)
                    set clr 0
                    set pre 0
                    if {([dict exists $ff clear] && [catch {eval_bool [dict get $ff clear] $vals} clr]) ||
                        ([dict exists $ff preset] && [catch {eval_bool [dict get $ff preset] $vals} pre])} {
                        set clr 0
                        set pre 0
                    }
                    if {$clr || $pre} { dict set state $name [expr {$pre && !$clr}] }
                    if {![dict exists $state $name]} continue
                    dict set vals $iq [dict get $state $name]
                    dict set vals $iqn [expr {![dict get $state $name]}]
                } elseif {!$known} {
                    continue
                }
                dict for {pin info} [dict get $c pins] {
                    if {[dict get $info dir] ne "output" || [dict get $info function] eq ""} continue
                    if {![dict exists $conns $pin]} continue
                    set v [eval_bool [dict get $info function] $vals]
                    set net [dict get $conns $pin]
                    if {![dict exists $nets $net] || [dict get $nets $net] != $v} {
                        dict set nets $net $v
                        set changed 1
                    }
                }
            }
        }
    }
    return $nets
}

proc liberty::state_leakage {netlist cells nets} {
    set total 0.0
    set avg_total 0.0
    set unmatched {}
    foreach inst [dict get $netlist insts] {
        lassign $inst name cell conns
        if {![dict exists $cells $cell]} continue
        set c [dict get $cells $cell]
        set avg_total [expr {$avg_total + [dict get $c leak_avg]}]
        if {![llength [dict get $c leak]]} {
            set total [expr {$total + [dict get $c leak_avg]}]
            continue
        }
        set vals {}
        dict for {pin info} [dict get $c pins] {
            if {[dict exists $conns $pin] && [dict exists $nets [dict get $conns $pin]]} {
                dict set vals $pin [dict get $nets [dict get $conns $pin]]
            }
        }
        set value ""
        foreach lw [dict get $c leak] {
            lassign $lw when v
            if {![catch {eval_bool $when $vals} hit] && $hit} { set value $v; break }
        }
        if {$value eq ""} {
            lappend unmatched $name
            set value [dict get $c leak_avg]
        }
        set total [expr {$total + $value}]
    }
    return [list $total $avg_total $unmatched]
}
