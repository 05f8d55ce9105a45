# Magic full DRC of one cell: drc(full) style, check, catchup (without catchup the count reads 0), then the count
# summed over every cell of the hierarchy (drc listall count total), so an error inside a subcell counts too.
#   tclsh flow/drc_magic.tcl [-mag build/mag] [-report build/reports/drc_magic_CELL.txt] [-flat 0|1] CELL
# -flat 1 checks a flattened copy instead: a cell built of a tapless standard-cell library (a digital block) has its
# well taps in tap cells beside the logic cells, and Magic judges each subcell on its own (each logic cell then
# fails nwell.4 and the latch-up rules LU.2, LU.3); flat, every rule sees the taps where they stand.
# prints `VERDICT drc_magic CELL PASS|FAIL count=N`, exits 1 on FAIL. Sourced by faults.tcl for drc_magic::run, and
# by tests/test_garbled.tcl for drc_magic::judge (the verdict from a log: missing, empty, cut short or garbled fails).
source [file join [file dirname [info script]] signoff_lib.tcl]

namespace eval drc_magic {}

# Returns {ok count}; the report lists every rule hit with its boxes in um.
proc drc_magic::run {cell magdir report {flat 0}} {
    set work [signoff::path build signoff drc_magic $cell]
    set log [file join $work drc.log]
    file delete $log
    set err ""
    set mag [file normalize [file join $magdir $cell.mag]]
    if {![file exists $mag]} {
        set err "$mag not found"
    } else {
        # Magic prints its own lines ("No errors found.") while it lists: the figures are taken first and printed
        # after, in a section of the driver's own lines only, DRC_COUNT .. DRC_END, which judge reads
        if {[catch {signoff::magic_run $work drc [string map [list @MAG@ $mag @CELL@ $cell @FLAT@ $flat] {
            load @MAG@
            if {[cellname list self] ne "@CELL@"} {error "loaded [cellname list self], not @CELL@"}
            if {@FLAT@} {
                flatten @CELL@_flat
                load @CELL@_flat
            }
            select top cell
            expand
            drc style drc(full)
            drc check
            drc catchup
            set drc_count [drc listall count total]
            set drc_why [drc listall why]
            puts "DRC_COUNT $drc_count"
            foreach {why boxes} $drc_why {
                puts "DRC_WHY [llength $boxes] $why"
            }
            puts "DRC_END [expr {[llength $drc_why] / 2}]"
        }]} e]} {set err $e}
    }
    judge $cell $log $report $err
}

# The verdict from the log of the Magic run (signoff::magic_log, then read_log), or a FAIL with the error `err` of
# the run when there is one. Writes the report; returns {ok count} (count -1 when the check broke).
proc drc_magic::judge {cell log report {err ""}} {
    set count -1
    signoff::checked drc_magic $cell $report {
        if {$err ne ""} {error $err}
        lassign [drc_magic::read_log [signoff::magic_log $log]] count whys
        foreach l $whys {lappend lines $l}
        set ok [expr {$count == 0}]
        set detail "count=$count"
    }
    list $ok $count
}

# The driver's section of a Magic DRC log: one DRC_COUNT line, then only DRC_WHY lines ("<boxes> <why>"), then
# DRC_END with the number of DRC_WHY lines. Returns {count whys}; errors on a section missing, cut short or holding
# a line it does not know.
proc drc_magic::read_log {text} {
    set lines [split $text \n]
    set at [lsearch -all -regexp $lines {^DRC_COUNT}]
    if {[llength $at] != 1} {error "[llength $at] DRC_COUNT lines in the magic log, want one"}
    set at [lindex $at 0]
    if {![regexp {^DRC_COUNT (\d+)$} [lindex $lines $at] -> count]} {error "DRC count not read: '[lindex $lines $at]'"}
    set whys {}
    set end ""
    foreach l [lrange $lines [expr {$at + 1}] end] {
        if {[regexp {^DRC_END (\d+)$} $l -> end]} break
        if {![regexp {^DRC_WHY (\d+ \S.*)$} $l -> why]} {error "a line not understood in the DRC section of the magic log: '$l'"}
        lappend whys $why
    }
    if {$end eq ""} {error "the DRC section of the magic log has no end (DRC_END): cut short"}
    if {$end != [llength $whys]} {error "DRC_END says $end rule lines, the section holds [llength $whys]"}
    list $count $whys
}

if {[signoff::is_main [info script]]} {
    set opts [signoff::parse_args $argv [dict create mag [signoff::path build mag] report "" flat 0] \
        {drc_magic.tcl [-mag DIR] [-report FILE] [-flat 0|1] CELL}]
    set cell [dict get $opts cell]
    set report [dict get $opts report]
    if {$report eq ""} {set report [signoff::path build reports drc_magic_$cell.txt]}
    lassign [drc_magic::run $cell [dict get $opts mag] $report [dict get $opts flat]] ok
    exit [expr {!$ok}]
}
