# test_spec_limits.tcl: every limit of spec/spec.tsv held against the committed record spec/limits.tsv.
# Binding and stretch rows are frozen (limits, revision, unit, kind, corners); a derived or xcheck row keeps the
# limit it was first given (brief_*) and may take one revision (rev_*), which the record then carries; no row
# leaves the table and none enters it unrecorded. The record's own history (every committed version of
# spec/limits.tsv) is held to the same rules, so editing the record to loosen a limit is caught too.
#   tclsh tests/test_spec_limits.tcl        (a step of make test)
# One VERDICT line per group (tests/lib.tcl); exits 1 on any miss. The made-up cases at the end prove each rule bites.
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top flow spec.tcl]
set test_name spec_limits
source [file join $top tests lib.tcl]

namespace eval limits {
    variable frozen {binding stretch}
}

# derived and xcheck rows follow the same rule (one revision); moving a row between them changes no limit
proc limits::kind_class {kind} { expr {$kind in {derived xcheck} ? "derived" : $kind} }

proc limits::same {a b} {
    if {$a eq $b} { return 1 }
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {abs($a - $b) <= 1e-12 * max(abs($a), abs($b))}]
    }
    return 0
}

# rows: list of row dicts -> dict id -> row
proc limits::by_id {rows} {
    set out [dict create]
    foreach r $rows { dict set out [dict get $r id] $r }
    return $out
}

# The errors of a table (spec rows) against a record (rows of spec/limits.tsv). `what` names the table in messages.
# With allow_new a row the record lacks is no error: that is how a later version of the record is held to an older
# one (rows are added over time, never changed against the rules or dropped).
proc limits::errors {table record {what spec.tsv} {allow_new 0}} {
    variable frozen
    set t [by_id $table]
    set rec [by_id $record]
    set errs {}
    dict for {id r} $t {
        if {![dict exists $rec $id]} {
            if {!$allow_new} { lappend errs "$id: in $what but not in the record spec/limits.tsv" }
            continue
        }
        set w [dict get $rec $id]
        set kind [dict get $w kind]
        if {[kind_class [dict get $r kind]] ne [kind_class $kind]} {
            lappend errs "$id: kind '[dict get $r kind]' in $what, recorded '$kind'"
        }
        if {[dict get $r unit] ne [dict get $w unit]} { lappend errs "$id: unit '[dict get $r unit]' in $what, recorded '[dict get $w unit]'" }
        if {$kind in $frozen} {
            foreach k {brief_min brief_max rev_min rev_max corners} {
                if {![same [dict get $r $k] [dict get $w $k]]} {
                    lappend errs "$id ($kind): $k '[dict get $r $k]' in $what, recorded '[dict get $w $k]': a $kind limit is frozen"
                }
            }
            continue
        }
        foreach k {brief_min brief_max} {
            if {![same [dict get $r $k] [dict get $w $k]]} {
                lappend errs "$id: $k '[dict get $r $k]' in $what, recorded '[dict get $w $k]': the first limit stays; revise it by rev_*"
            }
        }
        set rrev [list [dict get $w rev_min] [dict get $w rev_max]]
        set trev [list [dict get $r rev_min] [dict get $r rev_max]]
        if {$rrev ne {{} {}} && !([same [lindex $trev 0] [lindex $rrev 0]] && [same [lindex $trev 1] [lindex $rrev 1]])} {
            lappend errs "$id: revision {$trev} in $what, recorded {$rrev}: a derived limit is revised once"
        }
    }
    dict for {id w} $rec {
        if {![dict exists $t $id]} { lappend errs "$id: recorded but gone from $what: a limit may not be dropped" }
    }
    return $errs
}

set table [spec::read_tsv [spec::path spec.tsv]]
set record_path [spec::path limits.tsv]
set record [spec::read_tsv $record_path]
group table_vs_record [limits::errors $table $record]

# The record's committed versions, oldest first, then the working copy.
set errs {}
set versions {}
foreach v [committed_versions $top spec/limits.tsv [file join $top build test spec_limits]] {
    lappend versions [list [lindex $v 0] [spec::read_tsv [lindex $v 1]]]
}
lappend versions [list "the working copy" $record]
# every version against every later one: a revision changed and changed back is caught too. Later means descended
# from it: branches merged since hold versions side by side (one branch's record lacks the other's new rows until
# the merge), and a version of one is no later record of the other; every version is held to the merge and to the
# working copy.
for {set i 0} {$i < [llength $versions] - 1} {incr i} {
    lassign [lindex $versions $i] label older
    foreach later [lrange $versions [expr {$i + 1}] end] {
        lassign $later later_label newer
        if {$later_label ne "the working copy" && ![descends $top $label $later_label]} continue
        lappend errs {*}[limits::errors $newer $older "a later record than $label" 1]
    }
}
group record_history [lsort -unique $errs]

