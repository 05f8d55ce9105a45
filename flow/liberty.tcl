# liberty.tcl: what the flow reads from a kit Liberty file, in Tcl, with no timing tool in between, and the static
# state of a gate-level netlist that the Liberty's logic gives. One reader serves static timing (thresholds, delay
# tables of an arc, interpolated the way a timing tool does: bilinear inside the table, linear from the last two
# points outside it) and leakage (the logic of each cell, its leakage per state).
#   source [file join $top flow liberty.tcl]
#   liberty::attr FILE NAME                  -> a simple attribute of the library group (before its first cell), as
#                                               written (quotes removed)
#   liberty::power_unit FILE                 -> the leakage power unit in W (1nW -> 1e-09)
#   liberty::cell FILE CELL                  -> dict pins {pin {dir D function F clock 0|1}} ff {kind iq iqn clear
#                                               preset clocked_on next_state ...} leak {{when value} ...} leak_avg V
#                                               (leakage in the file's power unit; ff empty for a combinational cell)
#   liberty::cells FILE NAMES                -> dict cell -> liberty::cell, for those of NAMES the file describes
#                                               (fill and some tap cells have no Liberty view: no logic, no leakage)
#   liberty::arc FILE CELL PIN RELATED TYPE  -> dict cell_rise / cell_fall (each {index_1 index_2 values}, index_1 the
#                                               input transition and index_2 the output load, as the table's template
#                                               says), for the timing group of PIN with related_pin RELATED and
#                                               timing_type TYPE
#   liberty::clock_arc FILE CELL             -> {clock output arc}: a flop's clock pin, the output its rising-edge arc
#                                               drives, and that arc (as liberty::arc)
#   liberty::lookup TABLE SLEW LOAD          -> the table's value at that point
#   liberty::index TABLE AXIS K              -> the K-th (from 0) value of axis index_1 or index_2
#   liberty::settle NETLIST CELLS PHASES     -> dict net -> 0|1: the nets of a netlist (digital::read_netlist) at rest
#                                               after the input phases given in order (each a dict input -> 0|1): the
#                                               first phase sets every flop whose clear or preset it asserts, the later
#                                               ones keep the flops (no clock edge) and settle the logic again
#   liberty::state_leakage NETLIST CELLS NETS -> {total avg_total unmatched}: the sum over the instances of the leakage
#                                               of the state their pins are in (the `when` that holds), and of the
#                                               cells' averages; unmatched: instances whose state no `when` names
#                                               (their average is taken)
# Numbers are in the library's own units (time_unit, capacitive_load_unit); attr returns them as written. A Liberty
# boolean (! & | ^, + and * for or and and, constants 0 and 1) is evaluated as a Tcl expression.
namespace eval liberty {
    variable text_cache [dict create]
    variable cell_cache [dict create]
}

proc liberty::text {path} {
    variable text_cache
    if {![dict exists $text_cache $path]} {
        if {![file exists $path]} { error "liberty: no file $path" }
        set fh [open $path r]
        dict set text_cache $path [read $fh]
        close $fh
    }
    return [dict get $text_cache $path]
}

# The group whose header `type (args) {` starts at or after index START of TEXT: {type args body end}, args a list
# (quotes and blanks removed), end the index of its closing brace; empty when there is none. Comments and quoted
# strings hold no braces in the kit Liberty files, so counting braces is enough to find where a group ends.
proc liberty::group_at {text start} {
    if {![regexp -start $start -indices {([A-Za-z_][A-Za-z0-9_]*)\s*\(([^)]*)\)\s*\{} $text all type args]} {
        return {}
    }
    set open [lindex $all 1]
    set depth 1
    set i [expr {$open + 1}]
    while {$depth > 0} {
        set a [string first "\{" $text $i]
        set b [string first "\}" $text $i]
        if {$b < 0} { error "liberty: a group opened at $open is never closed" }
        if {$a >= 0 && $a < $b} { incr depth; set i [expr {$a + 1}] } else { incr depth -1; set i [expr {$b + 1}] }
    }
    set names [lmap a [split [string range $text {*}$args] ,] {string trim $a " \"\t\n"}]
    return [list [string range $text {*}$type] $names [string range $text [expr {$open + 1}] [expr {$i - 2}]] [expr {$i - 1}]]
}

