# cells.tcl: the blocks under cells/ and what the flow does with each, found from the folders and spec/spec.tsv.
# make (mk/discover.mk) and the flow scripts ask here, so no other file of mk/ or flow/ names a cell or a bench.
#   source [file join $top flow cells.tcl]
# A folder cells/<name>/ is a block; its views share the basename <name>:
#   schematic cell  <name>.sch, with <name>.sym and the committed netlist view <name>.spice
#   layout cell     a schematic cell with a Magic generator <name>.tcl (namespace <name>, proc draw); every layout
#                   needs its schematic as LVS reference, so a generator alone is not a cell but a
#   library         <name>.tcl without <name>.sch: drawing code generators source. A cell uses the libraries whose
#                   name its generator, a generator of its subtree or a library it uses holds as a word.
#   subcells        the cells its schematic places, from the `C {../<sub>/<sub>.sym} ...` lines of <name>.sch
#   benches         each <bench>.spice (ngspice deck) with <bench>.tcl beside it (its figures: flow/bench.tcl);
#                   the DUT of a bench is the block whose folder holds it, or the kit standard cell its script names
#                   (variable kit_cell: a bench of a kit cell needs no schematic in its folder)
#   sta benches     sta_<block>, named by a spec row, for a block folder: static timing of the block's netlist
#                   (flow/sta.tcl; netlists and conditions from flow/timing.tcl and spec/timing.tsv)
#   signoff.tcl     the sign-off declarations the views cannot give (cells::decl below)
#   pex             a block gets an RC-extracted view when a spec row of one of its benches lists view pex
# Procs:
#   cells::names                     every block folder
#   cells::schematic / layout        schematic / layout cells, every cell after the cells it places
#   cells::libraries                 library folders
#   cells::subcells C / subtree C    the cells C places / and theirs, leaves first
#   cells::libraries_of C            libraries C's layout is drawn with
#   cells::benches                   every bench; bench_block B: its block; bench_corners B VIEW: spec corners
#   cells::bench B                   dict block kind deck mc extras reads reads_figures kit_cell conditions
#                                    (kind spice: from B.tcl; kind sta: a timing run, no deck)
#   cells::sta_benches               every sta_<block> a spec row names
#   cells::conditions B VIEW CORNER  dict fet rc temp vdd (+ the bench's own keys): what a run of B at a spec corner
#                                    uses; a bench that runs at other conditions (a Liberty's) says so by its
#                                    conditions proc, and its result header carries them
#   cells::bench_netlist VIEW B      the DUT netlist of B in a view, as its result header names it
#   cells::pex                       blocks with an RC-extracted view
#   cells::guard_units C / faults    declarations of signoff.tcl (faults: list of {block name})
#   cells::view_netlist VIEW C       repository-relative netlist of C in a view (sch: xschem, pex: RC-extracted)
#   tclsh flow/cells.tcl make FILE   writes these as make variables into FILE (included by mk/discover.mk)
source [file join [file dirname [info script]] spec.tcl]
source [file join [file dirname [info script]] files.tcl]
source [file join [file dirname [info script]] timing.tcl]

namespace eval cells {
    variable root [file join $::spec::top cells]
    # view -> folder of its netlists, relative to the repository
    variable views {sch build/netlist pex build/pex}
}

proc cells::path {name args} {
    variable root
    return [file join $root $name {*}$args]
}

proc cells::view_file {name ext} { return [path $name $name.$ext] }
proc cells::has {name ext} { return [file exists [view_file $name $ext]] }

proc cells::names {} {
    variable root
    return [lsort [lmap d [glob -nocomplain -types d -directory $root *] {file tail $d}]]
}

proc cells::is_schematic {name} { return [has $name sch] }
proc cells::is_layout {name} { return [expr {[has $name sch] && [has $name tcl]}] }

proc cells::libraries {} {
    return [lmap n [names] {if {[has $n tcl] && ![has $n sch]} {set n} else continue}]
}

