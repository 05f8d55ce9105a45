# unmet.tcl: THE one list of figures not yet met (make unmet; printed by make test and CI).
# Run:  tclsh flow/unmet.tcl ?-results DIR?
# Unmet: every binding, derived or xcheck row without a bench yet ("no bench yet": its block is still to come) or
# failing at any (view, corner), or with a view not built yet (cells::view_pending: the extracted view of a block
# without a layout). Stretch rows are goals: never in the list, printed after it (not measured, or their
# values).
# Ends with "unmet: N" and exits 0: the list informs; the gates are make verdicts and make release.
source [file join [file dirname [info script]] verdict.tcl]

namespace eval unmet {}

# "limit <= 2 mA (brief <= 1 mA; revised: <reason>)" or "limit >= 30 dB (brief >= 30 dB)".
proc unmet::limits_text {row} {
    set unit [dict get $row unit]
    set text "limit [verdict::limit_text [dict get $row lo] [dict get $row hi] $unit]"
    append text " (brief [verdict::limit_text [dict get $row brief_min] [dict get $row brief_max] $unit]"
    if {[dict get $row rev_min] ne "" || [dict get $row rev_max] ne ""} {
        append text "; revised: [dict get $row reason]"
    }
    return "$text)"
}

# Failing checks grouped by reason: "FAIL: no result file at sch/tt, sch/ss_hot; value=5.6 at pex/tt".
proc unmet::fail_text {fails} {
    set groups [dict create]
    foreach c $fails {
        set where "[dict get $c view]/[dict get $c corner]"
        if {[string match "no result file*" [dict get $c why]]} {
            set reason "no result file"
        } elseif {[dict get $c why] ne ""} {
            set reason [dict get $c why]
        } else {
            set reason "value=[dict get $c value]"
        }
        dict lappend groups $reason $where
    }
    set parts {}
    dict for {reason wheres} $groups { lappend parts "$reason at [join $wheres {, }]" }
    return "FAIL: [join $parts {; }]"
}

# The list: dicts with id, kind, figure, limits (text) and why.
proc unmet::rows {{dir ""}} {
    set out {}
    foreach row [spec::rows] {
        set kind [dict get $row kind]
        if {$kind eq "stretch"} continue
        set why ""
        if {![verdict::has_bench $row]} {
            set why "no bench yet"
        } else {
            set fails {}
            foreach c [verdict::row_checks $row {} $dir] {
                if {[dict get $c status] ne "PASS"} { lappend fails $c }
            }
            if {[llength $fails]} { set why [fail_text $fails] }
            set pending [cells::pending_views $row]
            if {[llength $pending]} {
                set block [cells::bench_block [dict get $row bench]]
                set text "view [join $pending ,] not built yet ($block has no layout)"
                set why [expr {$why eq "" ? $text : "$why; $text"}]
            }
        }
        if {$why eq ""} continue
        lappend out [dict create id [dict get $row id] kind $kind figure [dict get $row figure] \
            limits [limits_text $row] why $why]
    }
    return $out
}

# A stretch row's state: "not measured", or its worst-to-best values and whether the goal is met everywhere.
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

proc unmet::print {{dir ""}} {
    set list [rows $dir]
    puts "Unmet figures (spec/spec.tsv; limit in force, the brief's figure beside it):"
    foreach u $list {
        puts "UNMET [dict get $u id] ([dict get $u kind]): [dict get $u figure]; [dict get $u limits];\
            [dict get $u why]"
    }
    foreach row [spec::rows] {
        if {[dict get $row kind] ne "stretch"} continue
        set goal [verdict::limit_text [dict get $row lo] [dict get $row hi] [dict get $row unit]]
        puts "stretch [dict get $row id]: [dict get $row figure]; goal $goal; [stretch_text $row $dir]"
    }
    puts "unmet: [llength $list]"
    return [llength $list]
}

proc unmet::main {argv} {
    set dir ""
    foreach {opt val} $argv {
        if {$opt ne "-results"} { puts stderr "usage: unmet.tcl ?-results DIR?"; exit 2 }
        set dir $val
    }
    print $dir
    exit 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    unmet::main $argv
}
