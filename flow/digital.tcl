# digital.tcl: the views of a digital block, a folder cells/<block>/ holding its RTL <block>.v (module <block>):
# synthesis to the kit's standard cells (Yosys), place and route (OpenROAD, flow/openroad_pnr.tcl), the layout
# view (Magic reads the DEF over the kit's own cell layouts), and SPICE views of its netlists (instances of the
# kit's cell netlists). Every kit cell is read from $PDK_ROOT; nothing of the kit is copied.
#   tclsh flow/digital.tcl synth BLOCK     -> build/digital/BLOCK/BLOCK.syn.v, .syn.spice; report
#                                             build/reports/synth_BLOCK.txt (VERDICT synth BLOCK: kit cells only)
#   tclsh flow/digital.tcl pnr BLOCK       -> BLOCK.def, BLOCK.route.v (no supply pins: simulation, timing),
#                                             BLOCK.route.pg.v (with them), BLOCK.route.spice, BLOCK.<rc>.spef for rc
#                                             min nom max; report build/reports/pnr_BLOCK.txt (VERDICT pnr BLOCK:
#                                             placement legal, no routing violation)
#   tclsh flow/digital.tcl layout BLOCK    -> build/mag/BLOCK.mag, build/gds/BLOCK.gds
#   tclsh flow/digital.tcl check NETLIST.v BLOCK ?REPORT?        the cell check alone (VERDICT synth BLOCK ...)
#   tclsh flow/digital.tcl spice NETLIST.v OUT.spice BLOCK        the SPICE view of a netlist alone
# All outputs of a step are written under temporary names and renamed once the step has checked them; the tools'
# scripts and logs stay in build/digital/BLOCK/<step>/. Exit 1 on any failure.
# Sourced by bench.tcl (the Verilog benches), faults.tcl and the tests for the procs below.
source [file join [file dirname [info script]] signoff_lib.tcl]

