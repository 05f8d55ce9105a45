# Magic full DRC of one cell: drc(full) style, check, catchup (without catchup the count reads 0), then the count
# summed over every cell of the hierarchy (drc listall count total), so an error inside a subcell counts too.
#   tclsh flow/drc_magic.tcl [-mag build/mag] [-report build/reports/drc_magic_CELL.txt] [-flat 0|1] CELL
# -flat 1 checks a flattened copy instead: a cell built of a tapless standard-cell library (a digital block) has its
# well taps in tap cells beside the logic cells, and Magic judges each subcell on its own (each logic cell then
# fails nwell.4 and the latch-up rules LU.2, LU.3); flat, every rule sees the taps where they stand.
# prints `VERDICT drc_magic CELL PASS|FAIL count=N`, exits 1 on FAIL. Sourced by faults.tcl for drc_magic::run.
source [file join [file dirname [info script]] signoff_lib.tcl]

namespace eval drc_magic {}

# Returns {ok count}; the report lists every rule hit with its boxes in um.
proc drc_magic::run {cell magdir report {flat 0}} {
    set work [signoff::path build signoff drc_magic $cell]
    set count -1
    signoff::checked drc_magic $cell $report {
        set mag [file normalize [file join $magdir $cell.mag]]
        if {![file exists $mag]} {error "$mag not found"}
        set log [signoff::magic_run $work drc [string map [list @MAG@ $mag @CELL@ $cell @FLAT@ $flat] {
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
            puts "DRC_COUNT [drc listall count total]"
            foreach {why boxes} [drc listall why] {
                puts "DRC_WHY [llength $boxes] $why"
            }
        }]]
        if {![regexp -line {^DRC_COUNT (\d+)$} $log -> count]} {error "no DRC count in magic log"}
        foreach {- l} [regexp -all -inline -line {^DRC_WHY (.*)$} $log] {lappend lines $l}
        set ok [expr {$count == 0}]
        set detail "count=$count"
    }
    list $ok $count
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
