# KLayout DRC of one GDS with the kit's sky130A_mr.drc. feol/beol default to off in that deck (a real violation
# then gives 0 results) and KLayout exits 0 whatever it finds, so the verdict counts the <item> entries of the
# report; a missing report, an empty one, one cut short or holding a line that is not its XML, one for another top
# cell or without the front-end and back-end rules among its categories is a FAIL (drc_klayout::judge).
#   tclsh flow/drc_klayout.tcl [-gds build/gds/CELL.gds] [-report build/reports/drc_klayout_CELL.txt] CELL
# prints `VERDICT drc_klayout CELL PASS|FAIL count=N`, exits 1 on FAIL. Sourced by faults.tcl for drc_klayout::run and by
# tests/test_garbled.tcl for drc_klayout::judge.
source [file join [file dirname [info script]] signoff_lib.tcl]

namespace eval drc_klayout {}

# Returns {ok count}; the report lists the count per rule. The .lyrdb sits next to the report.
proc drc_klayout::run {cell gds report} {
    # KLayout reads a relative report path against the input folder
    set rdb [file normalize [file rootname $report].lyrdb]
    set log [file rootname $report].klayout_log
    file mkdir [file dirname $report]
    file delete $rdb $log
    set err ""
    set gds [file normalize $gds]
    if {![file exists $gds] || [file size $gds] == 0} {
        set err "$gds missing or empty"
    } elseif {[catch {signoff::pdk_file libs.tech klayout drc sky130A_mr.drc} deck]} {
        set err $deck
    } else {
        catch {exec klayout -b -r $deck -rd input=$gds -rd report=$rdb -rd top_cell=$cell \
                   -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 < /dev/null > $log 2>@1}
    }
    judge $cell $rdb $log $report $err
}

# The verdict from KLayout's report database RDB and its log LOG (or a FAIL with the error `err` of the run). The
# log is free text: it must hold no ERROR line and must say the report was written and the run ended ("Writing
# report database", "Total elapsed"): a log cut short lacks them. The report is judged by read_rdb. Writes the
# report; returns {ok count} (count -1 when the check broke).
proc drc_klayout::judge {cell rdb log report {err ""}} {
    set count -1
    signoff::checked drc_klayout $cell $report {
        if {$err ne ""} {error $err}
        if {![file exists $log]} {error "no KLayout log $log"}
        set ltext [signoff::read_file $log]
        if {[regexp -line {^ERROR: .*$} $ltext kerr]} {error "klayout: $kerr"}
        if {![regexp -line {^Writing report database: } $ltext] || ![regexp -line {^Total elapsed: } $ltext]} {
            error "the KLayout log does not say the report was written and the run ended (see $log)"
        }
        if {![file exists $rdb] || [file size $rdb] == 0} {error "no report $rdb (see $log)"}
        set per [drc_klayout::read_rdb [signoff::read_file $rdb] $cell]
        set count [::tcl::mathop::+ 0 {*}[dict values $per]]
        dict for {rule n} $per {lappend lines "$n $rule"}
        set ok [expr {$count == 0}]
        set detail "count=$count"
    }
    list $ok $count
}

# The report database, read strictly: an XML text of tags whose only text is the content of leaf elements, every
# element closed, the one root report-database, whose top-cell is CELL; its categories must hold front-end (poly.*)
# and back-end (m1.*) rules (the deck's feol and beol both on: off, a real violation gives no item). Returns the
# count of items per rule (category). Errors on anything else: a text line among the tags, a report cut short, an
# item without its category.
proc drc_klayout::read_rdb {text cell} {
    set stack {}
    set roots 0
    set prev ""
    set cur ""
    set path ""
    set per [dict create]
    set rules {}
    foreach tok [regexp -all -inline {<[^<>]*>|[^<>]+|[<>]} $text] {
        if {[string index $tok 0] ne "<" || [string index $tok end] ne ">"} {
            if {[string trim $tok] eq ""} continue
            # text: the content of a leaf element only (opened just before, closed just after)
            if {$prev ne "open"} { error "text not inside a leaf element: '[string range [string trim $tok] 0 60]'" }
            set prev text
            append cur $tok
            continue
        }
        if {[regexp {^<\?xml .*\?>$} $tok]} {
            if {[llength $stack] || $roots} {error "an XML declaration inside the report"}
            continue
        }
        if {[regexp {^</([A-Za-z][-A-Za-z0-9_]*)>$} $tok -> name]} {
            if {[lindex $stack end] ne $name} {error "</$name> closes <[lindex $stack end]>"}
            if {$prev eq "text" || $prev eq "open"} {
                # a leaf: category of an item, name of a category, the top cell
                switch -- $path {
                    "report-database/top-cell" { if {$cur ne $cell} {error "report for top cell '$cur', not $cell"}; set top $cur }
                    "report-database/categories/category/name" { lappend rules $cur }
                    "report-database/items/item/category" { set item_rule [string trim $cur '] }
                }
            }
            if {$path eq "report-database/items/item"} {
                if {![info exists item_rule]} {error "an item without its category"}
                dict incr per $item_rule
                unset item_rule
            }
            set stack [lrange $stack 0 end-1]
            set path [join $stack /]
            set prev close
            set cur ""
            continue
        }
        if {[regexp {^<([A-Za-z][-A-Za-z0-9_]*)(\s[^<>]*)?(/?)>$} $tok -> name - empty]} {
            if {$prev eq "text"} { error "text not inside a leaf element: before <$name>" }
            if {![llength $stack]} {
                if {$roots || $name ne "report-database"} {error "root element <$name>, want one <report-database>"}
                incr roots
            }
            if {$empty eq "/"} { set prev close; continue }
            lappend stack $name
            set path [join $stack /]
            set prev open
            set cur ""
            continue
        }
        error "not a tag: '[string range $tok 0 60]'"
    }
    if {!$roots} {error "no <report-database> in the report"}
    if {[llength $stack]} {error "the report ends inside <[join $stack /]>: cut short"}
    if {![info exists top]} {error "no top cell in the report"}
    foreach {deck pattern} {front-end poly.* back-end m1.*} {
        if {![llength [lsearch -all -glob $rules $pattern]]} {error "no $deck rule ($pattern) among the report's categories"}
    }
    return $per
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
