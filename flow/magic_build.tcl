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

# Start drawing leaf `cell`: create and open it; returns its parameters, `params` merged over the leaf's defaults.
proc lay::begin {cell defaults params} {
    cellname create $cell
    load $cell
    dict merge $defaults $params
}

# Generate a kit device (gencell args as key value pairs, e.g. w 5 l 0.5 nf 2) and return it as a dict:
#   name: the generated cell; and read back from that cell, in its own coordinates:
#   bbox {x1 y1 x2 y2} (FIXED_BBOX, where neighbouring guard rings overlap exactly),
#   tall {{xc y1 y2} ...} metal1 of the tall contacts, left to right (fet source/drain strips, resistor heads),
#   wide {{x1 x2 y1 y2} ...} metal1 of the wide contacts (fet gate pads), left to right.
# Guard-ring contacts (centred on a bbox edge, only there with viagb/viagt/viagl/viagr) are left out.
proc lay::gen {gencell args} {
    variable gencache
    set key [list $gencell $args]
    if {![dict exists $gencache $key]} {
        set gname [make $gencell {*}$args]
        dict set gencache $key [dict merge [dict create name $gname] [read_contacts $gname]]
    }
    return [dict get $gencache $key]
}

# Generate kit device `gencell` (args: its gencell parameters) uncached and write its .mag; returns the generated
# cell's name. The cell being drawn is open again on return.
proc lay::make {gencell args} {
    set parent [cellname list self]
    set gname [magic::gencell_makecell sky130::$gencell {*}$args]
    if {[cellname list exists $gname] == 0} { error "device $gencell $args was not generated" }
    writeall force $gname
    load $parent
    return $gname
}

# The shapes of written cell `name` as read back from its .mag: a dict bbox {x1 y1 x2 y2} (FIXED_BBOX) and
# rects {layer {{x1 y1 x2 y2} ...}}, each layer's rects in file order.
proc lay::mag_shapes {name} {
    variable magdir
    set magfile [file join $magdir $name.mag]
    set f [open $magfile]
    set text [read $f]
    close $f
    set layer ""
    set rects [dict create]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend rects $layer [list $a $b $c $d]
        }
        regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> bx1 by1 bx2 by2
    }
    if {![info exists bx1]} { error "$magfile has no FIXED_BBOX" }
    return [dict create bbox [list $bx1 $by1 $bx2 $by2] rects $rects]
}