namespace eval digital {
    namespace import ::files::rel
    variable flow [file normalize [file dirname [info script]]]
    # The kit library the blocks are mapped to, and what place and route takes from it. The leakage and timing
    # views are those of the tt Liberty; the other corners' files sit beside it.
    variable lib sky130_fd_sc_hd
    variable liberty_tt sky130_fd_sc_hd__tt_025C_1v80.lib
    variable tech_lef sky130_fd_sc_hd__nom.tlef
    variable site unithd
    # constants come from the tie cell, port-to-port wires get a buffer (a netlist of cell instances only)
    variable tie {sky130_fd_sc_hd__conb_1 HI LO}
    variable buffer {sky130_fd_sc_hd__buf_2 A X}
    # The library is tapless: the tap cell goes in every row at most this far apart (um), so that no diffusion is
    # more than half of it from a tap (latch-up rules LU.2, LU.3 ask < 15 um).
    variable tap_cell sky130_fd_sc_hd__tapvpwrvgnd_1
    variable tap_distance 14
    # the rows' gaps: decoupling first, then plain fill (largest first)
    variable fillers {sky130_fd_sc_hd__decap_12 sky130_fd_sc_hd__decap_8 sky130_fd_sc_hd__decap_6
        sky130_fd_sc_hd__decap_4 sky130_fd_sc_hd__decap_3 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
    # supply nets of a block and the cell pins each one feeds (wells and bodies with their rail)
    variable supplies {vdd {VPWR VPB} vss {VGND VNB}}
    # Floorplan: cell area over this utilisation, a square core, pins in a margin around it.
    variable utilisation 0.40
    variable margin 2.5
    # RC corners of the parasitic extraction (the kit's OpenRCX rules of that name)
    variable rc_corners {min nom max}
}

proc digital::kit {args} { return [signoff::pdk_file {*}$args] }
proc digital::libref {args} { variable lib; return [kit libs.ref $lib {*}$args] }

# The folder of a block's digital views and the path of one of them (build/digital/<block>/<block>.<what>).
proc digital::dir {block} { return [signoff::path build digital $block] }
proc digital::file_of {block what} { return [file join [dir $block] $block.$what] }

proc digital::rtl {block} {
    set f [signoff::path cells $block $block.v]
    if {![file exists $f]} { error "no RTL cells/$block/$block.v" }
    return $f
}

# Runs a tool with its script in a fresh step folder; its output goes to step.log there.
proc digital::tool {block step argv} {
    set work [file join [dir $block] $step]
    set log [file join $work $step.log]
    set here [pwd]
    cd $work
    set failed [catch {exec {*}$argv < /dev/null > $log 2>@1} msg]
    cd $here
    if {$failed} {
        set tail [lrange [split [string trim [signoff::read_file $log]] \n] end-5 end]
        error "$step of $block failed (see [rel $log]):\n[join $tail \n]"
    }
    return [signoff::read_file $log]
}

proc digital::fresh {block step} {
    set work [file join [dir $block] $step]
    file delete -force $work
    file mkdir $work
    return $work
}

# --- netlists -------------------------------------------------------------------------------------------------

# A structural Verilog netlist (as Yosys and OpenROAD write it) -> dict with
#   module  its name;  ports  the port bits in order (buses MSB first);  dirs  port bit -> input|output|inout
#   insts   list of {name cell {pin net ...}}
# Anything else (an assign, a constant on a pin, a second module) is an error: the views stand on instances only.
proc digital::read_netlist {path} {
    set text [signoff::read_file $path]
    set text [regsub -all {/\*.*?\*/} $text ""]
    set text [regsub -all -line {//.*$} $text ""]
    # escaped identifiers (\name followed by a space) become plain words
    set text [regsub -all {\\(\S+)\s} $text {\1 }]
    set modules [regexp -all -inline {\mmodule\M} $text]
    if {[llength $modules] != 1} { error "[rel $path]: [llength $modules] modules, want one" }
    if {![regexp {\mmodule\s+(\S+)\s*\(([^)]*)\)\s*;(.*)\mendmodule\M} $text -> name portlist body]} {
        error "[rel $path]: no module header"
    }
    set ranges {}
    set dirs {}
    set insts {}
    foreach stmt [split $body \;] {
        set stmt [string trim [regsub -all {\s+} $stmt " "]]
        if {$stmt eq ""} continue
        if {[regexp {^(input|output|inout|wire)\s*(\[(\d+):(\d+)\])?\s*(.+)$} $stmt -> kind - msb lsb names]} {
            foreach n [split $names ,] {
                set n [string trim $n]
                if {$kind eq "wire"} continue
                dict set ranges $n [expr {$msb eq "" ? "" : [list $msb $lsb]}]
                dict set dirs $n $kind
            }
            continue
        }
        if {[regexp {^assign\M} $stmt]} { error "[rel $path]: an assign in the netlist ($stmt)" }
        if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $stmt -> cell inst conns]} {
            error "[rel $path]: cannot read '$stmt'"
        }
        set pins {}
        foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $conns] {
            if {[regexp {'[bhd]} $net]} { error "[rel $path]: constant $net on $inst.$pin" }
            if {$net eq ""} continue
            dict set pins $pin [string map {" " ""} $net]
        }
        lappend insts [list $inst $cell $pins]
    }
    set ports {}
    set pdirs {}
    foreach p [split $portlist ,] {
        set p [string trim $p]
        if {![dict exists $dirs $p]} { error "[rel $path]: port $p has no direction" }
        set r [dict get $ranges $p]
        if {$r eq ""} {
            set bits [list $p]
        } else {
            lassign $r msb lsb
            set step [expr {$msb >= $lsb ? -1 : 1}]
            set bits {}
            for {set i $msb} {$i != $lsb + $step} {incr i $step} { lappend bits "$p\[$i\]" }
        }
        foreach b $bits { lappend ports $b; dict set pdirs $b [dict get $dirs $p] }
    }
    return [dict create module $name ports $ports dirs $pdirs insts $insts]
}

# The pins of every kit cell in the order of its SPICE netlist: dict cell -> pins.
proc digital::cell_pins {} {
    variable cell_pins
    if {[info exists cell_pins]} { return $cell_pins }
    variable lib
    set cell_pins {}
    set text [regsub -all {\n\+} [signoff::read_file [libref spice $lib.spice]] " "]
    foreach {- cell pins} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+(.*)$} $text] {
        dict set cell_pins $cell [regexp -all -inline {\S+} $pins]
    }
    return $cell_pins
}

# The cells of a netlist that are not the kit library's: list of "inst cell" (empty when all are).
proc digital::foreign_cells {netlist} {
    variable lib
    set pins [cell_pins]
    set out {}
    foreach i [dict get $netlist insts] {
        lassign $i inst cell
        if {![string match ${lib}__* $cell] || ![dict exists $pins $cell]} { lappend out "$inst $cell" }
    }
    return $out
}

