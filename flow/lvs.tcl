# LVS of one cell: Magic extraction (its own process: ext2spice settings persist within one) to build/ext/CELL.spice,
# then netgen with the kit's setup against the reference netlist. netgen exits 0 on any mismatch and says
# "Circuits match uniquely." even when sizes differ, so the verdict is lvs::judge on its JSON and text report.
#   tclsh flow/lvs.tcl [-step all|extract|compare] [-mag build/mag] [-ref build/netlist/CELL.spice]
#         [-ext build/ext] [-report build/reports/lvs_CELL.txt] CELL
# (-step extract only writes build/ext/CELL.spice; -step compare reads it: make runs the two as separate rules)
# prints `VERDICT lvs CELL PASS|FAIL <reason>`, exits 1 on FAIL. netgen's own reports: lvs_CELL.out and .json next
# to the verdict report. Sourced by faults.tcl (lvs::run) and tests/test_gates_signoff.tcl (lvs::judge).
source [file join [file dirname [info script]] signoff_lib.tcl]
package require json

namespace eval lvs {}

# Verdict from netgen's JSON and text (a list of the .out report and the console log). Every compared circuit
# pair must be clean (no bad nets, bad elements or property errors; equal device counts per class and net counts;
# the same pin names), the top pair must be there, and the text must hold the unique match with no property errors
# and no black box among our own cells (the kit's devices are black boxes by design). Returns {ok reason}.
proc lvs::judge {cell json texts} {
    set text [join $texts \n]
    set bad {}
    set seen 0
    foreach entry [json::json2dict $json] {
        if {![dict exists $entry name]} continue
        lassign [dict get $entry name] c1 c2
        if {$c1 eq $cell} {set seen 1}
        foreach key {badnets badelements properties} {
            if {[dict exists $entry $key] && [llength [dict get $entry $key]]} {
                lappend bad "$key in $c1 ([llength [dict get $entry $key]])"
            }
        }
        lassign [dict get $entry devices] d1 d2
        if {[lsort -index 0 $d1] ne [lsort -index 0 $d2]} {lappend bad "devices in $c1: {$d1} vs {$d2}"}
        lassign [dict get $entry nets] n1 n2
        if {$n1 != $n2} {lappend bad "nets in $c1: $n1 vs $n2"}
        if {[dict exists $entry pins]} {
            lassign [dict get $entry pins] p1 p2
            if {[lsort $p1] ne [lsort $p2] || [lsearch -glob [concat $p1 $p2] "(no*"] >= 0} {
                lappend bad "pins in $c1: {$p1} vs {$p2}"
            }
        }
    }
    if {!$seen} {lappend bad "no comparison of $cell in the JSON"}
    if {![regexp {Final result:\s+Circuits match uniquely\.} $text]} {lappend bad "no unique match"}
    if {[regexp {Property errors were found} $text]} {lappend bad "property errors"}
    foreach {- c} [regexp -all -inline {cell (\S+) is a placeholder, treated as a black box} $text] {
        if {![string match sky130_fd_pr__* $c]} {lappend bad "black box $c"}
    }
    foreach {- c} [regexp -all -inline {Circuit (\S+) contains no devices} $text] {
        if {![string match sky130_fd_pr__* $c]} {lappend bad "$c has no devices"}
    }
    if {[llength $bad]} {return [list 0 [join [lsort -unique $bad] "; "]]}
    list 1 "match"
}

proc lvs::judge_files {cell jsonfile args} {
    set texts {}
    foreach f $args {lappend texts [signoff::read_file $f]}
    lvs::judge $cell [signoff::read_file $jsonfile] $texts
}

# Extraction of CELL from magdir into extdir/CELL.spice (the .ext files in extdir/CELL/). ext2spice writes into
# the work folder; the netlist is renamed into place once it holds the cell, so a cut-short run leaves none.
proc lvs::extract {cell magdir extdir} {
    set mag [file normalize [file join $magdir $cell.mag]]
    if {![file exists $mag]} {error "$mag not found"}
    set extdir [file normalize $extdir]
    set final [file join $extdir $cell.spice]
    set spice [file join $extdir $cell $cell.spice]
    file mkdir [file join $extdir $cell]
    file delete $final $spice
    signoff::magic_run [file join $extdir $cell] extract [string map [list @MAG@ $mag @CELL@ $cell \
            @EXT@ [file join $extdir $cell] @SPICE@ $spice] {
        load @MAG@
        if {[cellname list self] ne "@CELL@"} {error "loaded [cellname list self], not @CELL@"}
        select top cell
        extract path @EXT@
        extract all
        ext2spice lvs
        ext2spice -p @EXT@ -o @SPICE@
    }]
    if {![file exists $spice] || ![regexp -line "^\\.subckt $cell\[ \n\]" [signoff::read_file $spice]]} {
        error "no .subckt $cell in $spice"
    }
    file rename -force $spice $final
    return $final
}

# Extract, then compare; returns {ok reason}.
proc lvs::run {cell magdir ref extdir report} {
    if {[catch {lvs::extract $cell $magdir $extdir} spice]} {
        puts stderr "lvs $cell: $spice"
        signoff::verdict lvs $cell 0 "error: $spice" $report
        return [list 0 "error: $spice"]
    }
    lvs::compare $cell $spice $ref $report
}

# netgen on an extracted netlist against the reference; returns {ok reason}.
proc lvs::compare {cell spice ref report} {
    set base [file normalize [file rootname $report]]
    signoff::checked lvs $cell $report {
        foreach f [list $spice $ref] {if {![file exists $f]} {error "$f not found"}}
        file mkdir [file dirname $base]
        set setup [signoff::pdk_file libs.tech netgen sky130A_setup.tcl]
        file delete $base.out $base.json
        catch {exec netgen -batch lvs "[file normalize $spice] $cell" "[file normalize $ref] $cell" $setup \
                   $base.out -json < /dev/null > $base.netgen_log 2>@1}
        if {![file exists $base.json] || ![file exists $base.out]} {error "netgen wrote no report (see $base.netgen_log)"}
        lassign [lvs::judge_files $cell $base.json $base.out $base.netgen_log] ok detail
    }
    list $ok $detail
}

if {[signoff::is_main [info script]]} {
    set opts [signoff::parse_args $argv [dict create step all mag [signoff::path build mag] ref "" \
        ext [signoff::path build ext] report ""] \
        {lvs.tcl [-step all|extract|compare] [-mag DIR] [-ref NETLIST] [-ext DIR] [-report FILE] CELL}]
    set cell [dict get $opts cell]
    set ref [dict get $opts ref]
    set report [dict get $opts report]
    set ext [dict get $opts ext]
    if {$ref eq ""} {set ref [signoff::path build netlist $cell.spice]}
    if {$report eq ""} {set report [signoff::path build reports lvs_$cell.txt]}
    switch -- [dict get $opts step] {
        all {lassign [lvs::run $cell [dict get $opts mag] $ref $ext $report] ok}
        extract {
            set ok [expr {![catch {lvs::extract $cell [dict get $opts mag] $ext} err]}]
            if {!$ok} {puts stderr "lvs $cell: $err"}
        }
        compare {lassign [lvs::compare $cell [file join $ext $cell.spice] $ref $report] ok}
        default {error "unknown step [dict get $opts step]"}
    }
    exit [expr {!$ok}]
}