proc cells::subcells {name} {
    set out {}
    foreach {- sub} [regexp -all -inline -line {^C \{\.\./([^/{}]+)/\1\.sym\}} [files::read [view_file $name sch]]] {
        if {![is_schematic $sub]} { error "cells: $name.sch places $sub, which has no cells/$sub/$sub.sch" }
        if {$sub ni $out} { lappend out $sub }
    }
    return $out
}

proc cells::subtree {name {above {}}} {
    if {$name in $above} { error "cells: $name places itself ([join [concat $above $name] { -> }])" }
    set out {}
    foreach sub [subcells $name] {
        foreach c [concat [subtree $sub [concat $above $name]] [list $sub]] {
            if {$c ni $out} { lappend out $c }
        }
    }
    return $out
}

proc cells::schematic {} {
    set out {}
    foreach n [names] {
        if {![is_schematic $n]} continue
        foreach c [concat [subtree $n] [list $n]] {
            if {$c ni $out} { lappend out $c }
        }
    }
    return $out
}

proc cells::layout {} { return [lmap c [schematic] {if {[is_layout $c]} {set c} else continue}] }

proc cells::libraries_of {name} {
    set libs [libraries]
    set texts {}
    foreach c [concat [list $name] [subtree $name]] {
        if {[has $c tcl]} { lappend texts [files::read [view_file $c tcl]] }
    }
    set used {}
    while {[llength $texts]} {
        set texts [lassign $texts text]
        foreach l $libs {
            if {$l ni $used && [regexp "\\m$l\\M" $text]} {
                lappend used $l
                lappend texts [files::read [view_file $l tcl]]
            }
        }
    }
    return $used
}

# bench -> block, over every block folder; the first call builds it.
proc cells::bench_index {} {
    variable bench_index
    if {[info exists bench_index]} { return $bench_index }
    set index {}
    foreach block [names] {
        foreach deck [lsort [glob -nocomplain -directory [path $block] *.spice]] {
            set b [file rootname [file tail $deck]]
            if {$b eq $block} continue
            if {![file exists [path $block $b.tcl]]} {
                error "cells: deck cells/$block/$b.spice has no $b.tcl beside it"
            }
            if {[dict exists $index $b]} { error "cells: bench $b in cells/[dict get $index $b]/ and cells/$block/" }
            dict set index $b $block
        }
    }
    return [set bench_index $index]
}

proc cells::benches {} { return [dict keys [bench_index]] }

# sta_<block> for every spec row that names it, where cells/<block>/ exists.
proc cells::sta_benches {} {
    set out {}
    foreach r [spec::rows] {
        set b [dict get $r bench]
        if {[regexp {^sta_(.+)$} $b - block] && [file isdirectory [path $block]] && $b ni $out} { lappend out $b }
    }
    return $out
}

proc cells::bench_block {bench} {
    if {$bench in [sta_benches]} { return [string range $bench 4 end] }
    set index [bench_index]
    if {![dict exists $index $bench]} { error "cells: no bench $bench (no cells/<block>/$bench.spice)" }
    return [dict get $index $bench]
}