# The rules must bite: made-up rows against a made-up record.
proc row {id kind args} {
    dict merge [dict create id $id kind $kind unit dB brief_min "" brief_max 1.5 rev_min "" rev_max "" corners all] $args
}
set rec [list [row b binding] [row d derived] [row r derived rev_max 2.0] [row s stretch brief_max 36]]
set errs {}
foreach {name tbl want} [list \
    untouched        [list [row b binding] [row d derived] [row r derived rev_max 2.0] [row s stretch brief_max 36]] 0 \
    binding_moved    [list [row b binding brief_max 1.6] [row d derived] [row r derived rev_max 2.0] [row s stretch brief_max 36]] 1 \
    binding_revised  [list [row b binding rev_max 3] [row d derived] [row r derived rev_max 2.0] [row s stretch brief_max 36]] 1 \
    binding_corners  [list [row b binding corners tt] [row d derived] [row r derived rev_max 2.0] [row s stretch brief_max 36]] 1 \
    stretch_moved    [list [row b binding] [row d derived] [row r derived rev_max 2.0] [row s stretch brief_max 30]] 1 \
    derived_loosened [list [row b binding] [row d derived brief_max 1.6] [row r derived rev_max 2.0] [row s stretch brief_max 36]] 1 \
    derived_revised  [list [row b binding] [row d derived rev_max 3.0] [row r derived rev_max 2.0] [row s stretch brief_max 36]] 0 \
    revised_twice    [list [row b binding] [row d derived] [row r derived rev_max 2.5] [row s stretch brief_max 36]] 1 \
    row_dropped      [list [row b binding] [row r derived rev_max 2.0] [row s stretch brief_max 36]] 1 \
    row_unrecorded   [list [row b binding] [row d derived] [row r derived rev_max 2.0] [row s stretch brief_max 36] [row n derived]] 1 \
    unit_changed     [list [row b binding] [row d derived unit mV] [row r derived rev_max 2.0] [row s stretch brief_max 36]] 1 \
] {
    set got [expr {[llength [limits::errors $tbl $rec made-up]] > 0}]
    if {$got != $want} { lappend errs "case $name: flagged=$got, want $want" }
}
foreach {name newer want} [list \
    history_same     $rec 0 \
    history_binding  [list [row b binding brief_max 3] [row d derived] [row r derived rev_max 2.0] [row s stretch brief_max 36]] 1 \
    history_rev_once [list [row b binding] [row d derived rev_max 3] [row r derived rev_max 2.0] [row s stretch brief_max 36]] 0 \
    history_rev_two  [list [row b binding] [row d derived] [row r derived rev_max 4.0] [row s stretch brief_max 36]] 1 \
    history_dropped  [list [row b binding] [row d derived] [row s stretch brief_max 36]] 1 \
    history_added    [list [row b binding] [row d derived] [row r derived rev_max 2.0] [row s stretch brief_max 36] [row n derived]] 0 \
    history_xcheck   [list [row b binding] [row d xcheck] [row r derived rev_max 2.0] [row s stretch brief_max 36]] 0 \
    history_unfrozen [list [row b derived] [row d derived] [row r derived rev_max 2.0] [row s stretch brief_max 36]] 1 \
] {
    set got [expr {[llength [limits::errors $newer $rec made-up 1]] > 0}]
    if {$got != $want} { lappend errs "case $name: flagged=$got, want $want" }
}
# and the order of the history: the first committed record is an ancestor of the last, not the other way round
if {[llength $versions] > 2} {
    set first [lindex $versions 0 0]
    set last [lindex $versions end-1 0]
    if {![descends $top $first $last]} { lappend errs "case history order: $last does not descend from $first" }
    if {$first ne $last && [descends $top $last $first]} { lappend errs "case history order: $first descends from $last" }
}
group rule_cases $errs

puts "test_spec_limits: [expr {$misses ? "$misses miss(es)" : "all checks pass"}]"
exit [expr {$misses > 0}]
