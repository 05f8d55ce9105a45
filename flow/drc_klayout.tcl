# KLayout DRC of one GDS with the kit's sky130A_mr.drc. feol/beol default to off in that deck (a real violation
# then gives 0 results) and KLayout exits 0 whatever it finds, so the verdict counts the <item> entries of the
# report; a missing report, an empty one or one for another top cell is a FAIL.
#   tclsh flow/drc_klayout.tcl [-gds build/gds/CELL.gds] [-report build/reports/drc_klayout_CELL.txt] CELL
# prints `VERDICT drc_klayout CELL PASS|FAIL count=N`, exits 1 on FAIL. Sourced by faults.tcl for drc_klayout::run.
source [file join [file dirname [info script]] signoff_lib.tcl]

namespace eval drc_klayout {}

# Returns {ok count}; the report lists the count per rule. The .lyrdb sits next to the report.
proc drc_klayout::run {cell gds report} {
    set count -1
    signoff::checked drc_klayout $cell $report {
        set gds [file normalize $gds]
        if {![file exists $gds] || [file size $gds] == 0} {error "$gds missing or empty"}
        set deck [signoff::pdk_file libs.tech klayout drc sky130A_mr.drc]
        # KLayout reads a relative report path against the input folder
        set rdb [file normalize [file rootname $report].lyrdb]
        set log [file rootname $report].klayout_log
        file mkdir [file dirname $report]
        file delete $rdb
        catch {exec klayout -b -r $deck -rd input=$gds -rd report=$rdb -rd top_cell=$cell \
                   -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 < /dev/null > $log 2>@1}
        if {![file exists $rdb] || [file size $rdb] == 0} {error "no report $rdb (see $log)"}
        if {[regexp -line {^ERROR: .*$} [signoff::read_file $log] kerr]} {error "klayout: $kerr"}
        set text [signoff::read_file $rdb]
        if {![regexp {<top-cell>([^<]*)</top-cell>} $text -> rdbtop] || $rdbtop ne $cell} {
            error "report is not for $cell (see $log)"
        }
        set count [regexp -all {<item>} $text]
        set per {}
        foreach item [lrange [split [string map {<item> \x01} $text] \x01] 1 end] {
            if {[regexp {<category>'?([^<']*)'?</category>} $item -> rule]} {dict incr per $rule}
        }
        dict for {rule n} $per {lappend lines "$n $rule"}
        set ok [expr {$count == 0}]
        set detail "count=$count"
    }
    list $ok $count
}

if {[signoff::is_main [info script]]} {
    set opts [signoff::parse_args $argv [dict create gds "" report ""] \
        {drc_klayout.tcl [-gds FILE] [-report FILE] CELL}]
    set cell [dict get $opts cell]
    set gds [dict get $opts gds]
    set report [dict get $opts report]
    if {$gds eq ""} {set gds [signoff::path build gds $cell.gds]}
    if {$report eq ""} {set report [signoff::path build reports drc_klayout_$cell.txt]}
    lassign [drc_klayout::run $cell $gds $report] ok
    exit [expr {!$ok}]
}
