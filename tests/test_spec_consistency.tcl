# test_spec_consistency.tcl: the spec tables hold together, revise a limit only by the rule, every bench they name and
# every block folder follows the conventions of flow/cells.tcl, and every result file was made as its name says. The
# brief's figures and every other limit are held to their record (spec/limits.tsv) by tests/test_spec_limits.tcl.
# Run:  tclsh tests/test_spec_consistency.tcl        (a step of make test)
# Prints one VERDICT line per check group and the reasons of every miss; exits 1 on any miss.
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top flow verdict.tcl]
source [file join $top flow cells.tcl]


set test_name spec_consistency
source [file join $top tests lib.tcl]

proc same_number {a b} {
    if {$a eq "" || $b eq ""} { return [expr {$a eq $b}] }
    return [expr {[verdict::is_number $a] && [verdict::is_number $b] && abs($a - $b) <= 1e-12 * max(abs($a), abs($b))}]
}

# The revision rule on one row: a revised limit (rev_*) needs a written reason and an existing brief limit beside
# it, and moves by a factor of 2 at most (6 dB on dB rows, 10 degrees on phase rows).
proc revision_errors {row} {
    set id [dict get $row id]
    set unit [dict get $row unit]
    set revised 0
    set errs {}
    foreach side {min max} {
        set b [dict get $row brief_$side]
        set r [dict get $row rev_$side]
        if {$r eq ""} continue
        set revised 1
        if {![verdict::is_number $r]} { lappend errs "$id: rev_$side '$r' is not a number"; continue }
        if {$b eq ""} { lappend errs "$id: rev_$side given but no brief_$side: a revision must keep the brief's figure"; continue }
        if {$unit eq "dB"} {
            if {abs($r - $b) > 6} { lappend errs "$id: rev_$side $r moves $b by more than 6 dB" }
        } elseif {$unit in {deg degree degrees}} {
            if {abs($r - $b) > 10} { lappend errs "$id: rev_$side $r moves $b by more than 10 degrees" }
        } elseif {$b == 0 || $r / double($b) < 0.5 || $r / double($b) > 2} {
            lappend errs "$id: rev_$side $r is more than a factor of 2 from $b"
        }
    }
    if {$revised && [string trim [dict get $row reason]] eq ""} { lappend errs "$id: revised without a written reason" }
    if {!$revised && [string trim [dict get $row reason]] ne ""} { lappend errs "$id: a reason but no revised limit" }
    return $errs
}

# A limit changes once: over the committed versions of spec/spec.tsv and the working copy, each row has at most one
# distinct revision (rev_min, rev_max), and wherever it is revised the brief figure beside it is the current one.
proc history_errors {} {
    global top
    set versions [lmap v [committed_versions $top spec/spec.tsv [file join $top build test spec_consistency]] {lindex $v 1}]
    lappend versions [spec::path spec.tsv]
    set current [dict create]
    foreach r [spec::rows] { dict set current [dict get $r id] $r }
    set revs [dict create]
    set errs {}
    foreach f $versions {
        foreach r [spec::read_tsv $f] {
            set id [dict get $r id]
            foreach k {rev_min rev_max brief_min brief_max} { if {![dict exists $r $k]} { dict set r $k "" } }
            set rev [list [dict get $r rev_min] [dict get $r rev_max]]
            if {$rev eq {{} {}}} continue
            if {![dict exists $revs $id] || $rev ni [dict get $revs $id]} { dict lappend revs $id $rev }
            if {[dict exists $current $id]} {
                foreach k {brief_min brief_max} {
                    if {![same_number [dict get $r $k] [dict get $current $id $k]]} {
                        lappend errs "$id: $k was '[dict get $r $k]' beside a revision in [file tail $f], now\
                            '[dict get $current $id $k]': the brief's figure must be kept"
                    }
                }
            }
        }
    }
    dict for {id list} $revs {
        if {[llength $list] > 1} { lappend errs "$id: limit revised [llength $list] times ([join [lmap x $list {verdict::limit_text {*}$x {}}] {; }]): once only" }
    }
    return $errs
}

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
    foreach k {brief_min brief_max rev_min rev_max} {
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


set errs {}
foreach r $rows { lappend errs {*}[revision_errors $r] }
lappend errs {*}[history_errors]
group revisions $errs

# The rule must bite: made-up rows that break it are flagged, rows that keep it are not.
set base [dict create id case unit uA brief_min "" brief_max 10 rev_min "" rev_max "" reason ""]
set errs {}
foreach {unit bmax rmax reason want} {
    uA  10  20   "why"  0
    uA  10  21   "why"  1
    uA  10  4.9  "why"  1
    uA  10  15   ""     1
    uA  ""  ""   "why"  1
    dB  1.5 7.5  "why"  0
    dB  1.5 7.6  "why"  1
    deg 45  55   "why"  0
    deg 45  56   "why"  1
    uA  0   1    "why"  1
} {
    set r [dict merge $base [dict create unit $unit brief_max $bmax rev_max $rmax reason $reason]]
    if {$bmax eq ""} { dict set r rev_max "" }
    set got [expr {[llength [revision_errors $r]] > 0}]
    if {$got != $want} { lappend errs "revision rule: $unit brief $bmax -> $rmax reason '$reason' flagged=$got, want $want" }
}
group revision_rule_cases $errs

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

puts "test_spec_consistency: [expr {$misses ? "$misses miss(es)" : "all checks pass"}]"
exit [expr {$misses > 0}]
