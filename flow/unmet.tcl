# unmet.tcl: THE one list of what is not met or not built yet (make unmet; printed by make test and CI).
# Run:  tclsh flow/unmet.tcl ?-results DIR? ?-misses FILE? ?-unbuilt FILE?   (the records: spec/misses.tsv, spec/unbuilt.tsv)
# UNMET lines: every binding, derived or xcheck row without a bench yet ("no bench yet"), failing at any (view,
# corner) (a listed miss of spec/misses.tsv says so, with its recorded figure; one not listed says "not in the
# record"), missing a view, with a view not built yet (by its entry in spec/unbuilt.tsv), or with a miss the record
# holds from a run outside make (a Monte Carlo seed other than the fixed one) or at a (view, corner) this form does
# not judge (CI's short form). UNBUILT lines: every entry of
# spec/unbuilt.tsv not built yet (cells, views, checks, documents, planted faults, surviving mutations). The list is
# empty only when all is built and met. Then: the listed misses that now pass (to take out of the record), the
# surviving mutations judged harmless (with their reason), and the stretch rows (goals: never in the list, printed
# after it: not measured, or their values).
# Ends with "unmet: N" and exits 0: the list informs; the gates are make verdicts and make release. A record it cannot
# read or check is an error (exit 1): a list built on it would be wrong.
source [file join [file dirname [info script]] verdict.tcl]

namespace eval unmet {}

# "limit <= 2 mA"
proc unmet::limits_text {row} {
    return "limit [verdict::limit_text [dict get $row lo] [dict get $row hi] [dict get $row unit]]"
}

# Failing checks grouped by reason: "listed misses (spec/misses.tsv): 0.331 at sch/sf_hl; FAIL, not in the record:
# no result file at pex/tt".
proc unmet::fail_text {fails} {
    set groups [dict create]
    foreach c $fails {
        set where "[dict get $c view]/[dict get $c corner]"
        if {[verdict::state $c] eq "LISTED"} {
            set e [dict get $c listed]
            dict lappend groups "listed [dict get $e state] (spec/misses.tsv)" "[dict get $c value] at $where"
            continue
        }
        if {[string match "no result file*" [dict get $c why]]} {
            set reason "no result file"
        } elseif {[dict get $c why] ne ""} {
            set reason [dict get $c why]
        } else {
            set reason "value=[dict get $c value]"
        }
        dict lappend groups "FAIL, not in the record: $reason" $where
    }
    set parts {}
    dict for {reason wheres} $groups { lappend parts "$reason: [join $wheres {, }]" }
    return [join $parts {; }]
}

# The rows of the list: dicts with id, kind, figure, limits (text), why, and out_of_reach (1 when every miss of the
# row is a listed one judged out of reach: the one kind a release may carry).
proc unmet::rows {{dir ""}} {
    set record [record::misses]
    set out {}
    foreach row [spec::rows] {
        set kind [dict get $row kind]
        if {$kind eq "stretch"} continue
        set id [dict get $row id]
        set why {}
        set reach 1
        if {![verdict::has_bench $row]} {
            lappend why "no bench yet"
            set reach 0
        } else {
            set fails {}
            set judged {}
            foreach c [verdict::row_checks $row {} $dir $record] {
                lappend judged [dict get $c view]/[dict get $c corner]
                if {[dict get $c status] eq "PASS"} continue
                lappend fails $c
                if {[verdict::state $c] ne "LISTED" || [dict get $c listed state] ne "out-of-reach"} { set reach 0 }
            }
            if {[llength $fails]} { lappend why [fail_text $fails] }
            set pending [cells::pending_views $row]
            if {[llength $pending]} {
                lappend why "view [join $pending ,] not built yet (spec/unbuilt.tsv)"
                set reach 0
            }
        }
        # listed misses this form does not judge (CI's short form runs the extracted view at ci_pex_corners only)
        set unjudged {}
        foreach e $record {
            if {[dict get $e id] ne $id || [dict get $e seed] ne "-" || ![verdict::has_bench $row]} continue
            if {"[dict get $e view]/[dict get $e corner]" in $judged} continue
            lappend unjudged "[dict get $e figure] at [dict get $e view]/[dict get $e corner]"
            if {[dict get $e state] ne "out-of-reach"} { set reach 0 }
        }
        if {[llength $unjudged]} { lappend why "listed, not judged in this form (spec/misses.tsv): [join $unjudged {, }]" }
        foreach e $record {
            if {[dict get $e id] ne $id || [dict get $e seed] eq "-"} continue
            lappend why "listed [dict get $e state] at seed [dict get $e seed] (spec/misses.tsv):\
                [dict get $e figure] at [dict get $e view]/[dict get $e corner] ([dict get $e run])"
            if {[dict get $e state] ne "out-of-reach"} { set reach 0 }
        }
        if {![llength $why]} continue
        lappend out [dict create id $id kind $kind figure [dict get $row figure] limits [limits_text $row] \
            why [join $why {; }] out_of_reach $reach]
    }
    return $out
}

