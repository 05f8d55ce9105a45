# RC extraction of one cell for the pex view, in its own Magic process (ext2spice settings persist within
# one): flatten into a copy that keeps only the top labels and ports, extract with resistance, extresist, ext2spice
# with every R and C kept. The copy's .subckt is renamed back to CELL so benches find it by name and connect by pin
# name; the "**FLOATING" notes ngspice cannot read are dropped. Checks: the pins are the reference's, each device
# type appears as often as the reference has fingers (Magic extracts one device per finger), and there are R and C
# parasitics.
# A cell whose signoff.tcl declares `pex_lumped NETS` (flow/cells.tcl) gets two netlists of one extraction: with every
# net's resistance into -full (build/pex/CELL.full.spice), and without the resistor network of NETS (wide supply nets:
# each stays one node, its capacitance kept) into -out, the pex view its benches run on; a bench holds the one
# against the other (the field's reduction of an extracted netlist too slow to simulate whole).
#   tclsh flow/pex.tcl [-mag build/mag] [-ref build/netlist/CELL.spice] [-out build/pex/CELL.spice]
#         [-report build/reports/pex_CELL.txt] [-lumped NETS -full FILE] CELL
# prints `VERDICT pex CELL PASS|FAIL <counts or reason>`, exits 1 on FAIL.
source [file join [file dirname [info script]] signoff_lib.tcl]

namespace eval pex {}

