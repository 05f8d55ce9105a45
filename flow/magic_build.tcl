# magic_build.tcl: batch driver that draws one layout cell and writes its .mag and .gds.
#
# Run (from the repository top):
#   CELL=<cell> magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       flow/magic_build.tcl </dev/null
# CELL is a layout cell: its generator cells/<cell>/<cell>.tcl defines <cell>::draw, which draws the cell (and the
# cells it places, with their own generators). Optional BUILD (default: build/ next to flow/) sets where build/mag
# and build/gds go. Writes $BUILD/mag/<cell>.mag with every subcell beside it, and $BUILD/gds/<cell>.gds.
# Magic exits 0 on a Tcl error, so every error is caught here and turned into exit 1; the outputs are checked.
#
# It also holds the small drawing library `lay` the generators share. Coordinates are Magic internal units
# (5 nm, the unit of `box values` under `snap internal` and of .mag files under this magicrc).

set build_top [file normalize [file join [file dirname [info script]] ..]]

namespace eval lay {
    variable magdir ""
    # gencell parameters -> generated cell name, so a device drawn twice is generated once
    variable gencache [dict create]
}

proc lay::rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# via1 centred on x y. Magic's drawn via (0.26 um) includes the minimum metal enclosure on all sides; the extra
# overlap the rules ask on one pair of opposite sides is painted along m1dir/m2dir (v: north/south, h: east/west).
proc lay::via1 {x y {m1dir v} {m2dir h}} {
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    foreach {layer dir} [list metal1 $m1dir metal2 $m2dir] {
        if {$dir eq "v"} {
            rect $layer [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
        } else {
            rect $layer [expr {$x - 36}] [expr {$y - 26}] [expr {$x + 36}] [expr {$y + 26}]
        }
    }
}

# via3 (m3-m4): m4 overlaps the cut by 0.065 um, m3 by 0.09 um on one side pair.
proc lay::via3 {x y} {
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect metal4 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    rect metal3 [expr {$x - 42}] [expr {$y - 32}] [expr {$x + 42}] [expr {$y + 32}]
}

# via2 (m2-m3): m3 must overlap the cut by 0.065 um on every side, more than the drawn via carries.
proc lay::via2 {x y {m2dir v}} {
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    if {$m2dir eq "v"} {
        rect metal2 [expr {$x - 28}] [expr {$y - 38}] [expr {$x + 28}] [expr {$y + 38}]
    } else {
        rect metal2 [expr {$x - 38}] [expr {$y - 28}] [expr {$x + 38}] [expr {$y + 28}]
    }
    rect metal3 [expr {$x - 38}] [expr {$y - 33}] [expr {$x + 38}] [expr {$y + 33}]
}

# A port label on metal painted in this cell, so the label always sits on a node of the cell itself.
proc lay::pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Generate a kit device (gencell args as key value pairs, e.g. w 5 l 0.5 nf 2) and return it as a dict:
#   name: the generated cell; and read back from that cell, in its own coordinates:
#   bbox {x1 y1 x2 y2} (FIXED_BBOX, where neighbouring guard rings overlap exactly),
#   tall {{xc y1 y2} ...} metal1 of the tall contacts, left to right (fet source/drain strips, resistor heads),
#   wide {{x1 x2 y1 y2} ...} metal1 of the wide contacts (fet gate pads), left to right.
# Guard-ring contacts (centred on a bbox edge, only there with viagb/viagt/viagl/viagr) are left out.
# Start drawing leaf `cell`: create and open it; returns its parameters, `params` merged over the leaf's defaults.
proc lay::begin {cell defaults params} {
    cellname create $cell
    load $cell
    dict merge $defaults $params
}

proc lay::gen {gencell args} {
    variable magdir
    variable gencache
    set key [list $gencell $args]
    if {![dict exists $gencache $key]} {
        set parent [cellname list self]
        set gname [magic::gencell_makecell sky130::$gencell {*}$args]
        if {[cellname list exists $gname] == 0} { error "device $gencell $args was not generated" }
        writeall force $gname
        load $parent
        dict set gencache $key [dict merge [dict create name $gname] \
                                     [read_contacts [file join $magdir $gname.mag]]]
    }
    return [dict get $gencache $key]
}

# Place a generated device as instance `inst` with the lower left corner of its bbox at x y; return its
# geometry moved to the parent.
proc lay::place {inst dev x y} {
    lassign [dict get $dev bbox] bx1 by1
    set ox [expr {$x - $bx1}]
    set oy [expr {$y - $by1}]
    box values $ox $oy $ox $oy
    getcell [dict get $dev name] child 0 0
    identify $inst
    select clear
    return [shift_geometry $dev $ox $oy]
}

proc lay::width {dev} { lassign [dict get $dev bbox] x1 y1 x2 y2; return [expr {$x2 - $x1}] }
proc lay::height {dev} { lassign [dict get $dev bbox] x1 y1 x2 y2; return [expr {$y2 - $y1}] }

proc lay::read_contacts {magfile} {
    set f [open $magfile]
    set text [read $f]
    close $f
    set layer ""
    set vias {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer eq "viali" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend vias [list $a $b $c $d]
        }
        regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> bx1 by1 bx2 by2
    }
    if {![info exists bx1]} { error "$magfile has no FIXED_BBOX" }
    set tall {}
    set wide {}
    foreach v $vias {
        lassign $v x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        set yc [expr {($y1 + $y2) / 2}]
        if {$yc == $by1 || $yc == $by2 || $xc == $bx1 || $xc == $bx2} continue
        # metal1 overlaps viali by 0.06 um along a strip and 0.03 um across it (kit generator)
        if {$y2 - $y1 > $x2 - $x1} {
            lappend tall [list $xc [expr {$y1 - 12}] [expr {$y2 + 12}]]
        } else {
            lappend wide [list [expr {$x1 - 12}] [expr {$x2 + 12}] [expr {$y1 - 6}] [expr {$y2 + 6}]]
        }
    }
    if {[llength $tall] < 2} { error "$magfile: no terminal contacts found" }
    return [dict create bbox [list $bx1 $by1 $bx2 $by2] tall [lsort -integer -index 0 $tall] \
                wide [lsort -integer -index 0 $wide]]
}

