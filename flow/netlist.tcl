# Schematic netlists of the cells: build with xschem in batch, derive the committed view, check the view.
#   tclsh flow/netlist.tcl build CELL.sch OUT.spice      netlist one schematic (hierarchical, LVS form)
#   tclsh flow/netlist.tcl view OUT.spice VIEW.spice     write the committed view (host-path lines removed)
#   tclsh flow/netlist.tcl check CELL OUT.spice VIEW.spice   VERDICT netlist CELL PASS|FAIL; exit 1 on FAIL
# Needs $PDK_ROOT (sky130A) and xschem on PATH. Run by mk/schematic.mk.

source [file join [file dirname [info script]] files.tcl]

namespace eval netlist {
    # xschem writes the absolute schematic and symbol paths: they change with the checkout, so the view drops them.
    variable volatile {^\*\* (sch_path|sym_path): }

    proc kit_rc {} {
        if {![info exists ::env(PDK_ROOT)]} { fail "nokit: PDK_ROOT is not set" }
        set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
        set rc [file join $::env(PDK_ROOT) $pdk libs.tech xschem xschemrc]
        if {![file exists $rc]} { fail "nokit: $rc not found" }
        return $rc
    }

    proc fail {msg} { puts stderr "netlist: $msg"; exit 1 }

    proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }

    # xschem resolves the ../<cell>/<cell>.sym references of a schematic against the working directory, so it runs in
    # the schematic's folder. It exits 0 even when a symbol is missing: the netlist text is the verdict. It writes
    # into a folder of its own; the netlist is renamed to OUT once judged, so a cut-short run leaves no OUT.
    proc build {sch out} {
        set rc [kit_rc]
        set sch [file normalize $sch]
        set final [file normalize $out]
        set cell [file rootname [file tail $sch]]
        set log [file rootname $final].log
        set work [file join [file dirname $final] .work_$cell]
        set out [file join $work [file tail $final]]
        file delete -force $final $work
        file mkdir $work
        cd [file dirname $sch]
        # xschem makes ~/.xschem on its first start; two first starts at once (make -j on an empty HOME, as in CI)
        # race and one exits 1. Each run gets a private HOME of its own.
        set ::env(HOME) [file join [file dirname $final] .home_$cell]
        file mkdir $::env(HOME)
        set cmd [list xschem -n -s -q -x --rcfile $rc --tcl {set lvs_netlist 1; set top_is_subckt 1} \
                     -o [file dirname $out] -N [file tail $out] [file tail $sch]]
        if {[catch {exec {*}$cmd < /dev/null >& $log} err]} { fail "$cell: xschem failed ($err), see $log" }
        if {![file exists $out]} { fail "$cell: no netlist written, see $log" }
        set text [slurp $out]
        if {[regexp -line {^\*.*IS MISSING.*$} $text miss]} {
            file delete $out
            fail "$cell: $miss"
        }
        if {![regexp -line "^\\.subckt $cell " $text]} {
            file delete $out
            fail "$cell: no .subckt $cell line in the netlist"
        }
        file rename $out $final
    }

    proc view_text {out} {
        variable volatile
        set keep {}
        foreach line [split [string trimright [slurp $out] \n] \n] {
            if {![regexp $volatile $line]} { lappend keep $line }
        }
        return "[join $keep \n]\n"
    }

    proc view {out viewfile} { files::write $viewfile [view_text $out] }

    proc check {cell out viewfile} {
        if {![file exists $out]} {
            puts "VERDICT netlist $cell FAIL no fresh netlist"
            exit 1
        }
        if {![file exists $viewfile]} {
            puts "VERDICT netlist $cell FAIL no committed view $viewfile"
            exit 1
        }
        if {[view_text $out] ne [slurp $viewfile]} {
            puts "VERDICT netlist $cell FAIL stale view (make netlist-update writes it)"
            exit 1
        }
        puts "VERDICT netlist $cell PASS"
    }
}

switch -- [lindex $argv 0] {
    build { netlist::build {*}[lrange $argv 1 end] }
    view  { netlist::view {*}[lrange $argv 1 end] }
    check { netlist::check {*}[lrange $argv 1 end] }
    default { netlist::fail "usage: build CELL.sch OUT.spice | view OUT.spice VIEW.spice | check CELL OUT.spice VIEW.spice" }
}