# SPICE text as logical lines (continuations joined, comments dropped), lower case kept.
proc pex::spice_lines {text} {
    set lines {}
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[string index $l 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    return $lines
}

# Pins of `.subckt cell` in a netlist.
proc pex::pins {text cell} {
    foreach l [pex::spice_lines $text] {
        if {[string tolower [lindex $l 0]] eq ".subckt" && [lindex $l 1] eq $cell} {
            return [lsearch -all -inline -not -glob [lrange $l 2 end] *=*]
        }
    }
    error "no .subckt $cell"
}

# Device fingers per kit device type under `cell` of a hierarchical reference netlist (nf and m multiply).
proc pex::ref_fingers {text cell} {
    set body {}
    foreach l [pex::spice_lines $text] {
        set key [string tolower [lindex $l 0]]
        if {$key eq ".subckt"} {set sub [lindex $l 1]; dict set body $sub {}; continue}
        if {$key eq ".ends"} {unset -nocomplain sub; continue}
        if {[info exists sub] && [string match -nocase x* $key]} {dict lappend body $sub $l}
    }
    pex::count_fingers $body $cell
}

proc pex::count_fingers {body cell} {
    if {![dict exists $body $cell]} {error "no .subckt $cell in the reference"}
    set count {}
    foreach l [dict get $body $cell] {
        set words [lsearch -all -inline -not -glob $l *=*]
        set type [lindex $words end]
        set mult 1
        foreach p [lsearch -all -inline -glob $l *=*] {
            lassign [split $p =] k v
            if {[string tolower $k] in {nf m}} {set mult [expr {$mult * $v}]}
        }
        if {[dict exists $body $type]} {
            dict for {t n} [pex::count_fingers $body $type] {dict incr count $t [expr {$n * $mult}]}
        } else {
            dict incr count $type $mult
        }
    }
    return $count
}

# The flattened cell extracted once, in one Magic run, into each netlist of `outs` ({file lumped-nets ...}):
# extresist and ext2spice run once per netlist over the same extraction, the nets of its list without a resistor
# network (Magic's extresist leaves them one node each, their capacitance kept). Returns the netlists' texts.
proc pex::extract {cell mag work outs} {
    file delete -force $work
    set body {}
    set raws {}
    set k 0
    foreach {out lumped} $outs {
        file delete -force $out
        set raw [file join $work ${cell}_flat_$k.spice]
        lappend raws $raw
        # extresist ignore takes one net a call: with several names it ignores only the last (Magic 8.3.629)
        foreach n $lumped { append body "extresist ignore $n\n" }
        append body "extresist all\next2spice -o $raw\n"
        incr k
    }
    signoff::magic_run $work pex [string map [list @MAG@ $mag @CELL@ $cell @BODY@ $body] {
        load @MAG@
        if {[cellname list self] ne "@CELL@"} {error "loaded [cellname list self], not @CELL@"}
        flatten -dotoplabels @CELL@_flat
        load @CELL@_flat
        select top cell
        extract do resistance
        extract all
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        ext2spice extresist on
        ext2spice subcircuit top on
        ext2spice cthresh 0 rthresh 0
        @BODY@
    }]
    set texts {}
    foreach {out lumped} $outs raw $raws {
        if {![file exists $raw]} {error "magic wrote no $raw"}
        set text [regsub -line "^\\.subckt ${cell}_flat " [signoff::read_file $raw] ".subckt $cell "]
        # ext2spice marks capacitors to a floating node with a trailing "**FLOATING", which ngspice reads as a
        # parameter and rejects.
        set text [regsub -all -line { \*\*FLOATING$} $text ""]
        files::write $out $text
        lappend texts $text
    }
    return $texts
}

# The resistors of a netlist on each of the nets named: {net count ...} (Magic names a net's nodes net.nK, net.tK).
proc pex::net_resistors {text nets} {
    set count [dict create]
    foreach n $nets { dict set count $n 0 }
    foreach l [pex::spice_lines $text] {
        if {[string toupper [string index $l 0]] ne "R"} continue
        foreach node [lrange $l 1 2] {
            set net [regsub {\.[nt][0-9]+$} $node ""]
            if {[dict exists $count $net]} { dict incr count $net; break }
        }
    }
    return $count
}

# Returns {ok detail}. With lumped nets, the netlist $out is the reduced one (those nets without resistance) and
# $full the cell extracted with every net's resistance, for the cross-check of the one against the other.
proc pex::run {cell magdir ref out report {lumped {}} {full ""}} {
    set work [signoff::path build signoff pex $cell]
    set err ""
    set mag [file normalize [file join $magdir $cell.mag]]
    if {![file exists $mag]} {
        set err "$mag not found"
    } elseif {![file exists $ref]} {
        set err "reference $ref not found"
    } elseif {[llength $lumped] && $full eq ""} {
        set err "lumped nets {$lumped} but no file for the full netlist"
    } else {
        set out [file normalize $out]
        file mkdir [file dirname $out]
        # the full netlist first: the ignored nets would stay ignored for a later extresist of the same run
        set outs {}
        if {[llength $lumped]} {
            set full [file normalize $full]
            file mkdir [file dirname $full]
            lappend outs $full {}
        }
        lappend outs $out $lumped
        if {[catch {pex::extract $cell $mag $work $outs} e]} {set err $e}
    }
    pex::judge $cell $ref $out $report $lumped $full $err
}

# The verdict on the extracted netlist(s) against the reference netlist REF (or a FAIL with the error `err` of the
# extraction): each netlist must be read whole (pex::netlist_errors), its pins the reference's, each device type
# as often as the reference has fingers, with R and C parasitics; with lumped nets, none of their resistors left
# in the reduced netlist OUT and some in the full one FULL. Writes the report; returns {ok detail}. pex::run calls
# it after the extraction; tests/test_garbled.tcl calls it on copies (missing, empty, cut short or garbled fail).
proc pex::judge {cell ref out report {lumped {}} {full ""} {err ""}} {
    signoff::checked pex $cell $report {
        if {$err ne ""} {error $err}
        if {![file exists $ref]} {error "reference $ref not found"}
        set names {}
        set files {}
        if {[llength $lumped]} { lappend names full; lappend files $full }
        lappend names out
        lappend files $out
        set texts {}
        foreach f $files {
            if {![file exists $f] || [file size $f] == 0} {error "extracted netlist $f missing or empty"}
            set text [signoff::read_file $f]
            set errs [pex::netlist_errors $text $cell]
            if {[llength $errs]} {error "[file tail $f]: [join $errs {; }]"}
            lappend texts $text
        }

        set bad {}
        set details {}
        set reftext [signoff::read_file $ref]
        set want [pex::pins $reftext $cell]
        set fingers [pex::ref_fingers $reftext $cell]
        foreach which $names text $texts {
            # a reason names the netlist only where there are two
            set tag [expr {![llength $lumped] ? "" : $which eq "full" ? "full: " : "reduced: "}]
            set got [pex::pins $text $cell]
            if {[lsort $got] ne [lsort $want]} {lappend bad "${tag}pins {$got} vs {$want}"}
            set devs {}
            set nr 0
            set nc 0
            foreach l [pex::spice_lines $text] {
                switch -glob -- [string toupper [string index $l 0]] {
                    X {dict incr devs [lindex [lsearch -all -inline -not -glob $l *=*] end]}
                    R {incr nr}
                    C {incr nc}
                }
            }
            if {[lsort -stride 2 $devs] ne [lsort -stride 2 $fingers]} {lappend bad "${tag}devices {$devs} vs fingers {$fingers}"}
            if {$nr == 0 || $nc == 0} {lappend bad "${tag}parasitics R=$nr C=$nc"}
            # the reduction must have happened, and only where asked: a lumped net keeps no resistor in the reduced
            # netlist and has some in the full one
            if {[llength $lumped]} {
                dict for {net n} [pex::net_resistors $text $lumped] {
                    if {$which eq "out" && $n > 0} {lappend bad "reduced: $n resistors on lumped net $net"}
                    if {$which eq "full" && $n == 0} {lappend bad "full: no resistor on net $net"}
                }
            }
            if {$tag eq "reduced: "} { set tag "reduced (no R on [join $lumped ,]): " }
            lappend details "${tag}devices=[::tcl::mathop::+ {*}[dict values $devs]] R=$nr C=$nc"
        }
        set ok [expr {[llength $bad] == 0}]
        set detail [expr {$ok ? [join [lreverse $details] "; "] : [join $bad "; "]}]
    }
    list $ok $detail
}

# What an extracted netlist of CELL holds that ext2spice does not write, as a list of errors: its lines (comments
# dropped, continuations joined) must be the one `.subckt CELL pins` first, then only device lines (X name, nodes,
# the kit device, key=value parameters), resistors and capacitors (R or C name, two nodes, a value), and the one
# `.ends` last. A line of anything else, a value that is not a number or a netlist cut short (no .ends) is an error.
proc pex::netlist_errors {text cell} {
    set lines [pex::spice_lines $text]
    set errs {}
    if {![llength $lines]} { return [list "no line"] }
    if {[lrange [lindex $lines 0] 0 1] ne [list .subckt $cell]} { lappend errs "the first line is not .subckt $cell" }
    if {[string tolower [lindex $lines end 0]] ne ".ends"} { lappend errs "no .ends at the end (cut short?)" }
    set num {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?[a-zA-Z]*$}
    foreach l [lrange $lines 1 end-1] {
        set ok 0
        switch -regexp -- [lindex $l 0] {
            {^[Xx]\S+$} {
                set words [lsearch -all -inline -not -glob $l *=*]
                set params [lsearch -all -inline -glob $l *=*]
                set ok [expr {[llength $words] >= 3 && [string match sky130_* [lindex $words end]] &&
                              [lsearch -all -inline -not -glob [lrange $l [llength $words] end] *=*] eq ""}]
                foreach p $params { if {![regexp {^[A-Za-z_]\w*=} $p] || ![regexp $num [lindex [split $p =] 1]]} { set ok 0 } }
            }
            {^[RrCc]\S+$} { set ok [expr {[llength $l] == 4 && [regexp $num [lindex $l 3]]}] }
        }
        if {!$ok} { lappend errs "a line not understood: '[string range $l 0 80]'" }
        if {[llength $errs] > 5} break
    }
    return $errs
}

if {[signoff::is_main [info script]]} {
    set opts [signoff::parse_args $argv [dict create mag [signoff::path build mag] ref "" out "" report "" lumped "" full ""] \
        {pex.tcl [-mag DIR] [-ref NETLIST] [-out FILE] [-report FILE] [-lumped NETS -full FILE] CELL}]
    set cell [dict get $opts cell]
    foreach {key default} [list ref [signoff::path build netlist $cell.spice] out [signoff::path build pex $cell.spice] \
            report [signoff::path build reports pex_$cell.txt]] {
        if {[dict get $opts $key] eq ""} {dict set opts $key $default}
    }
    lassign [pex::run $cell [dict get $opts mag] [dict get $opts ref] [dict get $opts out] [dict get $opts report] \
        [dict get $opts lumped] [dict get $opts full]] ok
    exit [expr {!$ok}]
}
