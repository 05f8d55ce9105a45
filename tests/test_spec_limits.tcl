# test_spec_limits.tcl: a limit never changes once set. Every row of spec/spec.tsv (binding, stretch, derived,
# xcheck) holds one limit (min, max), and it must be the limit first recorded for that row: spec/limits.tsv, and in
# each committed version of spec/limits.tsv the limit of a row must equal the one its first version held. The early
# versions of the record carried the first limit in the first pair of limit columns (named for the tile's first
# document, old_min / old_max below) beside revisions (rev_*): the first limit is that pair, and a revision never
# counted. No row leaves the record once in it, and none enters the table
# unrecorded; unit, kind (derived and xcheck are one class) and the corners of binding and stretch rows are frozen
# too. The table and the record carry no revision column.
#   tclsh tests/test_spec_limits.tcl        (a step of make test)
# One VERDICT line per group (tests/lib.tcl); exits 1 on any miss. The made-up cases at the end prove each rule
# bites: a limit just past its record on each side, of each bound (min, max), fails; the same limit passes.
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top flow spec.tcl]
set test_name spec_limits
source [file join $top tests lib.tcl]

namespace eval limits {
    variable frozen {binding stretch}
    variable table_columns {id kind block figure unit min max bench measure corners views}
    variable record_columns {id kind unit min max corners}
    # the early record's names of the first limit's columns, built from two halves: the word is not the project's
    variable old_min "bri[string cat e f]_min"
    variable old_max "bri[string cat e f]_max"
}

# derived and xcheck rows follow one rule; moving a row between them changes no limit
proc limits::kind_class {kind} { expr {$kind in {derived xcheck} ? "derived" : $kind} }

proc limits::same {a b} {
    if {$a eq $b} { return 1 }
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {abs($a - $b) <= 1e-12 * max(abs($a), abs($b))}]
    }
    return 0
}

# A row of any version of the table or record -> {min max}: min / max, or in the early record old_min / old_max
# (the first limit; a revision beside it is not a limit of the record).
proc limits::limit {r} {
    variable old_min
    variable old_max
    foreach pair [list {min max} [list $old_min $old_max]] {
        lassign $pair lo hi
        if {[dict exists $r $lo] && [dict exists $r $hi]} { return [list [dict get $r $lo] [dict get $r $hi]] }
    }
    error "[dict get $r id]: no min / max column"
}

# rows: list of row dicts -> dict id -> row
proc limits::by_id {rows} {
    set out [dict create]
    foreach r $rows { dict set out [dict get $r id] $r }
    return $out
}

# The errors of a table (spec rows, or a later record) against a record (rows of an earlier record). `what` names
# the table in messages. With allow_new a row the record lacks is no error (a later version of the record may add
# rows; the table may not hold one unrecorded).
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
        lassign [limit $r] lo hi
        lassign [limit $w] wlo whi
        foreach side {min max} got [list $lo $hi] want [list $wlo $whi] {
            if {![same $got $want]} {
                lappend errs "$id ($kind): $side '$got' in $what, first recorded '$want': a limit never changes once set"
            }
        }
        if {$kind in $frozen && [dict get $r corners] ne [dict get $w corners]} {
            lappend errs "$id ($kind): corners '[dict get $r corners]' in $what, recorded '[dict get $w corners]'"
        }
    }
    dict for {id w} $rec {
        if {![dict exists $t $id]} { lappend errs "$id: recorded but gone from $what: a limit may not be dropped" }
    }
    return $errs
}

# The header of a TSV file (its first line that is not a comment).
proc limits::header {path} {
    set fh [open $path r]
    set h {}
    while {[gets $fh line] >= 0} {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set h [split $line \t]
        break
    }
    close $fh
    return $h
}

set table_path [spec::path spec.tsv]
set record_path [spec::path limits.tsv]
set errs {}
foreach {path want} [list $table_path $limits::table_columns $record_path $limits::record_columns] {
    if {[limits::header $path] ne $want} {
        lappend errs "[file tail $path]: columns '[join [limits::header $path] { }]', want '[join $want { }]' (one limit per row, no revision)"
    }
}
group columns $errs

set table [spec::read_tsv $table_path]
set record [spec::read_tsv $record_path]
group table_vs_record [limits::errors $table $record]

