# spec.tcl: readers of the spec tables (spec/spec.tsv, spec/corners.tsv, spec/conditions.tsv) and of result files.
# Every bench, verdict, datasheet and test reads limits, corners and conditions through these procs only.
#   source [file join $top flow spec.tcl]
#   spec::rows                -> list of row dicts (keys: the header of spec.tsv, plus lo / hi = its min / max)
#   spec::row ID              -> one row dict
#   spec::corners             -> list of corner dicts (id fet rc temp vdd note)
#   spec::corner ID           -> one corner dict
#   spec::cond NAME           -> value of a bench condition
#   spec::row_corners ROW     -> corner ids a row applies to ('all' expanded)
#   spec::view_corners ROW VIEW -> those a view runs and judges (CI: the extracted view at ci_pex_corners only)
#   spec::read_result FILE    -> dict of key value pairs of a result file
namespace eval spec {
    variable top [file normalize [file join [file dirname [info script]] ..]]
}

# A TSV table: '#' lines are comments, the first other line is the header. Empty cells stay empty strings.
proc spec::read_tsv {path} {
    set fh [open $path r]
    set header {}
    set out {}
    foreach line [split [read $fh] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set cells [split $line \t]
        if {$header eq ""} { set header $cells; continue }
        if {[llength $cells] > [llength $header]} {
            close $fh
            error "$path: more cells than header columns in: $line"
        }
        set row {}
        foreach k $header v [lrange [concat $cells [lrepeat [llength $header] ""]] 0 [expr {[llength $header]-1}]] {
            dict set row $k [string trim $v]
        }
        lappend out $row
    }
    close $fh
    return $out
}

proc spec::path {name} {
    variable top
    return [file join $top spec $name]
}

# The rows with their one limit as lo / hi (the min / max columns: a limit never changes once set).
proc spec::rows {} {
    set out {}
    foreach r [read_tsv [path spec.tsv]] {
        dict set r lo [dict get $r min]
        dict set r hi [dict get $r max]
        lappend out $r
    }
    return $out
}

proc spec::row {id} {
    foreach r [rows] { if {[dict get $r id] eq $id} { return $r } }
    error "spec: no row '$id'"
}

proc spec::corners {} { return [read_tsv [path corners.tsv]] }

proc spec::corner {id} {
    foreach c [corners] { if {[dict get $c id] eq $id} { return $c } }
    error "spec: no corner '$id'"
}

proc spec::cond {name} {
    foreach c [read_tsv [path conditions.tsv]] {
        if {[dict get $c name] eq $name} { return [dict get $c value] }
    }
    error "spec: no condition '$name'"
}

proc spec::row_corners {row} {
    set cs [dict get $row corners]
    if {$cs eq "all"} {
        set ids {}
        foreach c [corners] { lappend ids [dict get $c id] }
        return $ids
    }
    return [split $cs ,]
}

proc spec::row_views {row} { return [split [dict get $row views] ,] }

# The corners a row is run and judged at in one view. make runs every corner of the row (the full form); CI (the
# environment variable CI set, as .ci/run sets it) runs the extracted view at the corners of ci_pex_corners of
# spec/conditions.tsv only (the short form: an extracted netlist costs 10 to 50 times its schematic).
proc spec::view_corners {row view} {
    set cs [row_corners $row]
    if {$view ne "pex" || ![short_form]} { return $cs }
    set ci [split [cond ci_pex_corners] ,]
    return [lmap c $cs {if {$c in $ci} {set c} else continue}]
}

proc spec::short_form {} { return [expr {[info exists ::env(CI)] && $::env(CI) ni {"" 0 false}}] }

proc spec::read_result {path} {
    set fh [open $path r]
    set d {}
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        # the rest of the line as written: a value such as \$PDK_ROOT/... is text, not a Tcl list
        regexp {^(\S+)\s*(.*)$} $line - key value
        dict set d $key $value
    }
    close $fh
    return $d
}