# The groups directly inside TEXT: a list of {type args body}.
proc liberty::groups {text} {
    set out {}
    set pos 0
    while {[llength [set g [group_at $text $pos]]]} {
        lappend out [lrange $g 0 2]
        set pos [expr {[lindex $g 3] + 1}]
    }
    return $out
}

# The simple attributes (`name : value ;`) of TEXT outside its groups: dict name -> value (quotes removed).
proc liberty::simple_attrs {text} {
    set flat $text
    foreach g [groups $text] {
        set flat [string map [list [lindex $g 2] ""] $flat]
    }
    set out [dict create]
    foreach {- k v} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*:\s*([^;]*);} $flat] {
        if {![dict exists $out $k]} { dict set out $k [string trim $v " \""] }
    }
    return $out
}

proc liberty::attr {path name} {
    set text [text $path]
    set first [string first "cell (" $text]
    set head [string range $text 0 [expr {$first < 0 ? "end" : $first - 1}]]
    if {![regexp "\\m$name\\s*:\\s*(\[^;\]*);" $head - v]} { error "liberty: no attribute $name in [file tail $path]" }
    return [string trim $v " \""]
}

proc liberty::power_unit {path} {
    set unit [attr $path leakage_power_unit]
    if {![regexp {^([0-9.]+)\s*([munpf]?)W$} $unit -> k prefix]} {
        error "liberty: leakage_power_unit '$unit' in [file tail $path]"
    }
    return [expr {$k * [dict get {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $prefix]}]
}

# The body of a named group of the library (a cell, a table template), or "" when the file has none.
proc liberty::named_body {path type name} {
    set text [text $path]
    set at [string first "$type (\"$name\")" $text]
    if {$at < 0} { set at [string first "$type ($name)" $text] }
    if {$at < 0} { return "" }
    return [lindex [group_at $text $at] 2]
}

proc liberty::cell_body {path cell} {
    set body [named_body $path cell $cell]
    if {$body eq ""} { error "liberty: no cell $cell in [file tail $path]" }
    return $body
}

proc liberty::cell {path name} {
    variable cell_cache
    if {[dict exists $cell_cache $path $name]} { return [dict get $cell_cache $path $name] }
    set body [cell_body $path $name]
    set pins [dict create]
    set ff {}
    set leak {}
    foreach g [groups $body] {
        lassign $g type args gbody
        switch -- $type {
            pin {
                set a [simple_attrs $gbody]
                dict set pins [lindex $args 0] [dict create \
                    dir [expr {[dict exists $a direction] ? [dict get $a direction] : ""}] \
                    function [expr {[dict exists $a function] ? [dict get $a function] : ""}] \
                    clock [expr {[dict exists $a clock] && [dict get $a clock] eq "true"}]]
            }
            ff - latch {
                set ff [dict merge [dict create kind $type iq [lindex $args 0] iqn [lindex $args 1]] [simple_attrs $gbody]]
            }
            leakage_power {
                set a [simple_attrs $gbody]
                if {[dict exists $a when] && [dict exists $a value]} { lappend leak [list [dict get $a when] [dict get $a value]] }
            }
        }
    }
    set a [simple_attrs $body]
    set avg [expr {[dict exists $a cell_leakage_power] ? [dict get $a cell_leakage_power] : 0.0}]
    set out [dict create pins $pins ff $ff leak $leak leak_avg $avg]
    dict set cell_cache $path $name $out
    return $out
}

proc liberty::cells {path names} {
    set out [dict create]
    foreach name [lsort -unique $names] {
        if {[named_body $path cell $name] eq ""} continue
        dict set out $name [cell $path $name]
    }
    return $out
}

# --- timing tables --------------------------------------------------------------------------------------------

# The template of a table: which axis is the input transition and which the load.
proc liberty::template_vars {path name} {
    set body [named_body $path lu_table_template $name]
    if {$body eq ""} { error "liberty: no lu_table_template $name in [file tail $path]" }
    set a [simple_attrs $body]
    return [list [dict get $a variable_1] [dict get $a variable_2]]
}

proc liberty::numbers {s} {
    return [regexp -all -inline {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $s]
}

# One table group body -> {index_1 index_2 values}, values as a list of rows (one per index_1 entry), the axes put
# in the order transition, load whatever the template's order.
proc liberty::table {path template body} {
    foreach key {index_1 index_2 values} {
        if {![regexp "\\m$key\\s*\\((\[^)\]*)\\)" $body - raw]} { error "liberty: table without $key" }
        set $key $raw
    }
    set i1 [numbers $index_1]
    set i2 [numbers $index_2]
    set rows {}
    foreach r [regexp -all -inline {"[^"]*"} $values] { lappend rows [numbers $r] }
    if {[llength $rows] != [llength $i1] || [llength [lindex $rows 0]] != [llength $i2]} {
        error "liberty: table of [llength $rows] rows for [llength $i1] x [llength $i2] indices"
    }
    lassign [template_vars $path $template] v1 v2
    if {$v1 eq "input_net_transition" && $v2 eq "total_output_net_capacitance"} {
        return [list $i1 $i2 $rows]
    }
    if {$v2 eq "input_net_transition" && $v1 eq "total_output_net_capacitance"} {
        set cols {}
        for {set j 0} {$j < [llength $i2]} {incr j} { lappend cols [lmap r $rows {lindex $r $j}] }
        return [list $i2 $i1 $cols]
    }
    error "liberty: template $template has axes $v1, $v2"
}

proc liberty::arc {path cell pin related type} {
    foreach g [groups [cell_body $path $cell]] {
        lassign $g gtype gargs body
        if {$gtype ne "pin" || [lindex $gargs 0] ne $pin} continue
        foreach t [groups $body] {
            if {[lindex $t 0] ne "timing"} continue
            set a [simple_attrs [lindex $t 2]]
            if {[dict get $a related_pin] ne $related || [dict get $a timing_type] ne $type} continue
            set out [dict create]
            foreach tab [groups [lindex $t 2]] {
                lassign $tab ttype targs tbody
                if {$ttype in {cell_rise cell_fall}} { dict set out $ttype [table $path [lindex $targs 0] $tbody] }
            }
            foreach k {cell_rise cell_fall} {
                if {![dict exists $out $k]} { error "liberty: $cell $related -> $pin ($type) has no $k" }
            }
            return $out
        }
    }
    error "liberty: $cell has no arc $related -> $pin of type $type in [file tail $path]"
}

proc liberty::clock_arc {path cell} {
    set pins [dict get [liberty::cell $path $cell] pins]
    set clk ""
    dict for {p info} $pins { if {[dict get $info clock]} { set clk $p } }
    if {$clk eq ""} { error "liberty: $cell has no clock pin in [file tail $path]" }
    dict for {p info} $pins {
        if {[dict get $info dir] ne "output"} continue
        if {![catch {arc $path $cell $p $clk rising_edge} a]} { return [list $clk $p $a] }
    }
    error "liberty: $cell has no output with a rising_edge arc from $clk in [file tail $path]"
}

proc liberty::index {tab axis k} {
    set list [lindex $tab [expr {$axis eq "index_1" ? 0 : 1}]]
    if {$k < 0 || $k >= [llength $list]} { error "liberty: no point $k on $axis ([llength $list] points)" }
    return [lindex $list $k]
}

# The segment of a sorted axis that x falls in (or the end segment x lies beyond): index of its lower point.
proc liberty::segment {axis x} {
    set n [llength $axis]
    for {set k 0} {$k < $n - 2} {incr k} {
        if {$x < [lindex $axis [expr {$k + 1}]]} break
    }
    return $k
}

proc liberty::lookup {tab slew load} {
    lassign $tab i1 i2 rows
    set a [segment $i1 $slew]
    set b [segment $i2 $load]
    set x0 [lindex $i1 $a]; set x1 [lindex $i1 [expr {$a + 1}]]
    set y0 [lindex $i2 $b]; set y1 [lindex $i2 [expr {$b + 1}]]
    set u [expr {($slew - $x0) / double($x1 - $x0)}]
    set v [expr {($load - $y0) / double($y1 - $y0)}]
    set f00 [lindex $rows $a $b]
    set f01 [lindex $rows $a [expr {$b + 1}]]
    set f10 [lindex $rows [expr {$a + 1}] $b]
    set f11 [lindex $rows [expr {$a + 1}] [expr {$b + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01 + $u * (1 - $v) * $f10 + $u * $v * $f11}]
}

# --- logic and leakage ----------------------------------------------------------------------------------------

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