# What a bench's script declares (namespace <bench>: variables mc, extras, reads, reads_figures, proc post).
proc cells::bench {name} {
    variable bench_info
    if {[info exists bench_info] && [dict exists $bench_info $name]} { return [dict get $bench_info $name] }
    set block [bench_block $name]
    if {$name in [sta_benches]} {
        set info [dict create block $block kind sta deck "" mc 0 reads {} reads_figures {} kit_cell "" \
            extras {setup_endpoints hold_endpoints sta_cq_rise_ns sta_cq_fall_ns lib_cq_rise_ns lib_cq_fall_ns cq_cell_count} \
            conditions [list timing::sta_conditions $block]]
        dict set bench_info $name $info
        return $info
    }
    uplevel #0 [list source [path $block $name.tcl]]
    if {[info commands ::${name}::post] eq ""} { error "cells: cells/$block/$name.tcl defines no ${name}::post" }
    set info [dict create block $block kind spice deck [path $block $name.spice]]
    foreach {key default} {mc 0 extras {} reads {} reads_figures {} kit_cell ""} {
        dict set info $key [expr {[info exists ::${name}::$key] ? [set ::${name}::$key] : $default}]
    }
    dict set info conditions [expr {[info commands ::${name}::conditions] ne "" ? "::${name}::conditions" : ""}]
    if {[dict get $info kit_cell] eq "" && ![is_schematic $block]} {
        error "cells: bench $name in cells/$block/, which has no schematic to be its DUT (and names no kit_cell)"
    }
    foreach r [dict get $info reads] { bench_block $r }
    dict set bench_info $name $info
    return $info
}

