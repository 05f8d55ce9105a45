# liberty.tcl: reads what the flow needs from a kit Liberty file, in Tcl, with no timing tool in between: the
# library's thresholds and nominal conditions, a cell's pins, and the delay tables of a timing arc, interpolated the
# way a timing tool does (bilinear inside the table, linear from the last two points outside it).
#   source [file join $top flow liberty.tcl]
#   liberty::attr FILE NAME                  -> a simple attribute of the library group (before its first cell)
#   liberty::arc FILE CELL PIN RELATED TYPE  -> dict cell_rise / cell_fall (each {index_1 index_2 values}, index_1 the
#                                               input transition and index_2 the output load, as the table's template
#                                               says), for the timing group of PIN with related_pin RELATED and
#                                               timing_type TYPE
#   liberty::pins FILE CELL                  -> dict pin -> {direction clock} (clock 1 for the cell's clock pin)
#   liberty::clock_arc FILE CELL             -> {clock output arc}: a flop's clock pin, the output its rising-edge arc
#                                               drives, and that arc (as liberty::arc)
#   liberty::lookup TABLE SLEW LOAD          -> the table's value at that point
#   liberty::index TABLE AXIS K              -> the K-th (from 0) value of axis index_1 or index_2
# Numbers are in the library's own units (time_unit, capacitive_load_unit); attr returns them as written.
namespace eval liberty {
    variable text_cache [dict create]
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

# The groups directly inside TEXT: a list of {type args body}. Comments and quoted strings hold no braces in the kit
# Liberty files, so counting braces is enough to find where each group ends.
proc liberty::groups {text} {
    set out {}
    set pos 0
    set n [string length $text]
    while {[regexp -start $pos -indices {([A-Za-z_][A-Za-z0-9_]*)\s*\(([^)]*)\)\s*\{} $text all type args]} {
        set open [lindex $all 1]
        set depth 1
        set i [expr {$open + 1}]
        while {$depth > 0} {
            set a [string first "\{" $text $i]
            set b [string first "\}" $text $i]
            if {$b < 0} { error "liberty: a group opened at $open is never closed" }
            if {$a >= 0 && $a < $b} { incr depth; set i [expr {$a + 1}] } else { incr depth -1; set i [expr {$b + 1}] }
        }
        lappend out [list [string range $text {*}$type] [string trim [string range $text {*}$args] " \""] \
            [string range $text [expr {$open + 1}] [expr {$i - 2}]]]
        set pos $i
        if {$pos >= $n} break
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

proc liberty::cell_body {path cell} {
    set text [text $path]
    set at [string first "cell (\"$cell\")" $text]
    if {$at < 0} { error "liberty: no cell $cell in [file tail $path]" }
    set g [lindex [groups [string range $text $at end]] 0]
    return [lindex $g 2]
}

# The template of a table: which axis is the input transition and which the load.
proc liberty::template_vars {path name} {
    set text [text $path]
    set at [string first "lu_table_template (\"$name\")" $text]
    if {$at < 0} { set at [string first "lu_table_template ($name)" $text] }
    if {$at < 0} { error "liberty: no lu_table_template $name in [file tail $path]" }
    set a [simple_attrs [lindex [groups [string range $text $at end]] 0 2]]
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

proc liberty::pins {path cell} {
    set out [dict create]
    foreach g [groups [cell_body $path $cell]] {
        lassign $g type name body
        if {$type ne "pin"} continue
        set a [simple_attrs $body]
        dict set out $name [list [dict get $a direction] [expr {[dict exists $a clock] && [dict get $a clock] eq "true"}]]
    }
    return $out
}

proc liberty::arc {path cell pin related type} {
    foreach g [groups [cell_body $path $cell]] {
        lassign $g gtype gname body
        if {$gtype ne "pin" || $gname ne $pin} continue
        foreach t [groups $body] {
            if {[lindex $t 0] ne "timing"} continue
            set a [simple_attrs [lindex $t 2]]
            if {[dict get $a related_pin] ne $related || [dict get $a timing_type] ne $type} continue
            set out [dict create]
            foreach tab [groups [lindex $t 2]] {
                lassign $tab ttype template tbody
                if {$ttype in {cell_rise cell_fall}} { dict set out $ttype [table $path $template $tbody] }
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
    set pins [pins $path $cell]
    set clk ""
    dict for {p info} $pins { if {[lindex $info 1]} { set clk $p } }
    if {$clk eq ""} { error "liberty: $cell has no clock pin in [file tail $path]" }
    dict for {p info} $pins {
        if {[lindex $info 0] ne "output"} continue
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