# The SPICE text of a netlist: one subcircuit BLOCK with the port bits and then the supplies as pins, an X line
# per instance in the kit cell's pin order. A supply pin the netlist leaves out goes to its supply net; any other
# pin left out is an error (an open input would float in the simulation and pass LVS unseen). ORDER (port bits):
# the order of the .subckt line's signals in place of the netlist's own, which must hold the same ports.
proc digital::spice_text {netlist block source {order {}}} {
    variable supplies
    variable lib
    if {[dict get $netlist module] ne $block} { error "$source holds module [dict get $netlist module], not $block" }
    set bad [foreign_cells $netlist]
    if {[llength $bad]} { error "$source: cells not of $lib: [join $bad {, }]" }
    set pins [cell_pins]
    set rail {}
    dict for {net cellpins} $supplies { foreach p $cellpins { dict set rail $p $net } }
    # a netlist written with its supply pins has them as ports already: signals first, then the supplies
    set signals [lmap p [dict get $netlist ports] {if {[dict exists $supplies $p]} continue else {set p}}]
    if {[llength $order]} {
        set want [lmap p $order {if {[dict exists $supplies $p]} continue else {set p}}]
        if {[lsort $want] ne [lsort $signals]} { error "$source: ports {$signals}, not {$want}" }
        set signals $want
    }
    set lines [list "* $block: $source as SPICE, instances of the kit's cell netlists (written by flow/digital.tcl)" \
                   ".include [libref spice $lib.spice]" \
                   ".subckt $block [join $signals] [join [dict keys $supplies]]"]
    foreach i [dict get $netlist insts] {
        lassign $i inst cell conns
        set nets {}
        foreach p [dict get $pins $cell] {
            if {[dict exists $conns $p]} {
                lappend nets [dict get $conns $p]
            } elseif {[dict exists $rail $p]} {
                lappend nets [dict get $rail $p]
            } else {
                error "$source: pin $p of $inst ($cell) is not connected"
            }
        }
        foreach p [dict keys $conns] {
            if {$p ni [dict get $pins $cell]} { error "$source: $inst ($cell) has no pin $p" }
        }
        lappend lines "X$inst [join $nets] $cell"
    }
    lappend lines ".ends $block"
    return "[join $lines \n]\n"
}

# SOURCE: the name the SPICE text gives as its source (default: the netlist's path); ORDER: as spice_text's
proc digital::write_spice {netlist_v out block {source ""} {order {}}} {
    if {$source eq ""} { set source [rel $netlist_v] }
    files::write $out [spice_text [read_netlist $netlist_v] $block $source $order]
}

# The cell check of a netlist: every instance a kit cell, at least one instance. Writes REPORT (VERDICT line first,
# the cell counts after it); returns 1 when it passes.
proc digital::check_cells {netlist_v block report} {
    set ok 0
    set lines {}
    signoff::checked synth $block $report {
        set n [read_netlist $netlist_v]
        set bad [foreign_cells $n]
        set counts {}
        foreach i [dict get $n insts] { dict incr counts [lindex $i 1] }
        dict for {c k} $counts { lappend lines "$k $c" }
        if {[llength $bad]} {
            set ok 0
            set detail "[llength $bad] instance(s) not of the kit library: [join [lrange $bad 0 4] {, }]"
        } elseif {![llength [dict get $n insts]]} {
            set ok 0
            set detail "no instance"
        } else {
            set ok 1
            set detail "cells=[llength [dict get $n insts]] all of $::digital::lib"
        }
    }
    return $ok
}

# The place and route check: the figures openroad_pnr.tcl wrote (placement_ok 1) and the detailed router's
# violation report (one `violation type` line per violation). Writes REPORT (VERDICT line first, the figures after
# it); returns 1 when it passes.
# Both files are read whole: a figures line must be `<figure> <number>` of a figure openroad_pnr.tcl writes, each
# once, placement_ok among them; a router report line must be a violation's type, srcs or bbox line, each violation
# with its bbox. A line not understood, a file cut short (placement_ok gone, a violation without its bbox) or a
# file missing is an error, never a pass.
proc digital::check_pnr {block figures_file drc_file report} {
    set ok 0
    set lines {}
    signoff::checked pnr $block $report {
        set figures [signoff::read_file $figures_file]
        set lines [split [string trim $figures] \n]
        set keys {die_w_um die_h_um die_area_um2 core_area_um2 logic_cells logic_area_um2 utilisation physical_cells
                  physical_area_um2 placement_ok}
        set seen {}
        foreach l $lines {
            if {![regexp {^(\S+) (\S+)$} $l -> k v] || $k ni $keys || ![string is double -strict $v] || $k in $seen} {
                error "[file tail $figures_file]: a line not understood: '[string range $l 0 60]'"
            }
            lappend seen $k
        }
        if {"placement_ok" ni $seen} { error "[file tail $figures_file]: no placement_ok (cut short?)" }
        set drc 0
        set open 0
        foreach l [split [signoff::read_file $drc_file] \n] {
            if {[string trim $l] eq ""} continue
            if {[regexp {^\s*violation type: \S} $l]} {
                if {$open} { error "[file tail $drc_file]: a violation without its bbox" }
                incr drc
                set open 1
            } elseif {$open && [regexp {^\s*srcs:} $l]} {
            } elseif {$open && [regexp {^\s*bbox = \([^()]*\) - \([^()]*\) on Layer \S+\s*$} $l]} {
                set open 0
            } else {
                error "[file tail $drc_file]: a line not understood: '[string range $l 0 60]'"
            }
        }
        if {$open} { error "[file tail $drc_file]: a violation without its bbox (cut short?)" }
        set placed [regexp -line {^placement_ok 1$} $figures]
        lappend lines "route_violations $drc"
        set ok [expr {$drc == 0 && $placed}]
        set detail "route_violations=$drc placement=[expr {$placed ? "legal" : "illegal"}]"
    }
    return $ok
}

