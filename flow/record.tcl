# record.tcl: the two committed records beside the spec table, read and checked here.
#   spec/misses.tsv   the known misses: a figure that misses its row's limit, listed with its figure, reason and the
#                     run that measured it (and, for a row judged out of reach, the three attempts). make verdicts
#                     fails on any miss not listed here; a listed one is printed as such and does not fail it.
#   spec/unbuilt.tsv  what the specification asks for that is not built yet (cells, views, checks, documents, planted
#                     faults, surviving mutations), each with the test that it exists (built_when) and its reason.
# Both feed the one unmet list (flow/unmet.tcl). Sourced by verdict.tcl.
#   record::misses ?FILE?           -> entries of the misses record (dicts: the header's keys)
#   record::misses_errors ENTRIES   -> what is wrong with them (unknown row, view or corner, a figure that meets its
#                                      limit, no reason or run, out of reach without three attempts, duplicates)
#   record::lookup ENTRIES ID VIEW CORNER ?SEED?  -> the entry of that miss, or {} (SEED '-': the fixed run)
#   record::past ROW VALUE          -> how far VALUE lies outside ROW's limit (0 inside)
#   record::worse ROW ENTRY VALUE   -> 1 when VALUE misses by more than the entry's recorded figure does
#   record::unbuilt ?FILE?          -> entries of the unbuilt record; unbuilt_errors ENTRIES: what is wrong with them
#   record::built ENTRY             -> 1 when its built_when test holds (harmless counts as built)
#   record::open_items ENTRIES      -> the entries not built yet (the unmet list's)
source [file join [file dirname [info script]] cells.tcl]

namespace eval record {
    # the files the scripts read; -misses FILE (verdict.tcl, unmet.tcl) points misses_file elsewhere for a test
    variable misses_file [spec::path misses.tsv]
    variable misses_columns {id view corner seed figure state reason run attempts}
    variable unbuilt_columns {item kind block what built_when reason}
    variable states {miss out-of-reach}
    variable kinds {cell layout view check document fault survivor}
    # a listed miss may read this much further outside its limit than its recorded figure before it counts as worse.
    # The same tools on the same sources give the same figure, but for the extracted vga: Magic's extraction of it
    # differs from run to run (docs/flow-traps.md), and vga_range's excess moved 3.8 % between two full runs
    variable worse_tolerance 0.10
}

# A record is whole: its header, then lines of exactly the header's cells (an empty cell is still a tab), and a
# final newline. A file cut short mostly ends inside a line, which then lacks its last cells or its newline.
proc record::read_checked {path columns} {
    if {![file exists $path]} { error "no record [files::rel $path]" }
    set fh [open $path r]
    set data [read $fh]
    close $fh
    if {$data ne "" && [string index $data end] ne "\n"} { error "[files::rel $path]: no newline at its end (cut short?)" }
    set header {}
    set n 0
    foreach line [split $data \n] {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set cells [split $line \t]
        if {$header eq ""} {
            set header $cells
            if {$header ne $columns} { error "[files::rel $path]: header '[join $header { }]', want '[join $columns { }]'" }
            continue
        }
        if {[llength $cells] != [llength $columns]} {
            error "[files::rel $path]:$n: [llength $cells] cells, want [llength $columns] (cut short or garbled?)"
        }
    }
    if {$header eq ""} { error "[files::rel $path]: header '', want '[join $columns { }]'" }
    return [spec::read_tsv $path]
}

proc record::misses {{path ""}} {
    variable misses_file
    variable misses_columns
    if {$path eq ""} { set path $misses_file }
    return [read_checked $path $misses_columns]
}

proc record::unbuilt {{path ""}} {
    variable unbuilt_columns
    if {$path eq ""} { set path $::cells::unbuilt_file }
    return [read_checked $path $unbuilt_columns]
}

proc record::is_number {v} {
    return [expr {[string is double -strict $v] && ![regexp -nocase {nan|inf} $v]}]
}

proc record::past {row value} {
    set lo [dict get $row lo]
    set hi [dict get $row hi]
    set d 0.0
    if {$lo ne "" && $value < $lo} { set d [expr {$lo - $value}] }
    if {$hi ne "" && $value > $hi} { set d [expr {max($d, $value - $hi)}] }
    return $d
}

proc record::worse {row entry value} {
    variable worse_tolerance
    set recorded [past $row [dict get $entry figure]]
    return [expr {[past $row $value] > $recorded * (1 + $worse_tolerance) + 1e-12}]
}