# The record's listed misses that now meet their limit: "id view/corner value".
proc unmet::passing_listed {{dir ""}} {
    set record [record::misses]
    set out {}
    foreach row [spec::rows] {
        if {![verdict::has_bench $row] || [dict get $row kind] eq "stretch"} continue
        foreach c [verdict::row_checks $row {} $dir $record] {
            if {[dict get $c status] eq "PASS" && [llength [dict get $c listed]]} {
                lappend out "[dict get $row id] [dict get $c view]/[dict get $c corner] value=[dict get $c value]\
                    (recorded [dict get $c listed figure])"
            }
        }
    }
    return $out
}

# A stretch row's state: "not measured", or the least .. greatest of its values over the views and corners (whatever side
# its goal is on) and whether the goal is met everywhere.
proc unmet::stretch_text {row {dir ""}} {
    if {![verdict::has_bench $row]} { return "not measured" }
    set values {}
    set met 1
    foreach c [verdict::row_checks $row {} $dir] {
        if {[dict get $c status] ne "PASS"} { set met 0 }
        if {[verdict::is_number [dict get $c value]]} { lappend values [dict get $c value] }
    }
    if {![llength $values]} { return "not measured" }
    set values [lsort -real $values]
    set state [expr {$met ? "met" : "not met"}]
    return "$state, [lindex $values 0] .. [lindex $values end] [dict get $row unit]"
}

# Checks both records; errors when either is malformed (the list would be wrong).
proc unmet::check_records {} {
    set errs [concat [record::misses_errors [record::misses]] [record::unbuilt_errors [record::unbuilt]]]
    if {[llength $errs]} { error "records: [join $errs {; }]" }
}

proc unmet::print {{dir ""}} {
    check_records
    set list [rows $dir]
    set items [record::open_items [record::unbuilt]]
    puts "Unmet (limits of spec/spec.tsv; known misses in spec/misses.tsv; what is not built in spec/unbuilt.tsv):"
    foreach u $list {
        puts "UNMET [dict get $u id] ([dict get $u kind]): [dict get $u figure]; [dict get $u limits];\
            [dict get $u why]"
    }
    foreach e $items {
        puts "UNBUILT [dict get $e item] ([dict get $e kind], [dict get $e block]): [dict get $e what];\
            [dict get $e reason]"
    }
    foreach p [passing_listed $dir] {
        puts "listed in spec/misses.tsv but met now (take it out of the record): $p"
    }
    foreach e [record::harmless [record::unbuilt]] {
        puts "survivor [dict get $e item] ([dict get $e block]), judged harmless: [dict get $e what]; [dict get $e reason]"
    }
    foreach row [spec::rows] {
        if {[dict get $row kind] ne "stretch"} continue
        set goal [verdict::limit_text [dict get $row lo] [dict get $row hi] [dict get $row unit]]
        puts "stretch [dict get $row id]: [dict get $row figure]; goal $goal; [stretch_text $row $dir]"
    }
    set n [expr {[llength $list] + [llength $items]}]
    puts "unmet: $n ([llength $list] rows, [llength $items] not built)"
    return $n
}

proc unmet::main {argv} {
    set dir ""
    foreach {opt val} $argv {
        switch -- $opt {
            -results { set dir $val }
            -misses  { set record::misses_file $val }
            -unbuilt { set cells::unbuilt_file $val }
            default  { puts stderr "usage: unmet.tcl ?-results DIR? ?-misses FILE? ?-unbuilt FILE?"; exit 2 }
        }
    }
    if {[catch {print $dir} err]} {
        puts "unmet: cannot make the list: $err"
        exit 1
    }
    exit 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    unmet::main $argv
}
