# test_spec_consistency.tcl: the spec tables hold together, every bench they name and every block folder follows the
# conventions of flow/cells.tcl, and every result file was made as its name says. Every limit is held to the one first
# recorded for it (spec/limits.tsv) by tests/test_spec_limits.tcl; the records of known misses and of what is not
# built yet are checked by tests/test_records.tcl.
# Run:  tclsh tests/test_spec_consistency.tcl        (a step of make test)
# Prints one VERDICT line per check group and the reasons of every miss; exits 1 on any miss.
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top flow verdict.tcl]
source [file join $top flow cells.tcl]


set test_name spec_consistency
source [file join $top tests lib.tcl]

# Every result file under DIR/<view>/<bench>/<corner>.txt against the corner table; returns the misses.
proc result_header_errors {dir} {
    set errs {}
    foreach path [lsort [glob -nocomplain -directory $dir */*/*.txt]] {
        set parts [file split $path]
        lassign [lrange $parts end-2 end] view bench name
        set corner [file rootname $name]
        if {[catch {spec::read_result $path} res]} { lappend errs "[verdict::show_path $path]: $res"; continue }
        foreach e [verdict::header_errors $res $view $bench $corner] { lappend errs "[verdict::show_path $path]: $e" }
    }
    return $errs
}

set rows [spec::rows]
set corner_ids [lmap c [spec::corners] {dict get $c id}]

set errs {}
set ids {}
foreach r $rows {
    set id [dict get $r id]
    if {$id in $ids} { lappend errs "$id: duplicate id" }
    lappend ids $id
    if {[dict get $r kind] ni {binding stretch derived xcheck}} { lappend errs "$id: kind '[dict get $r kind]'" }
    if {[dict get $r unit] eq ""} { lappend errs "$id: no unit" }
    set views [spec::row_views $r]
    if {![llength $views]} { lappend errs "$id: no view" }
    foreach v $views { if {$v ni {sch pex}} { lappend errs "$id: view '$v' (sch, pex)" } }
    if {[dict get $r lo] eq "" && [dict get $r hi] eq ""} { lappend errs "$id: no limit" }
    foreach k {min max} {
        set v [dict get $r $k]
        if {$v ne "" && ![verdict::is_number $v]} { lappend errs "$id: $k '$v' is not a number" }
    }
    if {[verdict::is_number [dict get $r lo]] && [verdict::is_number [dict get $r hi]] && [dict get $r lo] > [dict get $r hi]} {
        lappend errs "$id: limit lo [dict get $r lo] above hi [dict get $r hi]"
    }
}
group rows $errs

set errs {}
foreach r $rows {
    foreach c [spec::row_corners $r] {
        if {$c ni $corner_ids} { lappend errs "[dict get $r id]: corner '$c' not in spec/corners.tsv" }
    }
}
foreach c [spec::corners] {
    foreach k {temp vdd} {
        if {![verdict::is_number [dict get $c $k]]} { lappend errs "corner [dict get $c id]: $k '[dict get $c $k]'" }
    }
}
group corners $errs

set errs {}
foreach r $rows {
    set bench [dict get $r bench]
    if {$bench in {- ""}} continue
    if {[catch {cells::bench $bench} err]} { lappend errs "[dict get $r id]: $err" }
    if {[dict get $r measure] in {- ""}} { lappend errs "[dict get $r id]: bench $bench but no measure name" }
}
group benches $errs

# spec/feeds.tsv: each line names a binding row, a row with a bench, and a figure that bench writes (a measure of
# one of its rows or one of its extras)
set errs {}
if {[file exists [spec::path feeds.tsv]]} {
    foreach f [spec::read_tsv [spec::path feeds.tsv]] {
        set b [lsearch -inline -index 1 [lmap r $rows {list x [dict get $r id] [dict get $r kind]}] [dict get $f binding]]
        if {[lindex $b 2] ne "binding"} { lappend errs "feeds: [dict get $f binding] is not a binding row" }
        if {[catch {spec::row [dict get $f row]} row]} { lappend errs "feeds: no row [dict get $f row]"; continue }
        set bench [dict get $row bench]
        if {[catch {cells::bench $bench} info]} { lappend errs "feeds: row [dict get $f row] has no bench"; continue }
        set written [concat [dict get $info extras] [lmap r $rows {
            if {[dict get $r bench] eq $bench} {dict get $r measure} else continue}]]
        if {[dict get $f figure] ni $written} {
            lappend errs "feeds: $bench writes no figure [dict get $f figure] (row [dict get $f row])"
        }
    }
}
group feeds $errs

# The block folders keep the conventions discovery relies on (flow/cells.tcl): each is a schematic cell (with its
# symbol and committed netlist view), a digital block (its RTL), a library or a folder of kit-cell benches only; every other .tcl is a bench script
# or signoff.tcl; benches are named tb_<block>_<analysis>; and make's lists can be written.
set errs {}
foreach name [cells::names] {
    set dir [cells::path $name]
    # a folder of benches whose DUT is a kit cell needs no view of its own (flow/cells.tcl)
    set kit_only [expr {[llength [glob -nocomplain -directory $dir *.spice]] > 0}]
    foreach deck [glob -nocomplain -directory $dir *.spice] {
        set b [file rootname [file tail $deck]]
        if {[catch {cells::bench $b} info] || [dict get $info kit_cell] eq ""} { set kit_only 0 }
    }
    if {![cells::is_schematic $name] && ![cells::is_digital $name] && $name ni [cells::libraries] && !$kit_only} {
        lappend errs "cells/$name/: neither $name.sch, $name.v nor $name.tcl: not a cell, a digital block nor a library"
        continue
    }
    if {[cells::is_schematic $name]} {
        foreach ext {sym spice} {
            if {![cells::has $name $ext]} { lappend errs "cells/$name/: no $name.$ext beside $name.sch" }
        }
    }
    foreach f [glob -nocomplain -tails -directory $dir *.tcl] {
        set base [file rootname $f]
        # <name>_sch.tcl: the generator of a generated schematic (flow/schgen.tcl), checked by netlist-check
        if {$base ni [list $name signoff ${name}_sch] && ![file exists [file join $dir $base.spice]] &&
            !([cells::is_digital $name] && [file exists [file join $dir $base.v]])} {
            lappend errs "cells/$name/$f: a bench script without its deck $base.spice (or, in a digital block, $base.v)"
        }
    }
}
if {[catch {cells::make_text} err]} { lappend errs $err }
foreach b [cells::benches] {
    if {![string match tb_[cells::bench_block $b]_?* $b]} {
        lappend errs "bench $b in cells/[cells::bench_block $b]/ is not named tb_[cells::bench_block $b]_<analysis>"
    }
}
group cells $errs


group result_headers [result_header_errors [file join $top build results]]

# The header check must bite: a case made at 27 C but named ss_hot (125 C) is flagged; a right one is not.
set errs {}
set wrong [result_header_errors [file join $top tests cases spec_wrong_temp]]
if {![llength $wrong] || ![string match *temp=27* [join $wrong]]} {
    lappend errs "tests/cases/spec_wrong_temp: wrong temp not flagged ([join $wrong {; }])"
}
set good [result_header_errors [file join $top tests cases spec_good]]
if {[llength $good]} { lappend errs "tests/cases/spec_good flagged: [join $good {; }]" }
if {![llength [glob -nocomplain -directory [file join $top tests cases spec_good] */*/*.txt]]} {
    lappend errs "tests/cases/spec_good: no case file"
}
group result_header_cases $errs

# The commit a result names stays the hash as written, also where the hash reads as a number (digits and one e, or
# digits alone with a leading zero), clean and dirty.
set errs {}
foreach hash {26e5595112 0123456789 b7c14a5d3e} {
    foreach {changed want} [list "" $hash " M flow/x.tcl" "$hash-dirty"] {
        set got [files::commit_text $hash $changed]
        if {$got ne $want} { lappend errs "commit_text $hash '$changed': '$got', want '$want'" }
    }
}
group commit_text $errs

puts "test_spec_consistency: [expr {$misses ? "$misses miss(es)" : "all checks pass"}]"
exit [expr {$misses > 0}]
