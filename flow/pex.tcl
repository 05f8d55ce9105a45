# RC extraction of one cell for the pex view, in its own Magic process (ext2spice settings persist within
# one): flatten into a copy that keeps only the top labels and ports, extract with resistance, extresist, ext2spice
# with every R and C kept. The copy's .subckt is renamed back to CELL so benches find it by name and connect by pin
# name; the "**FLOATING" notes ngspice cannot read are dropped. Checks: the pins are the reference's, each device
# type appears as often as the reference has fingers (Magic extracts one device per finger), and there are R and C
# parasitics.
#   tclsh flow/pex.tcl [-mag build/mag] [-ref build/netlist/CELL.spice] [-out build/pex/CELL.spice]
#         [-report build/reports/pex_CELL.txt] CELL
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

# Returns {ok detail}.
proc pex::run {cell magdir ref out report} {
    set work [signoff::path build signoff pex $cell]
    signoff::checked pex $cell $report {
        set mag [file normalize [file join $magdir $cell.mag]]
        if {![file exists $mag]} {error "$mag not found"}
        if {![file exists $ref]} {error "reference $ref not found"}
        set out [file normalize $out]
        file mkdir [file dirname $out]
        file delete -force $work $out
        set raw [file join $work ${cell}_flat.spice]
        signoff::magic_run $work pex [string map [list @MAG@ $mag @CELL@ $cell @RAW@ $raw] {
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
            extresist all
            ext2spice extresist on
            ext2spice subcircuit top on
            ext2spice cthresh 0 rthresh 0
            ext2spice -o @RAW@
        }]
        if {![file exists $raw]} {error "magic wrote no $raw"}
        set text [regsub -line "^\\.subckt ${cell}_flat " [signoff::read_file $raw] ".subckt $cell "]
        # ext2spice marks capacitors to a floating node with a trailing "**FLOATING", which ngspice reads as a
        # parameter and rejects.
        set text [regsub -all -line { \*\*FLOATING$} $text ""]
        files::write $out $text

        set bad {}
        set reftext [signoff::read_file $ref]
        set got [pex::pins $text $cell]
        set want [pex::pins $reftext $cell]
        if {[lsort $got] ne [lsort $want]} {lappend bad "pins {$got} vs {$want}"}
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
        set fingers [pex::ref_fingers $reftext $cell]
        if {[lsort -stride 2 $devs] ne [lsort -stride 2 $fingers]} {lappend bad "devices {$devs} vs fingers {$fingers}"}
        if {$nr == 0 || $nc == 0} {lappend bad "parasitics R=$nr C=$nc"}
        set ok [expr {[llength $bad] == 0}]
        set detail [expr {$ok ? "devices=[::tcl::mathop::+ {*}[dict values $devs]] R=$nr C=$nc" : [join $bad "; "]}]
    }
    list $ok $detail
}

if {[signoff::is_main [info script]]} {
    set opts [signoff::parse_args $argv [dict create mag [signoff::path build mag] ref "" out "" report ""] \
        {pex.tcl [-mag DIR] [-ref NETLIST] [-out FILE] [-report FILE] CELL}]
    set cell [dict get $opts cell]
    foreach {key default} [list ref [signoff::path build netlist $cell.spice] out [signoff::path build pex $cell.spice] \
            report [signoff::path build reports pex_$cell.txt]] {
        if {[dict get $opts $key] eq ""} {dict set opts $key $default}
    }
    lassign [pex::run $cell [dict get $opts mag] [dict get $opts ref] [dict get $opts out] [dict get $opts report]] ok
    exit [expr {!$ok}]
}