proc lay::shift_geometry {geom dx dy} {
    lassign [dict get $geom bbox] x1 y1 x2 y2
    set out [dict create bbox [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]]
    set tall {}
    foreach t [dict get $geom tall] {
        lassign $t xc a b
        lappend tall [list [expr {$xc + $dx}] [expr {$a + $dy}] [expr {$b + $dy}]]
    }
    set wide {}
    foreach w [dict get $geom wide] {
        lassign $w a b c d
        lappend wide [list [expr {$a + $dx}] [expr {$b + $dx}] [expr {$c + $dy}] [expr {$d + $dy}]]
    }
    dict set out tall $tall
    dict set out wide $wide
    return $out
}

# Fet routing helpers on the geometry returned by lay::place.
proc lay::strip {dev i} { return [lindex [dict get $dev tall] $i] }

# Run metal1 of source/drain strip i on to y (a rail, a gate bar).
proc lay::strip_to {dev i y} {
    lassign [strip $dev $i] xc y1 y2
    if {$y < $y1} { rect metal1 [expr {$xc - 23}] $y [expr {$xc + 23}] $y1 }
    if {$y > $y2} { rect metal1 [expr {$xc - 23}] $y2 [expr {$xc + 23}] $y }
}

# One metal1 bar over all gate pads of a fet, stretched to x1/x2 when given; returns {x1 x2 y1 y2}.
proc lay::gate_bar {dev {x1 {}} {x2 {}}} {
    set pads [dict get $dev wide]
    lassign [lindex $pads 0] px1 - py1 py2
    set px2 [lindex $pads end 1]
    if {$x1 ne "" && $x1 < $px1} { set px1 $x1 }
    if {$x2 ne "" && $x2 > $px2} { set px2 $x2 }
    rect metal1 $px1 $py1 $px2 $py2
    return [list $px1 $px2 $py1 $py2]
}

# via1 from source/drain strips at height y onto one metal2 bar; args are dev {strip indices} pairs.
proc lay::strap {y args} {
    set xs {}
    foreach {dev idx} $args {
        foreach i $idx {
            set xc [lindex [strip $dev $i] 0]
            via1 $xc $y v h
            lappend xs $xc
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 36}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 36}]
    rect metal2 $x1 [expr {$y - 26}] $x2 [expr {$y + 26}]
}

# Strap a straight guard-ring row (li, centre line y from x1 to x2) with one mcon strip under a metal1 rail.
# One strip over rows that neighbouring devices share gives one regular cut array (per-device rows would put
# cuts of two cells too close); it stops 0.2 um short of the ends so cells abutting in a tile keep mcon.2.
proc lay::tap_rail {x1 x2 y} {
    rect mcon [expr {$x1 + 40}] [expr {$y - 17}] [expr {$x2 - 40}] [expr {$y + 17}]
    rect metal1 $x1 [expr {$y - 23}] $x2 [expr {$y + 23}]
}

# Vertical metal2 riser, as wide as a via (0.26 um).
proc lay::riser {x y1 y2} { rect metal2 [expr {$x - 26}] $y1 [expr {$x + 26}] $y2 }

# Indices of the source (parity 0: outer and every other strip) or drain (parity 1) strips of a fet.
proc lay::fingers {dev parity} {
    set idx {}
    for {set i $parity} {$i < [llength [dict get $dev tall]]} {incr i 2} { lappend idx $i }
    return $idx
}

# ---- driver -------------------------------------------------------------------------------------------------

proc build {cell builddir} {
    global build_top
    set magdir [file join $builddir mag]
    set gdsdir [file join $builddir gds]
    file mkdir $magdir $gdsdir
    # cells without a file of their own (the generated devices) are written where Magic stands
    cd $magdir
    set lay::magdir $magdir
    drc off
    # box values in internal units whatever the generators leave behind
    snap internal
    set generator [file join $build_top cells $cell $cell.tcl]
    if {![file exists $generator]} { error "no generator cells/$cell/$cell.tcl" }
    source $generator
    ${cell}::draw
    # a generator that drew under another name would leave `load` an empty new cell to write
    if {$cell ni [cellname list allcells]} { error "cells/$cell/$cell.tcl drew no cell named $cell" }
    load $cell
    select top cell
    # every cell but Magic's empty startup cell, which has no name to write under
    writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    # the GDS goes under a temporary name first: a run cut short leaves no GDS to pass for made
    set gds [file join $gdsdir $cell.gds]
    gds write $gds.[pid].tmp
    file rename -force $gds.[pid].tmp $gds
    foreach f [list [file join $magdir $cell.mag] [file join $gdsdir $cell.gds]] {
        if {![file exists $f] || [file size $f] == 0} { error "$f was not written" }
    }
    lassign [box values] x1 y1 x2 y2
    puts [format "magic_build: %s %.2f x %.2f um" $cell [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
}

set builddir [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $build_top build]}]
set cell [expr {[info exists env(CELL)] ? $env(CELL) : ""}]
if {[catch {build $cell [file normalize $builddir]} err]} {
    puts stderr "magic_build: $cell FAILED: $err"
    puts stderr $errorInfo
    exit 1
}
exit 0