proc record::lookup {entries id view corner {seed -}} {
    foreach e $entries {
        if {[dict get $e id] eq $id && [dict get $e view] eq $view && [dict get $e corner] eq $corner &&
            [dict get $e seed] eq $seed} { return $e }
    }
    return {}
}

# An entry's attempts: the text split at ' | ' (each "what was tried: the figure it gave").
proc record::attempts {entry} {
    set text [string trim [dict get $entry attempts]]
    if {$text eq ""} { return {} }
    return [lmap a [split [string map [list " | " \x1f] $text] \x1f] {string trim $a}]
}

proc record::misses_errors {entries} {
    variable states
    set rows [dict create]
    foreach r [spec::rows] { dict set rows [dict get $r id] $r }
    set errs {}
    set seen {}
    foreach e $entries {
        set id [dict get $e id]
        set where "misses: $id [dict get $e view]/[dict get $e corner] seed [dict get $e seed]"
        if {![dict exists $rows $id]} { lappend errs "$where: no row '$id' in spec/spec.tsv"; continue }
        set row [dict get $rows $id]
        if {[dict get $row kind] eq "stretch"} { lappend errs "$where: a stretch row is a goal, never a miss" }
        if {[dict get $e view] ni [spec::row_views $row]} { lappend errs "$where: the row is not judged on view '[dict get $e view]'" }
        if {[dict get $e corner] ni [spec::row_corners $row]} { lappend errs "$where: the row has no corner '[dict get $e corner]'" }
        set seed [dict get $e seed]
        if {$seed ne "-"} {
            set mc [expr {![catch {cells::bench [dict get $row bench]} info] && [dict get $info mc]}]
            if {![string is integer -strict $seed]} {
                lappend errs "$where: seed '$seed' is neither '-' (the fixed run) nor a whole number"
            } elseif {!$mc} {
                lappend errs "$where: a seed for a row whose bench is not a Monte Carlo bench"
            } elseif {$seed == [spec::cond mc_seed]} {
                lappend errs "$where: seed $seed is the fixed seed (mc_seed): write '-'"
            }
        }
        set fig [dict get $e figure]
        if {![is_number $fig]} {
            lappend errs "$where: figure '$fig' is not a number"
        } elseif {[past $row $fig] == 0} {
            lappend errs "$where: figure $fig meets the row's limit: not a miss"
        }
        if {[dict get $e state] ni $states} { lappend errs "$where: state '[dict get $e state]' ([join $states {, }])" }
        foreach k {reason run} {
            if {[string trim [dict get $e $k]] eq ""} { lappend errs "$where: no $k" }
        }
        set n [llength [attempts $e]]
        if {[dict get $e state] eq "out-of-reach" && $n < 3} {
            lappend errs "$where: judged out of reach with $n recorded attempt(s): three are needed"
        }
        set key [list $id [dict get $e view] [dict get $e corner] $seed]
        if {$key in $seen} { lappend errs "$where: listed twice" }
        lappend seen $key
    }
    return $errs
}

proc record::built {entry} {
    if {[catch {cells::built_when [dict get $entry built_when]} built]} { error "unbuilt: [dict get $entry item]: $built" }
    return $built
}

proc record::unbuilt_errors {entries} {
    variable kinds
    set errs {}
    set seen {}
    foreach e $entries {
        set item [dict get $e item]
        if {$item in $seen} { lappend errs "unbuilt: $item listed twice" }
        lappend seen $item
        if {[dict get $e kind] ni $kinds} { lappend errs "unbuilt: $item: kind '[dict get $e kind]' ([join $kinds {, }])" }
        foreach k {block what reason} {
            if {[string trim [dict get $e $k]] eq ""} { lappend errs "unbuilt: $item: no $k" }
        }
        if {[dict get $e built_when] eq "harmless" && [dict get $e kind] ne "survivor"} {
            lappend errs "unbuilt: $item: only a surviving mutation may be judged harmless"
        }
        if {[dict get $e kind] eq "view"} {
            if {![regexp {^([^.]+)\.([^.]+)$} $item -> who view]} {
                lappend errs "unbuilt: $item: a view's item is <block>.<view> or <bench>.<view>"
            } elseif {$view eq "pex" && $who ni [cells::names] && $who ni [cells::benches]} {
                lappend errs "unbuilt: $item: $who is no block and no bench"
            }
        }
        if {[catch {built $e} err]} { lappend errs $err }
    }
    return $errs
}

proc record::open_items {entries} {
    return [lmap e $entries {if {[built $e]} continue else {set e}}]
}

proc record::harmless {entries} {
    return [lmap e $entries {if {[dict get $e built_when] eq "harmless"} {set e} else continue}]
}
