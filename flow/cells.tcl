# cells.tcl: the blocks under cells/ and what the flow does with each, found from the folders and spec/spec.tsv.
# make (mk/discover.mk) and the flow scripts ask here, so no other file of mk/ or flow/ names a cell or a bench.
#   source [file join $top flow cells.tcl]
# A folder cells/<name>/ is a block; its views share the basename <name>:
#   schematic cell  <name>.sch, with <name>.sym and the committed netlist view <name>.spice
#   layout cell     a schematic cell with a Magic generator <name>.tcl (namespace <name>, proc draw); every layout
#                   needs its schematic as LVS reference, so a generator alone is not a cell but a
#   library         <name>.tcl without <name>.sch: drawing code generators source. A cell uses the libraries whose
#                   name its generator, a generator of its subtree or a library it uses holds as a word.
#   digital block   <name>.v without <name>.sch: RTL (module <name>) that flow/digital.tcl synthesizes to the kit's
#                   standard cells, places and routes; its layout is made from the routed DEF, its views are netlists
#                   under build/digital/<name>/ (sch: synthesized, pex: routed), as Verilog and as SPICE
#   subcells        the cells its schematic places, from the `C {../<sub>/<sub>.sym} ...` lines of <name>.sch
#   benches         each <bench>.spice (ngspice deck) or <bench>.v (Verilog bench, of a digital block) with
#                   <bench>.tcl beside it (its figures: flow/bench.tcl); the DUT is the block whose folder holds it,
#                   or the kit standard cell its script names (variable kit_cell: a bench of a kit cell needs no
#                   schematic or RTL in its folder)
#   sta benches     sta_<block>, named by a spec row, for a digital block: static timing of the block's Verilog
#                   netlists (flow/sta.tcl; conditions from flow/timing.tcl and spec/timing.tsv)
#   signoff.tcl     the sign-off declarations the views cannot give (cells::decl below)
# Planted faults are no part of a block's folder: each is a deliberate test bug defined under tests/faults/<block>/
# (cells::faults below), found by its folder and file like the blocks.
#   pex             a block gets an RC-extracted view when a spec row of one of its benches lists view pex
# Procs:
#   cells::names                     every block folder
#   cells::schematic / layout        schematic / layout cells, every cell after the cells it places
#   cells::digital                   digital blocks
#   cells::libraries                 library folders
#   cells::subcells C / subtree C    the cells C places / and theirs, leaves first
#   cells::libraries_of C            libraries C's layout is drawn with
#   cells::benches                   every bench; bench_block B: its block; bench_corners B VIEW: spec corners
#   cells::bench B                   dict block kind deck mc seeds extras reads reads_figures kit_cell beside with
#                                    sources conditions (kind spice or verilog: from B.tcl and its deck's
#                                    extension; kind sta: a timing run, no deck)
#   cells::with_netlists VIEW B      repository-relative netlists, in a view, of the other blocks B's deck simulates
#                                    with its DUT (its `with`)
#   cells::sta_benches               every sta_<block> a spec row names
#   cells::conditions B VIEW CORNER  dict fet rc temp vdd (+ the bench's own keys): what a run of B at a spec corner
#                                    uses; a bench that runs at other conditions (a Liberty's) says so by its
#                                    conditions proc, and its result header carries them
#   cells::pex                       blocks with an RC-extracted view
#   cells::view_state R V            live, pending or missing: row R's view V (pex is pending while an entry of
#                                    spec/unbuilt.tsv for its bench or block is not built; else live with a
#                                    layout, missing without); live_views R / pending_views R: R's views in those
#                                    states; built_when TEST: an unbuilt entry's test
#   cells::guard_units C             declarations of signoff.tcl
#   cells::faults                    the planted faults of tests/faults/<block>/<name>.tcl: list of {block name};
#                                    fault_what F: what fault F damages (its definition's first line)
#   cells::view_netlist VIEW C ?L?   repository-relative netlist of C in a view (sch: xschem, pex: RC-extracted;
#                                    a digital block: synthesized, routed) in language L (spice, or verilog)
#   cells::digital_file C WHAT       repository-relative file of digital block C's flow (build/digital/C/C.WHAT)
#   cells::bench_netlist VIEW B      the DUT netlist of B in a view, as its result header names it: its block's, in
#                                    its deck's language (Verilog for static timing), or the kit library of its kit_cell
#   cells::lvs_reference C           the netlist C's layout is compared with (schematic, or routed netlist)
#   cells::lvs_interface C           the file whose pin order C's reference must keep (its symbol, or a digital
#                                    block's synthesized netlist), repository-relative
#   tclsh flow/cells.tcl make FILE   writes these as make variables into FILE (included by mk/discover.mk)
source [file join [file dirname [info script]] spec.tcl]
source [file join [file dirname [info script]] files.tcl]
source [file join [file dirname [info script]] timing.tcl]

