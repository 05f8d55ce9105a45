# LVS of one cell: Magic extraction (its own process: ext2spice settings persist within one) to build/ext/CELL.spice,
# then netgen with the kit's setup against the reference netlist. netgen exits 0 on any mismatch and says
# "Circuits match uniquely." even when sizes differ, so the verdict is lvs::judge on its JSON and text report.
#   tclsh flow/lvs.tcl [-step all|extract|compare] [-mag build/mag] [-ref build/netlist/CELL.spice]
#         [-ext build/ext] [-report build/reports/lvs_CELL.txt] CELL
# (-step extract only writes build/ext/CELL.spice; -step compare reads it: make runs the two as separate rules)
# prints `VERDICT lvs CELL PASS|FAIL <reason>`, exits 1 on FAIL. netgen's own reports: lvs_CELL.out and .json next
# to the verdict report. Besides netgen's verdict, the reference's pin order (lvs::pin_order): netgen matches pins by
# name, a parent instances the cell by position. Sourced by faults.tcl (lvs::run), tests/test_gates_signoff.tcl
# (lvs::run), tests/test_lvs_damage.tcl (lvs::compare) and tests/test_garbled.tcl (lvs::judge_files: netgen's files
# missing, empty, cut short or garbled fail).
source [file join [file dirname [info script]] signoff_lib.tcl]
source [file join [file dirname [info script]] cells.tcl]
package require json

namespace eval lvs {}

# Verdict from netgen's JSON, its report (.out) and its console log. The JSON must be JSON (json::validate: a line
# that is not, which tcllib's json2dict would skip, fails) and every compared circuit pair in it clean (no bad nets,
# bad elements or property errors; equal device counts per class and net counts; the same pin names), the top pair
# there. The report is netgen's free text: its last section must be there, its final result the unique match (a
# report cut short lacks it), with no property errors and no black box among our own cells (the kit's devices are black
# boxes by design); the console log must end the run ("LVS Done."). Returns {ok reason}.
proc lvs::judge {cell json out log} {
    set bad {}
    if {![json::validate $json]} {error "the JSON report is not JSON (cut short or garbled)"}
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
        foreach key {devices nets} {
            if {![dict exists $entry $key]} {error "no $key of $c1 in the JSON report"}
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
    # the report's last section: "Final result:" and the result on its line (then netgen's "." lines, or the
    # cells with property errors)
    set at [string last "Final result:" $out]
    if {$at < 0} {
        lappend bad "the report has no final result (cut short?)"
    } elseif {[string trim [lindex [split [string range $out [expr {$at + 13}] end] \n] 0]] ne "Circuits match uniquely."} {
        lappend bad "no unique match"
    }
    if {![regexp -line {^LVS Done\.$} $log]} {lappend bad "netgen did not finish (no 'LVS Done.' in its console log)"}
    set text "$out\n$log"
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

# The .subckt lines of a SPICE text (continuation lines joined; an .include is not followed): dict name -> pins.
proc lvs::subckt_pins {text} {
    set out [dict create]
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        # words, not a Tcl list: a kit library's comments hold quotes that are no list syntax
        set w [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $w 0]] ne ".subckt"} continue
        set pins {}
        foreach p [lrange $w 2 end] {
            if {[string first = $p] >= 0} break
            lappend pins $p
        }
        dict set out [lindex $w 1] $pins
    }
    return $out
}

# The pins of an xschem symbol in its order (its `B 5` pin boxes: the order xschem writes instance lines in).
proc lvs::sym_pins {path} {
    set out {}
    foreach {- name} [regexp -all -inline -line {^B 5 \S+ \S+ \S+ \S+ \{name=([^\s\}]+)} [signoff::read_file $path]] {
        lappend out $name
    }
    if {![llength $out]} { error "[files::rel $path] holds no pin" }
    return $out
}