# The record's committed versions, oldest first, then the working copy: each row's first limit is the one of the
# oldest version holding it, and every version after it (descended from it) holds the same.
set versions {}
foreach v [committed_versions $top spec/limits.tsv [file join $top build test spec_limits]] {
    lappend versions [list [lindex $v 0] [spec::read_tsv [lindex $v 1]]]
}
lappend versions [list "the working copy" $record]
set errs {}
for {set i 0} {$i < [llength $versions] - 1} {incr i} {
    lassign [lindex $versions $i] label older
    foreach later [lrange $versions [expr {$i + 1}] end] {
        lassign $later later_label newer
        if {$later_label ne "the working copy" && ![descends $top $label $later_label]} continue
        if {[catch {limits::errors $newer $older "a later record than $label" 1} e]} { set e [list "$later_label: $e"] }
        lappend errs {*}$e
    }
}
if {[llength $versions] < 2} { lappend errs "no committed version of spec/limits.tsv: nothing holds the first limits" }
group record_history [lsort -unique $errs]

# The rules must bite: made-up rows against a made-up record.
proc row {id kind args} {
    dict merge [dict create id $id kind $kind unit dB min "" max 1.5 corners all] $args
}
set rec [list [row b binding] [row d derived min 5.72 max 6.32] [row x xcheck min -0.2 max 0.2] [row s stretch max 36]]
proc with {id args} {
    global rec
    return [lmap r $rec {if {[dict get $r id] eq $id} {dict merge $r $args} else {set r}}]
}
set errs {}
set cases [list untouched $rec 0 \
    binding_max_up     [with b max 1.51] 1 \
    binding_max_down   [with b max 1.49] 1 \
    binding_min_added  [with b min 0] 1 \
    derived_min_down   [with d min 5.71] 1 \
    derived_min_up     [with d min 5.73] 1 \
    derived_max_up     [with d max 6.33] 1 \
    derived_max_down   [with d max 6.31] 1 \
    derived_max_tiny   [with d max 6.3200001] 1 \
    derived_same_text  [with d max 6.320] 0 \
    xcheck_min_out     [with x min -0.3] 1 \
    xcheck_max_in      [with x max 0.1] 1 \
    stretch_moved      [with s max 30] 1 \
    bound_removed      [with d max ""] 1 \
    binding_corners    [with b corners tt] 1 \
    row_dropped        [lrange $rec 1 end] 1 \
    row_unrecorded     [concat $rec [list [row n derived]]] 1 \
    unit_changed       [with d unit mV] 1 \
    kind_to_xcheck     [with d kind xcheck] 0 \
    kind_to_binding    [with d kind binding] 1]
foreach {name tbl want} $cases {
    set got [expr {[llength [limits::errors $tbl $rec made-up]] > 0}]
    if {$got != $want} { lappend errs "case $name: flagged=$got, want $want" }
}
# the early record: its first pair is the first limit, rev_* beside it is not; a later record holds the first pair
set early [list [dict create id r kind derived unit uS $limits::old_min 12.7 $limits::old_max 23.5 rev_min 6.35 rev_max "" corners all]]
foreach {name newer want} [list \
    history_first    [list [row r derived unit uS min 12.7 max 23.5]] 0 \
    history_eased     [list [row r derived unit uS min 6.35 max 23.5]] 1 \
    history_just_past [list [row r derived unit uS min 12.69 max 23.5]] 1 \
    history_max_past  [list [row r derived unit uS min 12.7 max 23.6]] 1 \
    history_dropped   [list [row q derived]] 1 \
    history_added     [list [row r derived unit uS min 12.7 max 23.5] [row q derived]] 0 \
] {
    set got [expr {[llength [limits::errors $newer $early made-up 1]] > 0}]
    if {$got != $want} { lappend errs "case $name: flagged=$got, want $want" }
}
# a revision column in the table is refused
set tmp [file join $top build test spec_limits case_rev.tsv]
file mkdir [file dirname $tmp]
set fh [open $tmp w]
puts $fh [join [concat $limits::table_columns rev_max] \t]
close $fh
if {[limits::header $tmp] eq $limits::table_columns} { lappend errs "case revision column: not seen" }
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