# The rects of one layer of lay::mag_shapes' result (none: empty).
proc lay::layer_rects {shapes layer} {
    set rects [dict get $shapes rects]
    expr {[dict exists $rects $layer] ? [dict get $rects $layer] : {}}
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

# Place cell `cell` as instance `inst` with its origin at ox oy, turned by orient (empty, or getcell's h v 180);
# returns the placement {ox oy orient} for lay::at.
proc lay::put {cell inst ox oy orient} {
    box values $ox $oy $ox $oy
    getcell $cell {*}$orient child 0 0
    identify $inst
    select clear
    return [list $ox $oy $orient]
}

# Point px py of a cell placed by lay::put, in the parent.
proc lay::at {pl px py} {
    lassign $pl ox oy o
    set x [expr {$o in {h 180} ? $ox - $px : $ox + $px}]
    set y [expr {$o in {v 180} ? $oy - $py : $oy + $py}]
    return [list $x $y]
}

proc lay::width {dev} { lassign [dict get $dev bbox] x1 y1 x2 y2; return [expr {$x2 - $x1}] }
proc lay::height {dev} { lassign [dict get $dev bbox] x1 y1 x2 y2; return [expr {$y2 - $y1}] }

# The bbox, tall and wide contacts of lay::gen, read from written cell `name`.
proc lay::read_contacts {name} {
    set shapes [mag_shapes $name]
    lassign [dict get $shapes bbox] bx1 by1 bx2 by2
    set vias [layer_rects $shapes viali]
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
    if {[llength $tall] < 2} { error "$name.mag: no terminal contacts found" }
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

# Closed P+ substrate ring on the centre line box (internal units): tap + psdm + li from the kit's guard drawing,
# then mcon strips on every side, kept 0.3 um off the corners, under a closed metal1 loop.
proc lay::ring {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    sky130::subconn_guard_draw
    foreach {a b c vertical} [list $y1 $y2 $x1 1 $y1 $y2 $x2 1 $x1 $x2 $y1 0 $x1 $x2 $y2 0] {
        if {$vertical} {
            rect mcon [expr {$c - 17}] [expr {$a + 60}] [expr {$c + 17}] [expr {$b - 60}]
            rect metal1 [expr {$c - 23}] [expr {$a - 23}] [expr {$c + 23}] [expr {$b + 23}]
        } else {
            rect mcon [expr {$a + 60}] [expr {$c - 17}] [expr {$b - 60}] [expr {$c + 17}]
            rect metal1 [expr {$a - 23}] [expr {$c - 23}] [expr {$b + 23}] [expr {$c + 23}]
        }
    }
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

# Kit devices of the netlist view cells/<cell>/<cell>.spice (continuation lines joined): instance -> dict model nets
# par, par its key=value parameters with the keys in lower case. A netlist lacking an instance of `need` is an error.
proc lay::netlist_devices {cell {need {}}} {
    global build_top
    set file [file join $build_top cells $cell $cell.spice]
    set f [open $file]
    set text [regsub -all {\n\+} [read $f] " "]
    close $f
    set devs [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set i [lsearch -glob $words sky130_fd_pr__*]
        if {![string match -nocase X* [lindex $words 0]] || $i < 0} continue
        set par [dict create]
        foreach w [lrange $words [expr {$i + 1}] end] {
            if {[regexp {^(\w+)=(\S+)$} $w -> k v]} { dict set par [string tolower $k] $v }
        }
        dict set devs [lindex $words 0] [dict create model [lindex $words $i] \
            nets [lrange $words 1 [expr {$i - 1}]] par $par]
    }
    foreach inst $need {
        if {![dict exists $devs $inst]} { error "$cell: no $inst in $cell.spice" }
    }
    return $devs
}

# A fet of lay::netlist_devices as the kit generator takes it: {model w l nf}, w per finger (nf 1 when not given).
proc lay::fet_size {devs inst} {
    set d [dict get $devs $inst]
    set par [dict get $d par]
    set nf [expr {[dict exists $par nf] ? [dict get $par nf] : 1}]
    return [list [dict get $d model] [format %g [expr {[dict get $par w] / double($nf)}]] [dict get $par l] $nf]
}

# Generate (lay::gen) fet `inst` of lay::netlist_devices at its size; args: further gencell parameters.
proc lay::netlist_fet {devs inst args} {
    lassign [fet_size $devs $inst] model w l nf
    return [gen $model w $w l $l nf $nf {*}$args]
}

# Place devices side by side from x y, bboxes abutting; args: inst dev pairs. Returns inst -> placed geometry.
proc lay::row {x y args} {
    set out [dict create]
    foreach {inst dev} $args {
        dict set out $inst [place $inst $dev $x $y]
        incr x [width $dev]
    }
    return $out
}

# Run the source strips of placed fets (args) on to y (their rail).
proc lay::sources_to {y args} {
    foreach dev $args { foreach i [fingers $dev 0] { strip_to $dev $i $y } }
}

# A fet wired as a diode: one gate bar stretched to x1 (when given) and on under its last strip (the generator's
# pad stops short of it), the drain strips run into the bar; returns the bar {x1 x2 y1 y2}.
proc lay::diode_bar {dev {x1 {}}} {
    set bar [gate_bar $dev $x1 [expr {[lindex [strip $dev end] 0] + 23}]]
    foreach i [fingers $dev 1] { strip_to $dev $i [lindex $bar 3] }
    return $bar
}

# A fet wired as a diode (lay::diode_bar) with its gate via on its first strip's line, clear of the drain strips;
# returns the via's {x y}.
proc lay::diode_via {dev} {
    set x [lindex [strip $dev 0] 0]
    lassign [diode_bar $dev [expr {$x - 36}]] - - y1 y2
    set y [expr {($y1 + $y2) / 2}]
    via1 $x $y h v
    return [list $x $y]
}

# via1 at x y (metal1 east-west, metal2 north-south) and a metal2 riser from there to y2.
proc lay::via_riser {x y y2} {
    via1 $x $y h v
    riser $x $y $y2
}

# The first drain strip of a fet on metal2, 0.525 um above the strip's lower end, over to x and down a riser to y;
# returns the metal2's y.
proc lay::drain_over {dev x y} {
    lassign [strip $dev 1] xs ys
    set ym [expr {$ys + 105}]
    via1 $xs $ym v h
    rect metal2 [expr {$xs - 26}] [expr {$ym - 26}] [expr {$x + 26}] [expr {$ym + 26}]
    riser $x $y $ym
    return $ym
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