# The pin order NAME must keep, and the file it comes from: cells::lvs_interface for a cell of cells/ (its symbol,
# or a digital block's synthesized netlist); a cell outside cells/ (the gate cases of tests/) takes the symbol
# NAME.sym beside the reference. Without one the check cannot run: an error.
proc lvs::interface {name ref} {
    if {[cells::is_schematic $name] || [cells::is_digital $name]} {
        set file [file join $::spec::top [cells::lvs_interface $name]]
    } else {
        set file [file join [file dirname [file normalize $ref]] $name.sym]
    }
    if {![file exists $file]} { error "no [files::rel $file] to take the pin order of $name from" }
    if {[file extension $file] eq ".sym"} { return [list $file [sym_pins $file]] }
    set pins [subckt_pins [signoff::read_file $file]]
    if {![dict exists $pins $name]} { error "no .subckt $name in [files::rel $file]" }
    return [list $file [dict get $pins $name]]
}

# A parent's schematic instances a cell by position, while netgen pairs the pins of two compared cells by name
# ("Cell pin lists are equivalent" whatever their order): a reference whose .subckt line lists the pins in another
# order than the parents wire them passes netgen. Every .subckt of the reference that is the top cell or a cell of
# cells/ (the subcells its netlist carries) must list its pins in its interface's order. Returns the misses.
proc lvs::pin_order {cell ref} {
    set subckts [subckt_pins [signoff::read_file $ref]]
    if {![dict exists $subckts $cell]} { return [list "no .subckt $cell in the reference"] }
    set bad {}
    dict for {name pins} $subckts {
        if {$name ne $cell && ![cells::is_schematic $name]} continue
        lassign [interface $name $ref] file want
        if {$pins ne $want} {
            lappend bad "pin order of $name: {[join $pins]} vs {[join $want]} ([files::rel $file])"
        }
    }
    return $bad
}

# The verdict from netgen's three files (any missing, empty, cut short or not read is a FAIL) and the pin-order
# misses of the reference (lvs::pin_order's, each failing the verdict); writes the report (VERDICT line first) and
# returns {ok reason}. lvs::compare calls it after netgen; tests/test_garbled.tcl on copies.
proc lvs::judge_files {cell jsonfile outfile logfile report {order {}}} {
    signoff::checked lvs $cell $report {
        foreach f [list $jsonfile $outfile $logfile] {
            if {![file exists $f] || [file size $f] == 0} {error "netgen's [file tail $f] missing or empty"}
        }
        lassign [lvs::judge $cell [signoff::read_file $jsonfile] [signoff::read_file $outfile] \
                     [signoff::read_file $logfile]] ok detail
        if {[llength $order]} {
            set detail [join [concat [expr {$ok ? {} : [list $detail]}] $order] "; "]
            set ok 0
        }
    }
    list $ok $detail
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

# netgen on an extracted netlist against the reference, and the reference's pin order; returns {ok reason}.
proc lvs::compare {cell spice ref report} {
    set base [file normalize [file rootname $report]]
    file mkdir [file dirname $base]
    file delete $base.out $base.json $base.netgen_log
    foreach f [list $spice $ref] {
        if {![file exists $f]} {
            signoff::verdict lvs $cell 0 "error: $f not found" $report
            return [list 0 "error: $f not found"]
        }
    }
    if {[catch {signoff::pdk_file libs.tech netgen sky130A_setup.tcl} setup]} {
        signoff::verdict lvs $cell 0 "error: $setup" $report
        return [list 0 "error: $setup"]
    }
    catch {exec netgen -batch lvs "[file normalize $spice] $cell" "[file normalize $ref] $cell" $setup \
               $base.out -json < /dev/null > $base.netgen_log 2>@1}
    # a pin order that cannot be checked (no interface to take it from) is a miss too, never a silent pass
    if {[catch {lvs::pin_order $cell $ref} order]} { set order [list "pin order: $order"] }
    lvs::judge_files $cell $base.json $base.out $base.netgen_log $report $order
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