# --- steps ----------------------------------------------------------------------------------------------------

proc digital::synth {block} {
    variable liberty_tt
    variable tie
    variable buffer
    set work [fresh $block synth]
    set lib [libref lib $liberty_tt]
    set out [file join $work $block.syn.v]
    # flatten: one module of cells; dfflibmap then abc: flops and logic onto the library; hilomap: constants from
    # the tie cell; insbuf: a port driven by another port's net gets a buffer, so the netlist holds no assign
    set script [list \
        "read_liberty -lib $lib" \
        "read_verilog -sv [rtl $block]" \
        "synth -top $block -flatten" \
        "dfflibmap -liberty $lib" \
        "abc -liberty $lib" \
        "opt_clean" \
        "hilomap -singleton -hicell [lindex $tie 0] [lindex $tie 1] -locell [lindex $tie 0] [lindex $tie 2]" \
        "splitnets" \
        "opt_clean -purge" \
        "insbuf -buf {*}[lrange $buffer 0 2]" \
        "check -assert" \
        "tee -o [file join $work stat.txt] stat -liberty $lib" \
        "write_verilog -noattr -noexpr -nohex -nodec $out"]
    files::write [file join $work synth.ys] "[join $script \n]\n"
    tool $block synth [list yosys -q -l [file join $work yosys.log] -s [file join $work synth.ys]]
    if {![file exists $out]} { error "yosys wrote no $out" }
    set report [signoff::path build reports synth_$block.txt]
    set ok [check_cells $out $block $report]
    if {!$ok} { return 0 }
    set area ""
    regexp {Chip area for module[^:]*:\s*([0-9.]+)} [signoff::read_file [file join $work stat.txt]] -> area
    if {$area eq ""} { error "no cell area in the Yosys statistics" }
    files::write [file join $work area.txt] "$area\n"
    write_spice $out [file join $work $block.syn.spice] $block [rel [file_of $block syn.v]]
    file rename -force [file join $work $block.syn.spice] [file_of $block syn.spice]
    file rename -force $out [file_of $block syn.v]
    files::write [file_of $block syn.area] "$area\n"
    return 1
}

# Width and height of the placement site, from the tech LEF.
proc digital::site_size {} {
    variable tech_lef
    variable site
    set text [signoff::read_file [libref techlef $tech_lef]]
    if {![regexp "SITE $site\\s(.*?)END $site" $text -> body] ||
        ![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $body -> w h]} { error "no site $site in $tech_lef" }
    return [list $w $h]
}

# The floorplan from the synthesized cell area: a square core at the utilisation, whole sites and rows, a margin.
proc digital::floorplan {block} {
    variable utilisation
    variable margin
    set area [string trim [signoff::read_file [file_of $block syn.area]]]
    lassign [site_size] site_w row_h
    set side [expr {sqrt($area / $utilisation)}]
    set core_w [expr {ceil($side / $site_w) * $site_w}]
    set core_h [expr {ceil($side / $row_h) * $row_h}]
    set mx [expr {ceil($margin / $site_w) * $site_w}]
    set my [expr {ceil($margin / $row_h) * $row_h}]
    return [dict create \
        die [lmap v [list 0 0 [expr {$core_w + 2 * $mx}] [expr {$core_h + 2 * $my}]] {format %.3f $v}] \
        core [lmap v [list $mx $my [expr {$mx + $core_w}] [expr {$my + $core_h}]] {format %.3f $v}] \
        core_w $core_w]
}

