# xcheck_report.tcl: writes docs/xcheck.md, the short report of the method cross-checks (make datasheet; part of
# make). A cross-check (spec row of kind xcheck) measures one figure by two methods and bounds their difference: it
# judges the benches, not the circuit. It is a gate like any row (make verdicts judges it, the unmet list lists it
# when failing); the datasheet leaves it out so that it shows the circuit's figures only.
# Run:  tclsh flow/xcheck_report.tcl ?-o FILE? ?-results DIR?
# The run line (datasheet::run_line), then each xcheck row: its limit, min / max per view over its corners, pass /
# fail. No dates and no host paths.
source [file join [file dirname [info script]] datasheet.tcl]

namespace eval xcheck_report {}

# "min / max" of one view over the row's corners; '-' where nothing was measured.
proc xcheck_report::span {checks view} {
    set values [lindex [datasheet::values $checks $view] 0]
    if {![llength $values]} { return "-" }
    return "[datasheet::num [lindex $values 0]] / [datasheet::num [lindex $values end]]"
}

proc xcheck_report::text {dir} {
    set out {}
    lappend out "# iprssi_tile method cross-checks" ""
    lappend out "Each row measures a figure of the datasheet a second way and bounds the difference (the reasons and\
        limits: docs/hand-analysis.md). Written by \`make datasheet\` (flow/xcheck_report.tcl) from spec/spec.tsv and\
        the result files under build/results/; do not edit by hand." ""
    set xrows [lmap r [spec::rows] {if {[dict get $r kind] eq "xcheck"} {set r} else continue}]
    lappend out [datasheet::run_line $xrows $dir] ""
    lappend out "Values over the row's corners as min / max, in the row's unit; n/a: the row is not judged on that\
        view. A miss listed in spec/misses.tsv is a known one (its reason there); any other fails make verdicts." ""
    lappend out "| id | cross-check | unit | limit | bench | sch min / max | pex min / max | status |"
    lappend out "|---|---|---|---|---|---|---|---|"
    set n 0
    foreach row [spec::rows] {
        if {[dict get $row kind] ne "xcheck"} continue
        incr n
        set checks [datasheet::checks $row $dir]
        set cols [list [dict get $row id] [dict get $row figure] [dict get $row unit] \
            [verdict::limit_text [dict get $row lo] [dict get $row hi] {}] [dict get $row bench]]
        foreach view {sch pex} {
            lappend cols [expr {$view in [spec::row_views $row] ? [span $checks $view] : "n/a"}]
        }
        lappend cols [datasheet::status $row $checks]
        lappend out "| [join [lmap c $cols {datasheet::cell [string trim $c]}] { | }] |"
    }
    if {!$n} { lappend out "| - | no spec row of kind xcheck | | | | | | |" }
    return [join $out \n]\n
}

proc xcheck_report::main {argv} { datasheet::report_main xcheck_report xcheck.md xcheck_report::text $argv }

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    xcheck_report::main $argv
}