proc cells::conditions {bench view corner_id} {
    set c [spec::corner $corner_id]
    set out [dict create]
    foreach k {fet rc temp vdd} { dict set out $k [dict get $c $k] }
    set cmd [dict get [bench $bench] conditions]
    if {$cmd ne ""} { set out [dict merge $out [uplevel #0 [list {*}$cmd $view $corner_id]]] }
    return $out
}

proc cells::bench_netlist {view bench} {
    set info [bench $bench]
    if {[dict get $info kind] eq "sta"} { return [timing::netlist $view [dict get $info block]] }
    if {[dict get $info kit_cell] ne ""} { return [timing::kit_spice_text [dict get $info kit_cell]] }
    return [view_netlist $view [dict get $info block]]
}

proc cells::bench_corners {bench view} {
    set out {}
    foreach r [spec::rows] {
        if {[dict get $r bench] eq $bench && $view in [spec::row_views $r]} { lappend out {*}[spec::row_corners $r] }
    }
    return [lsort -unique $out]
}

# A spec row naming a bench that is not there yet builds nothing: its verdict fails on the missing result and
# tests/test_spec_consistency.tcl names it.
proc cells::pex {} {
    set out {}
    foreach r [spec::rows] {
        set b [dict get $r bench]
        # an STA bench's pex view is the digital flow's routed netlist and SPEF, not a Magic extraction
        if {"pex" ni [spec::row_views $r] || $b in [sta_benches] || [catch {bench_block $b} block] || $block in $out} continue
        if {![is_layout $block]} {
            error "cells: spec row [dict get $r id] asks view pex of $block, which has no layout"
        }
        lappend out $block
    }
    return [lsort $out]
}

proc cells::view_netlist {view cell} {
    variable views
    if {![dict exists $views $view]} { error "cells: unknown view '$view' ([join [dict keys $views] {, }])" }
    return [dict get $views $view]/$cell.spice
}

# Sign-off declarations: cells/<block>/signoff.tcl is sourced in namespace ::block::<block>, where these commands
# are found. A fault's plant proc is defined in that namespace, so it may call helpers the same file defines.
#   guard UNITS               flow/guard.py checks one closed substrate ring around every instance of each unit
#   fault NAME PARAMS BODY    a fault flow/faults.tcl plants: proc ::block::<block>::plant_NAME PARAMS BODY
namespace eval cells::decl {}

proc cells::decl::guard {units} {
    upvar #0 ::cells::guards guards ::cells::loading block
    dict lappend guards $block {*}$units
}

proc cells::decl::fault {name params body} {
    upvar #0 ::cells::fault_names names ::cells::loading block
    dict lappend names $block $name
    uplevel 1 [list proc plant_$name $params $body]
}

proc cells::signoff {block} {
    variable loaded
    variable loading
    if {![info exists loaded]} { set loaded {} }
    if {$block in $loaded} return
    lappend loaded $block
    set file [path $block signoff.tcl]
    if {![file exists $file]} return
    set loading $block
    namespace eval ::block::$block [list namespace path ::cells::decl]
    namespace eval ::block::$block [list source $file]
}

proc cells::guard_units {block} {
    variable guards
    signoff $block
    if {![info exists guards] || ![dict exists $guards $block]} { return {} }
    return [dict get $guards $block]
}

proc cells::faults {} {
    variable fault_names
    set out {}
    set seen {}
    foreach block [names] {
        signoff $block
        if {![info exists fault_names] || ![dict exists $fault_names $block]} continue
        foreach name [dict get $fault_names $block] {
            if {[dict exists $seen $name]} {
                error "cells: fault $name declared by [dict get $seen $name] and $block"
            }
            dict set seen $name $block
            lappend out [list $block $name]
        }
    }
    return $out
}

# The make variables (mk/discover.mk says what each holds).
proc cells::make_text {} {
    variable views
    set out [list "# Written by flow/cells.tcl on every make run, from cells/ and spec/spec.tsv: do not edit."]
    set guarded {}
    foreach c [names] {
        if {![llength [guard_units $c]]} continue
        if {![is_layout $c]} { error "cells: cells/$c/signoff.tcl declares a guard, but $c has no layout" }
        lappend guarded $c
    }
    lappend out "BENCH_VIEWS := [dict keys $views]" "CELLS_SCH := [schematic]" "CELLS_LAYOUT := [layout]" \
        "CELLS_PEX := [pex]" "CELLS_GUARD := $guarded"
    foreach c [schematic] {
        lappend out "subcells.$c := [subcells $c]" "subtree.$c := [subtree $c]"
        if {[is_layout $c]} { lappend out "libs.$c := [libraries_of $c]" }
    }
    foreach c $guarded { lappend out "guard.$c := [guard_units $c]" }
    set mc {}
    foreach b [benches] {
        set info [bench $b]
        if {[dict get $info mc]} { lappend mc $b }
        lappend out "block.$b := [dict get $info block]" "reads.$b := [dict get $info reads]"
        foreach view [dict keys $views] {
            set corners [bench_corners $b $view]
            lappend out "corners.$view.$b := $corners"
            # the file a result depends on as its DUT: the view's netlist, or the kit's library of a kit cell
            set dut [bench_netlist $view $b]
            lappend out "dut.$view.$b := [expr {[string match {$PDK_ROOT/*} $dut] ? "\$(PDK_ROOT)[string range $dut 9 end]" : "\$(TOP)/$dut"}]"
            # make runs a bench after the result it reads, of the same view and corner: that one must be asked for
            foreach r [dict get $info reads] {
                foreach c $corners {
                    if {$c ni [bench_corners $r $view]} {
                        error "cells: $b reads $r, which no spec row runs at $view $c"
                    }
                }
            }
        }
    }
    lappend out "BENCHES := [benches]" "BENCHES_MC := $mc"
    # static timing: the benches sta_<block> whose block has its netlist source (<block>.v); the views and corners
    # of their rows, the netlist and the SPEF of each corner (mk/timing.mk)
    set sta {}
    foreach b [sta_benches] {
        set block [bench_block $b]
        if {![has $block v]} continue
        lappend sta $b
        lappend out "block.$b := $block"
        foreach view [dict keys $views] {
            set corners [bench_corners $b $view]
            lappend out "corners.$view.$b := $corners" "netlist.$view.$b := \$(TOP)/[timing::netlist $view $block]"
            foreach c $corners {
                set spef [dict get [conditions $b $view $c] spef]
                if {$spef ne "-"} { lappend out "spef.$view.$b.$c := \$(TOP)/$spef" }
            }
        }
    }
    lappend out "STA_BENCHES := $sta"
    return [join $out \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || [lindex $argv 0] ne "make"} {
        puts stderr "usage: tclsh flow/cells.tcl make FILE"
        exit 2
    }
    if {[catch {files::write [lindex $argv 1] "[cells::make_text]\n"} err]} {
        puts stderr $err
        exit 1
    }
}