proc digital::pnr {block} {
    variable flow
    variable tech_lef
    variable lib
    variable liberty_tt
    variable site
    variable tap_cell
    variable tap_distance
    variable fillers
    variable supplies
    variable rc_corners
    set work [fresh $block pnr]
    set fp [floorplan $block]
    # two pairs of supply straps across the core
    set pitch [format %.2f [expr {[dict get $fp core_w] / 2.0}]]
    set params [dict create block $block \
        tech_lef [libref techlef $tech_lef] cell_lef [libref lef $lib.lef] liberty [libref lib $liberty_tt] \
        netlist [file_of $block syn.v] site $site die [dict get $fp die] core [dict get $fp core] \
        tap_cell $tap_cell tap_distance $tap_distance fillers $fillers supplies $supplies \
        strap_pitch $pitch strap_offset [format %.2f [expr {$pitch / 4.0}]] \
        rc_corners [lmap rc $rc_corners {list $rc [kit libs.tech openlane rules.openrcx.sky130A.$rc.calibre]}] \
        out $work]
    files::write [file join $work run.tcl] "set params [list $params]\nsource [file join $flow openroad_pnr.tcl]\n"
    tool $block pnr [list openroad -exit -no_init -threads 1 [file join $work run.tcl]]
    set outs [list $block.def $block.route.v $block.route.pg.v pnr_report.txt route_drc.rpt]
    foreach rc $rc_corners { lappend outs $block.$rc.spef }
    foreach f $outs {
        if {![file exists [file join $work $f]]} { error "openroad wrote no $f (see [rel $work]/pnr.log)" }
    }
    set ok [check_pnr $block [file join $work pnr_report.txt] [file join $work route_drc.rpt] \
                [signoff::path build reports pnr_$block.txt]]
    if {!$ok} { return 0 }
    # OpenROAD writes the ports in an order of its own (clk ld rst_n sdi sdo msel trim for trim, where the RTL has
    # clk rst_n sdi ld sdo trim msel): the routed netlist keeps the synthesized one's order, the RTL's, which a
    # parent instancing the block by position would follow (flow/lvs.tcl checks it)
    write_spice [file join $work $block.route.pg.v] [file join $work $block.route.spice] $block \
        [rel [file_of $block route.pg.v]] [dict get [read_netlist [file_of $block syn.v]] ports]
    foreach f [concat [lrange $outs 0 2] [list $block.route.spice] [lrange $outs 5 end]] {
        file rename -force [file join $work $f] [file join [dir $block] $f]
    }
    return 1
}

proc digital::layout {block} {
    variable tech_lef
    variable lib
    set def [file_of $block def]
    if {![file exists $def]} { error "no [rel $def]: make the place and route first" }
    set work [fresh $block layout]
    # The DEF's vias are the tech LEF's; its components are the kit cells, found on the kit's layout path. Their
    # .mag views point at the kit GDS, which the GDS writer copies as it stands.
    signoff::magic_run $work layout [string map [list @LEF@ [libref techlef $tech_lef] @MAGDIR@ [libref mag] \
            @DEF@ $def @CELL@ $block @OUT@ $work] {
        drc off
        addpath @MAGDIR@
        lef read @LEF@
        def read @DEF@
        load @CELL@
        if {[cellname list self] ne "@CELL@"} {error "DEF made [cellname list self], not @CELL@"}
        select top cell
        cd @OUT@
        save @CELL@
        gds write @CELL@.gds
    }]
    foreach ext {mag gds} {
        set f [file join $work $block.$ext]
        if {![file exists $f] || [file size $f] == 0} { error "magic wrote no $block.$ext" }
    }
    set log [signoff::read_file [file join $work layout.log]]
    if {[regexp -line {^DEF read.*\(Error\).*$} $log line]} { error "magic: $line" }
    file mkdir [signoff::path build mag] [signoff::path build gds]
    file rename -force [file join $work $block.mag] [signoff::path build mag $block.mag]
    file rename -force [file join $work $block.gds] [signoff::path build gds $block.gds]
    return 1
}

if {[signoff::is_main [info script]]} {
    set usage "usage: digital.tcl synth|pnr|layout BLOCK | check NETLIST.v BLOCK ?REPORT? | spice NETLIST.v OUT BLOCK"
    set argv [lassign $argv step]
    if {[catch {
        switch -- $step {
            synth - pnr - layout {
                if {[llength $argv] != 1} { error $usage }
                set ok [digital::$step [lindex $argv 0]]
            }
            check {
                lassign $argv netlist block report
                if {$block eq ""} { error $usage }
                set ok [digital::check_cells $netlist $block $report]
            }
            spice {
                if {[llength $argv] != 3} { error $usage }
                digital::write_spice {*}$argv
                set ok 1
            }
            default { error $usage }
        }
    } err]} {
        puts stderr "digital: $err"
        exit 1
    }
    exit [expr {!$ok}]
}