namespace eval cells {
    variable root [file join $::spec::top cells]
    # view -> folder of its netlists, relative to the repository
    variable views {sch build/netlist pex build/pex}
    # a digital block's netlists: view -> build/digital/<block>/<block>.<stage>.<spice|v>
    variable digital_stages {sch syn pex route}
    # the record of what is not built yet (flow/record.tcl reads it whole; here: the views it holds)
    variable unbuilt_file [spec::path unbuilt.tsv]
    # the planted faults' definitions: <faults_root>/<block>/<name>.tcl
    variable faults_root [file join $::spec::top tests faults]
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
proc cells::is_digital {name} { return [expr {[has $name v] && ![has $name sch]}] }
proc cells::digital {} { return [lmap n [names] {if {[is_digital $n]} {set n} else continue}] }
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
    variable deck_index
    set index {}
    set deck_index {}
    foreach block [names] {
        foreach deck [lsort [glob -nocomplain -directory [path $block] *.spice *.v]] {
            set b [file rootname [file tail $deck]]
            if {$b eq $block} continue
            if {![file exists [path $block $b.tcl]]} {
                error "cells: deck cells/$block/[file tail $deck] has no $b.tcl beside it"
            }
            if {[file extension $deck] eq ".v" && ![is_digital $block]} {
                error "cells: Verilog bench $b in cells/$block/, which is not a digital block"
            }
            if {[dict exists $index $b]} { error "cells: bench $b twice (cells/[dict get $index $b]/, cells/$block/)" }
            dict set index $b $block
            dict set deck_index $b $deck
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
    # (the prefix first: sta_benches reads the spec table, and the verdicts ask for every row and view)
    if {[string match sta_* $bench] && $bench in [sta_benches]} { return [string range $bench 4 end] }
    set index [bench_index]
    if {![dict exists $index $bench]} { error "cells: no bench $bench (no cells/<block>/$bench.spice or .v, and no sta_<block> of a spec row)" }
    return [dict get $index $bench]
}

# What a bench's script declares (namespace <bench>: variables mc, seeds, extras, reads, reads_figures, kit_cell, beside,
# with, sources, procs post and conditions; flow/bench.tcl says what each means); an STA bench has no script, its record is fixed here.
proc cells::bench {name} {
    variable bench_info
    if {[info exists bench_info] && [dict exists $bench_info $name]} { return [dict get $bench_info $name] }
    set block [bench_block $name]
    if {$name in [sta_benches]} {
        if {![is_digital $block]} { error "cells: $name times cells/$block/, which is not a digital block (no $block.v)" }
        set info [dict create block $block kind sta deck "" mc 0 seeds "" reads {} reads_figures {} kit_cell "" with {} \
            extras {setup_endpoints hold_endpoints cq_cells sta_cq_ns lib_cq_ns} \
            conditions [list timing::sta_conditions $block]]
        dict set bench_info $name $info
        return $info
    }
    uplevel #0 [list source [path $block $name.tcl]]
    if {[info commands ::${name}::post] eq ""} { error "cells: cells/$block/$name.tcl defines no ${name}::post" }
    bench_index
    variable deck_index
    set deck [dict get $deck_index $name]
    set info [dict create block $block kind [dict get {.spice spice .v verilog} [file extension $deck]] deck $deck]
    foreach {key default} {mc 0 seeds "" extras {} reads {} reads_figures {} kit_cell "" beside "" with {} sources {}} {
        dict set info $key [expr {[info exists ::${name}::$key] ? [set ::${name}::$key] : $default}]
    }
    dict set info conditions [expr {[info commands ::${name}::conditions] ne "" ? "::${name}::conditions" : ""}]
    if {[dict get $info kit_cell] eq "" && ![is_schematic $block] && ![is_digital $block]} {
        error "cells: bench $name in cells/$block/, which has no schematic or RTL to be its DUT (and names no kit_cell)"
    }
    if {[dict get $info kit_cell] ne "" && [dict get $info kind] ne "spice"} {
        error "cells: bench $name names a kit_cell, but a kit cell is simulated by an ngspice deck only"
    }
    foreach r [dict get $info reads] { bench_block $r }
    # a bench that reads several results names the figures it needs of each (flow/bench.tcl)
    if {[llength [dict get $info reads]] > 1} {
        set rf [dict get $info reads_figures]
        if {[catch {dict keys $rf} keys] || [lsort $keys] ne [lsort [dict get $info reads]]} {
            error "cells: $name reads [dict get $info reads]: its reads_figures must be a dict of those benches -> figures"
        }
    }
    # the other blocks its deck simulates with the DUT: block -> {pin net ...}
    if {[catch {dict size [dict get $info with]}]} { error "cells: $name: with must be a dict block -> {pin net ...}" }
    dict for {wb map} [dict get $info with] {
        if {![is_schematic $wb] && ![is_digital $wb]} { error "cells: $name runs with $wb, which has no cells/$wb/$wb.sch or .v" }
        if {$wb eq $block} { error "cells: $name runs with its own block $wb (the DUT is already there)" }
        if {[catch {dict size $map}]} { error "cells: $name: the with map of $wb must be {pin net ...}" }
    }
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

proc cells::bench_corners {bench view} {
    set out {}
    foreach r [spec::rows] {
        if {[dict get $r bench] eq $bench && $view in [live_views $r]} { lappend out {*}[spec::view_corners $r $view] }
    }
    return [lsort -unique $out]
}

# A view of a row is live (built, run and judged), pending or missing. The extracted view of a schematic block
# without a layout generator cannot be built: it is pending ("not built yet") only by a committed entry of
# spec/unbuilt.tsv (kind view, item <block>.<view> or <bench>.<view>, with its reason); without one it is missing,
# and the verdicts fail it (verdict::row_checks). Nothing is run for a pending or missing view; flow/unmet.tcl keeps
# the row on the unmet list until the view is live.
# A view entry may name the block (<block>.<view>: every bench of it) or one bench (<bench>.<view>): a block with a
# layout has its extracted view, yet the benches its entries name stand pending until their entries are built.
proc cells::view_state {row view} {
    if {$view ne "pex" || [catch {bench_block [dict get $row bench]} block]} { return live }
    set open [unbuilt_views]
    if {"[dict get $row bench].$view" in $open || "$block.$view" in $open} { return pending }
    if {[is_digital $block] || [is_layout $block]} { return live }
    return missing
}

# The items of kind view in spec/unbuilt.tsv (<block>.<view> or <bench>.<view>) whose built_when test does not hold
# yet: the views that stand "not built yet" by record.
proc cells::unbuilt_views {} {
    variable unbuilt_file
    variable unbuilt_read
    if {![file exists $unbuilt_file]} { return {} }
    # read once per file and modification (the verdicts ask for every row and view)
    set key [list $unbuilt_file [file mtime $unbuilt_file]]
    if {![info exists unbuilt_read] || [lindex $unbuilt_read 0] ne $key} {
        set unbuilt_read [list $key [lmap e [spec::read_tsv $unbuilt_file] {
            if {[dict get $e kind] eq "view" && ![built_when [dict get $e built_when]]} {dict get $e item} else continue}]]
    }
    return [lindex $unbuilt_read 1]
}

# The test of an unbuilt entry's built_when (spec/unbuilt.tsv; flow/record.tcl checks the record): layout:<cell>,
# cell:<cell>, file:<path>, guard:<block>, fault:<block>/<name> (tests/faults/<block>/<name>.tcl defines that planted
# fault), step:<name> (a step of tests/run.tcl),
# caught:<fault>/<gate> (make faults' last report has the fault caught by that gate), harmless.
proc cells::built_when {test} {
    if {$test eq "harmless"} { return 1 }
    if {![regexp {^(layout|cell|file|guard|fault|step|caught|row):(\S+)$} $test -> what arg]} {
        error "built_when '$test' (layout:, cell:, file:, guard:, fault:, step:, caught:, row:, harmless)"
    }
    switch -- $what {
        layout { return [is_layout $arg] }
        cell   { return [expr {[is_schematic $arg] || [is_digital $arg]}] }
        file   { return [file exists [file join $::spec::top $arg]] }
        guard  { return [expr {[file isdirectory [path $arg]] && [llength [guard_units $arg]] > 0}] }
        fault  { return [expr {[split $arg /] in [faults]}] }
        step   { return [expr {$arg in [steps]}] }
        caught { return [caught {*}[split_caught $arg]] }
        row    { return [expr {![catch {spec::row $arg}]}] }
    }
}

# caught:<fault>/<gate>: the planted fault <fault> is declared and caught by <gate> in the last run of make faults
# (its report build/reports/faults.txt); before that run, or when the gate missed it, it stands not built.
proc cells::split_caught {arg} {
    set i [string first / $arg]
    if {$i < 1 || $i == [string length $arg] - 1} { error "caught:$arg is not <fault>/<gate>" }
    return [list [string range $arg 0 [expr {$i - 1}]] [string range $arg [expr {$i + 1}] end]]
}

proc cells::caught {fault gate} {
    variable faults_report
    if {$fault ni [lmap f [faults] {lindex $f 1}]} { return 0 }
    set report [expr {[info exists faults_report] ? $faults_report : [file join $::spec::top build reports faults.txt]}]
    if {![file exists $report]} { return 0 }
    set prefix "VERDICT fault $fault PASS caught by $gate "
    foreach line [split [files::read $report] \n] {
        if {[string equal -length [string length $prefix] $prefix $line]} { return 1 }
    }
    return 0
}

# The steps of tests/run.tcl (its `set steps` list); none in a tree without the harness (the scratch copies of the
# flow that the tests make), where every step: entry stands not built.
proc cells::steps {} {
    set path [file join $::spec::top tests run.tcl]
    if {![file exists $path]} { return {} }
    set text [files::read $path]
    if {![regexp {\nset steps \{(.*?)\n\}} $text -> body]} { error "tests/run.tcl: no 'set steps' list" }
    return [lmap {name flag cmd} $body {set name}]
}

# The views of a row in each state: spec::row_views split by view_state.
proc cells::live_views {row} { return [views_in $row live] }
proc cells::pending_views {row} { return [views_in $row pending] }
proc cells::views_in {row state} {
    return [lmap v [spec::row_views $row] {if {[view_state $row $v] eq $state} {set v} else continue}]
}

# A spec row naming a bench that is not there yet builds nothing: its verdict fails on the missing result and
# tests/test_spec_consistency.tcl names it.
proc cells::pex {} {
    set out {}
    foreach r [spec::rows] {
        set b [dict get $r bench]
        if {"pex" ni [live_views $r] || [catch {bench_block $b} block] || $block in $out} continue
        # a digital block's pex view is its routed netlist (and, for static timing, its SPEF), made by place and route
        if {[is_digital $block]} continue
        lappend out $block
    }
    return [lsort $out]
}

proc cells::view_netlist {view cell {lang spice}} {
    variable views
    variable digital_stages
    if {![dict exists $views $view]} { error "cells: unknown view '$view' ([join [dict keys $views] {, }])" }
    set ext [dict get {spice spice verilog v} $lang]
    if {[is_digital $cell]} { return [digital_file $cell [dict get $digital_stages $view].$ext] }
    if {$lang ne "spice"} { error "cells: $cell has no $lang netlist" }
    return [dict get $views $view]/$cell.spice
}

# A file of a digital block's flow, repository-relative: build/digital/<block>/<block>.<what> (netlists, SPEF).
proc cells::digital_file {block what} { return build/digital/$block/$block.$what }

# A kit cell's library is named by $PDK_ROOT (no host path); a Verilog bench and static timing read the block's
# Verilog netlist, an ngspice deck its SPICE one.
proc cells::bench_netlist {view bench} {
    set info [bench $bench]
    if {[dict get $info kit_cell] ne ""} { return [timing::kit_spice_text [dict get $info kit_cell]] }
    return [view_netlist $view [dict get $info block] [expr {[dict get $info kind] eq "spice" ? "spice" : "verilog"}]]
}

# The netlists, in a view, of the blocks a bench's deck simulates with its DUT (its `with`), repository-relative.
proc cells::with_netlists {view bench} {
    return [lmap b [dict keys [dict get [bench $bench] with]] {view_netlist $view $b}]
}

# A file as make names it: under $(PDK_ROOT) for the kit's ($PDK_ROOT/... as bench_netlist writes it), else under
# $(TOP) (a repository-relative path).
proc cells::make_path {path} {
    if {[string match {$PDK_ROOT/*} $path]} { return "\$(PDK_ROOT)[string range $path 9 end]" }
    return "\$(TOP)/$path"
}

proc cells::lvs_reference {cell} {
    if {[is_digital $cell]} { return [view_netlist pex $cell] }
    return [view_netlist sch $cell]
}

# A parent's schematic instances a cell by position, in the order of its symbol's pins (xschem writes every instance
# line and the cell's own .subckt line in that order), and netgen matches the pins of a compared pair by name: the
# pin order of the LVS reference is therefore checked against this file (flow/lvs.tcl). A digital block has no
# symbol; its routed netlist keeps the order of its synthesized one (its sch view, the RTL's port order).
proc cells::lvs_interface {cell} {
    if {[is_digital $cell]} { return [view_netlist sch $cell] }
    if {![is_schematic $cell]} { error "cells: $cell is no schematic cell or digital block, so it has no pin order" }
    return cells/$cell/$cell.sym
}

# Sign-off declarations: cells/<block>/signoff.tcl is sourced in namespace ::block::<block>, where these commands
# are found (a planted fault is no sign-off declaration: cells::faults below).
#   guard UNITS               flow/guard.py checks one closed substrate ring around every instance of each unit
#   pex_lumped NETS           the nets (wide supply nets) whose resistor network the pex view leaves out, their
#                             capacitance kept (flow/pex.tcl); the full extraction stays beside it as the netlist
#                             kind `full` (beside_netlist), for a bench that holds the one against the other
namespace eval cells::decl {}

proc cells::decl::pex_lumped {nets} {
    upvar #0 ::cells::lumped lumped ::cells::loading block
    dict lappend lumped $block {*}$nets
}

proc cells::decl::guard {units} {
    upvar #0 ::cells::guards guards ::cells::loading block
    dict lappend guards $block {*}$units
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

proc cells::pex_lumped {block} {
    variable lumped
    signoff $block
    if {![info exists lumped] || ![dict exists $lumped $block]} { return {} }
    return [dict get $lumped $block]
}

# The full extraction of a block whose pex view is the reduced one (pex_lumped), repository-relative: every net's
# resistance kept; "" for a block without lumped nets (its pex view is the full extraction).
proc cells::pex_full {block} {
    variable views
    if {![llength [pex_lumped $block]]} { return "" }
    return [dict get $views pex]/$block.full.spice
}

# The netlist a bench's `beside` names, repository-relative: a view's (sch, pex), or `full`, the block's full
# extraction (pex_full).
proc cells::beside_netlist {kind block} {
    if {$kind eq "full"} {
        set full [pex_full $block]
        if {$full eq ""} { error "cells: $block declares no pex_lumped, so it has no full extraction" }
        return $full
    }
    return [view_netlist $kind $block]
}

# Planted faults, each a deliberate test bug applied to a copy of the built views (flow/faults.tcl plants it and
# runs the gates that must catch it). One file a fault: tests/faults/<block>/<name>.tcl, <block> a folder of cells/;
# adding a fault is adding its file. The file's first line is `# Deliberate test bug: <what it damages>`, then its
# comment and exactly one declaration
#   fault <name> {dir} BODY     BODY plants the fault in the copy under $dir and returns what must catch it (the
#                               dict flow/faults.tcl describes); <name> is the file's name
# sourced in namespace ::fault::<name> (the plant proc is ::fault::<name>::plant, and helper procs the file defines
# stay its own). A file that breaks any of this stops the discovery with an error: a garbled fault is never skipped.
namespace eval cells::faultdecl {}

proc cells::faultdecl::fault {name params body} {
    upvar #0 ::cells::fault_loading loading
    if {[llength $params] != 1} { error "fault $name takes one argument (the copy's folder), not {$params}" }
    lappend loading $name
    uplevel 1 [list proc plant $params $body]
}

# The first line of a fault's definition: what it damages, or an error.
proc cells::fault_first_line {file} {
    set fh [open $file r]
    set first [gets $fh]
    close $fh
    if {![regexp {^# Deliberate test bug: (\S.*)$} $first -> what]} {
        error "cells: [files::rel $file] does not begin with the line '# Deliberate test bug: <what it damages>'\
            (it begins '[string range $first 0 79]')"
    }
    return [string trim $what]
}

proc cells::faults {} {
    variable faults_root
    variable faults_read
    variable fault_whats
    if {[info exists faults_read] && [lindex $faults_read 0] eq $faults_root} { return [lindex $faults_read 1] }
    set out {}
    set seen [dict create]
    set whats [dict create]
    foreach dir [lsort [glob -nocomplain -types d -directory $faults_root *]] {
        set block [file tail $dir]
        if {![file isdirectory [path $block]]} {
            error "cells: [files::rel $dir] names no block (no cells/$block/)"
        }
        set others [lsearch -all -inline -not -glob [glob -nocomplain -types f -directory $dir *] *.tcl]
        if {[llength $others]} { error "cells: [files::rel $dir] holds files that are no fault definition: [lmap f $others {file tail $f}]" }
        foreach file [lsort [glob -nocomplain -types f -directory $dir *.tcl]] {
            set name [file rootname [file tail $file]]
            if {![regexp {^[a-z][a-z0-9_]*$} $name]} { error "cells: fault file [files::rel $file]: '$name' is no fault name" }
            if {[dict exists $seen $name]} {
                error "cells: fault $name defined twice ([files::rel [dict get $seen $name]], [files::rel $file])"
            }
            dict set whats $name [fault_first_line $file]
            variable fault_loading {}
            if {[namespace exists ::fault::$name]} { namespace delete ::fault::$name }
            namespace eval ::fault::$name [list namespace path ::cells::faultdecl]
            if {[catch {namespace eval ::fault::$name [list source $file]} err]} {
                error "cells: fault file [files::rel $file] does not load: $err"
            }
            if {$fault_loading ne [list $name]} {
                error "cells: [files::rel $file] must declare the one fault $name (it declares: [expr {[llength $fault_loading] ? $fault_loading : "none"}])"
            }
            dict set seen $name $file
            lappend out [list $block $name]
        }
    }
    set fault_whats $whats
    set faults_read [list $faults_root $out]
    return $out
}

# What fault NAME damages: its definition's first line after "Deliberate test bug: ".
proc cells::fault_what {name} {
    variable fault_whats
    faults
    if {![dict exists $fault_whats $name]} { error "cells: no fault $name" }
    return [dict get $fault_whats $name]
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
        "CELLS_PEX := [pex]" "CELLS_GUARD := $guarded" "CELLS_DIGITAL := [digital]"
    foreach c [concat [layout] [digital]] {
        lappend out "lvs_ref.$c := [lvs_reference $c]" "lvs_pins.$c := [lvs_interface $c]"
    }
    foreach c [schematic] {
        lappend out "subcells.$c := [subcells $c]" "subtree.$c := [subtree $c]"
        if {[is_layout $c]} { lappend out "libs.$c := [libraries_of $c]" }
    }
    foreach c $guarded { lappend out "guard.$c := [guard_units $c]" }
    foreach c [pex] {
        if {![llength [pex_lumped $c]]} continue
        lappend out "pex_lumped.$c := [pex_lumped $c]" "pex_full.$c := [make_path [pex_full $c]]"
    }
    set mc {}
    foreach b [benches] {
        set info [bench $b]
        if {[dict get $info mc]} { lappend mc $b }
        lappend out "block.$b := [dict get $info block]" "reads.$b := [dict get $info reads]" \
            "deck.$b := [file tail [dict get $info deck]]"
        # files outside the block's folder that the bench's script or deck reads (its `sources`) are inputs too
        foreach f [dict get $info sources] {
            if {![file exists [file join $::spec::top $f]]} { error "cells: bench $b names a source $f that does not exist" }
        }
        lappend out "srcs.$b := [join [lmap f [dict get $info sources] {make_path $f}] { }]"
        # a deck that simulates its block's netlist of another view beside the DUT reads that netlist too
        if {[dict get $info beside] ne ""} {
            lappend out "beside.$b := [make_path [beside_netlist [dict get $info beside] [dict get $info block]]]"
        }
        foreach view [dict keys $views] {
            set corners [bench_corners $b $view]
            lappend out "corners.$view.$b := $corners" "dut.$view.$b := [make_path [bench_netlist $view $b]]"
            # the netlists of the blocks the deck simulates with its DUT are inputs too; each must be one the flow
            # builds in that view (an extracted one only for a block with a live extracted view), or make would
            # find no rule for it: a bench whose with block has none keeps that view pending (spec/unbuilt.tsv)
            if {[dict size [dict get $info with]]} {
                lappend out "with.$view.$b := [join [lmap f [with_netlists $view $b] {make_path $f}] { }]"
                if {[llength $corners]} {
                    foreach wb [dict keys [dict get $info with]] {
                        if {$view eq "pex" && ![is_digital $wb] && $wb ni [pex]} {
                            error "cells: $b runs with $wb on view pex ($corners), but $wb has no extracted view\
                                (a layout and a spec row of its benches on pex); an entry $b.pex of spec/unbuilt.tsv keeps the view pending"
                        }
                    }
                }
            }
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
    # static timing: the benches sta_<block> (of digital blocks); the views and corners of their rows, the netlist
    # and the SPEF of each corner (mk/timing.mk)
    foreach b [sta_benches] {
        lappend out "block.$b := [dict get [bench $b] block]"
        foreach view [dict keys $views] {
            set corners [bench_corners $b $view]
            lappend out "corners.$view.$b := $corners" "dut.$view.$b := [make_path [bench_netlist $view $b]]"
            foreach c $corners {
                set spef [dict get [conditions $b $view $c] spef]
                if {$spef ne "-"} { lappend out "spef.$view.$b.$c := [make_path $spef]" }
            }
        }
    }
    lappend out "STA_BENCHES := [sta_benches]"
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
