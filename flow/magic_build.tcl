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
    # {prefix kit-name} -> short name of lay::short_dev
    variable shortname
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
    variable magdir
    set parent [cellname list self]
    set gname [magic::gencell_makecell sky130::$gencell {*}$args]
    if {[cellname list exists $gname] == 0} { error "device $gencell $args was not generated" }
    # The kit names a device cell by a 30-bit hash of its parameters, and two parameter sets can share a name
    # (pfet w 1 grc 0 and w 2 grc 1 both gave pfet_01v8_RAM2QQ): the second would overwrite the first's .mag,
    # which every cell of build/mag shares, and each instance of the first would silently become the second.
    set params [magic::gencell_defaults $gencell sky130 [dict create {*}$args]]
    set magfile [file join $magdir $gname.mag]
    if {[file exists $magfile]} {
        set f [open $magfile]
        set text [read $f]
        close $f
        if {[regexp -line {^string parameters (.*)$} $text -> old] && $old ne $params} {
            error "device cell name $gname is already taken by other parameters (the kit's name hash collided):\n  have: $old\n  new:  $params"
        }
    }
    writeall force $gname
    load $parent
    return $gname
}

# The shapes of written cell `name` as read back from its .mag: a dict bbox {x1 y1 x2 y2} (FIXED_BBOX) and
# rects {layer {{x1 y1 x2 y2} ...}}, each layer's rects in file order (the cell's own paint). A cell placed by a
# generator (no FIXED_BBOX of a kit device) is read with need_bbox 0: its bbox is then empty.
proc lay::mag_shapes {name {need_bbox 1}} {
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
    if {![info exists bx1]} {
        if {$need_bbox} { error "$magfile has no FIXED_BBOX" }
        return [dict create bbox {} rects $rects]
    }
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

# Point px py of a cell placed by lay::put, in the parent. The orientations are getcell's: h and v mirror, 180,
# 90 (clockwise), 270, and 90h / 90v (turned and mirrored: 90h takes x to -y and y to -x).
proc lay::at {pl px py} {
    lassign $pl ox oy o
    set m [dict get {{} {1 0 0 1} h {-1 0 0 1} v {1 0 0 -1} 180 {-1 0 0 -1} 90 {0 1 -1 0} 270 {0 -1 1 0}
                     90h {0 -1 -1 0} 90v {0 1 1 0}} $o]
    lassign $m a b c d
    return [list [expr {$ox + $a * $px + $b * $py}] [expr {$oy + $c * $px + $d * $py}]]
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

# ---- rows and channels --------------------------------------------------------------------------------------
# Shared by the generators that draw bands of abutted kit devices with metal3 routing channels between them
# (bias, loop, squarer_quad). A terminal leaves its device on a metal2 riser (or a metal4 drop) into a channel,
# where each net has a metal3 track; a net in several channels joins its tracks with a metal4 trunk.

# Draw recorded ops, each moved by dx dy: {rect layer x1 y1 x2 y2} {via1 x y m1dir m2dir} {via2 x y m2dir}
# {via3 x y} {place inst dev x y} {put cell inst x y orient} {ring x1 y1 x2 y2} {tap_rail x1 x2 y}.
proc lay::emit {oplist dx dy} {
    foreach op $oplist {
        set a [lassign $op cmd]
        switch -- $cmd {
            rect {
                lassign $a layer x1 y1 x2 y2
                rect $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
            }
            via1 {
                lassign $a x y m1 m2
                via1 [expr {$x + $dx}] [expr {$y + $dy}] $m1 $m2
            }
            via2 {
                lassign $a x y m2
                via2 [expr {$x + $dx}] [expr {$y + $dy}] $m2
            }
            via3 {
                lassign $a x y
                via3 [expr {$x + $dx}] [expr {$y + $dy}]
            }
            place {
                lassign $a inst dev x y
                place $inst $dev [expr {$x + $dx}] [expr {$y + $dy}]
            }
            put {
                lassign $a cell inst x y orient
                put $cell $inst [expr {$x + $dx}] [expr {$y + $dy}] $orient
            }
            ring {
                lassign $a x1 y1 x2 y2
                ring [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
            }
            tap_rail {
                lassign $a x1 x2 y
                tap_rail [expr {$x1 + $dx}] [expr {$x2 + $dx}] [expr {$y + $dy}]
            }
            default { error "lay::emit: unknown op $cmd" }
        }
    }
}

# The gencell parameters that drop a device's guard contacts on a side where a taller neighbour abuts (the two
# guard columns would only partly overlap); hs: the heights of a row's items (-1: no device), i: the device's.
proc lay::side_contacts {hs i} {
    set h [lindex $hs $i]
    set extra {}
    if {$i > 0 && [lindex $hs [expr {$i - 1}]] > $h} { lappend extra glc 0 }
    if {$i < [llength $hs] - 1 && [lindex $hs [expr {$i + 1}]] > $h} { lappend extra grc 0 }
    return $extra
}

# Gate pads of short fets are below the metal1 minimum area (met1.6, 0.083 um2) in the kit cell itself, and the
# DRC count takes every cell alone: lengthen each pad of dev (a lay::gen dict) away from the channel, painting in
# the cell that is open (a copy of the device's own).
proc lay::lengthen_pads {dev} {
    if {![dict exists $dev wide]} return
    lassign [dict get $dev bbox] - by1 - by2
    foreach p [dict get $dev wide] {
        lassign $p x1 x2 y1 y2
        set need [expr {int(ceil(3400.0 / ($x2 - $x1)))}]
        if {$y2 - $y1 >= $need} continue
        if {$y1 + $y2 > $by1 + $by2} {
            box values $x1 $y1 $x2 [expr {$y1 + $need}]
        } else {
            box values $x1 [expr {$y2 - $need}] $x2 $y2
        }
        paint metal1
    }
}

# Save generated device dev (a dict with name, bbox and maybe wide) under a short name of the generator's own,
# <prefix>_<tag>_<crc of its kit parameters>, the same from build to build (guard units and reports name it), its
# gate pads lengthened (lay::lengthen_pads); returns dev under the new name. The build driver writes every cell in
# one Magic command of at most 2048 characters, which some fifty kit names overflow.
proc lay::short_dev {dev prefix tag} {
    variable magdir
    variable shortname
    set old [dict get $dev name]
    set key [list $prefix $old]
    if {![info exists shortname($key)]} {
        set params ""
        set f [open [file join $magdir $old.mag]]
        regexp -line {^string parameters (.*)$} [read $f] -> params
        close $f
        set shortname($key) ${prefix}_${tag}_[format %06x [expr {[zlib crc32 "$tag $params"] & 0xffffff}]]
        # `save` under the new name renames the cell and writes it where the other cells are
        set parent [cellname list self]
        load $old
        lengthen_pads $dev
        save $shortname($key)
        load $parent
    }
    dict set dev name $shortname($key)
    return $dev
}

# A folded res_high_po (kit snake geometry), generated uncached (lay::make, args: gencell parameters). The kit draws
# its heads as bare poly contacts (no mcon, no metal1): "tall" gives each head's metal1 strip, as lay::gen gives a
# fet's strips. Returns the device dict (name bbox tall wide); who names the generator in the error.
proc lay::snake_res {who model args} {
    set name [make $model {*}$args]
    set shapes [mag_shapes $name]
    set tall [lmap r [layer_rects $shapes xpolycontact] {
        lassign $r a b c e
        list [expr {($a + $c) / 2}] [expr {$b + 28}] [expr {$e - 28}]
    }]
    if {[llength $tall] != 2} { error "$who: folded resistor $name has [llength $tall] heads" }
    return [dict create name $name bbox [dict get $shapes bbox] tall [lsort -integer -index 0 $tall] wide {}]
}

# The geometry of generated device dev as lay::place puts it (bbox lower left at x y), without drawing it.
proc lay::placed {dev x y} {
    lassign [dict get $dev bbox] bx1 by1
    return [shift_geometry $dev [expr {$x - $bx1}] [expr {$y - $by1}]]
}

# The terminals {net x y down m4} of a MiM cap dev placed at x y (bbox lower left): info {x y x y} gives, in the
# cell, where the metal4 of its top plate and of its bottom plate's strap end at the bottom; nets: top, bottom.
proc lay::cap_terms {dev info nets x y} {
    lassign [dict get $dev bbox] bx1 by1
    set ox [expr {$x - $bx1}]
    set oy [expr {$y - $by1}]
    set terms {}
    foreach {xc yb} $info net $nets {
        lappend terms [list $net [expr {$xc + $ox}] [expr {$yb + $oy}] down m4]
    }
    return $terms
}

# Wire the source/drain strips of placed fet g (strips: their nets, left to right): a strip on the rail net runs
# on to railY on metal1; any other gets a via1 0.18 um inside its end on side dir (up or down; a net in `up` or
# `down` leaves that way instead) and a terminal {net x y dir m2}. Returns {ops terms risers}: risers, the x of
# the strips that leave on the gate side gside. who and inst name the fet in the error.
proc lay::strip_terms {who inst g strips rail railY dir gside {up {}} {down {}}} {
    set tall [dict get $g tall]
    if {[llength $tall] != [llength $strips]} { error "$who: $inst has [llength $tall] strips" }
    set ops {}
    set terms {}
    set risers {}
    foreach s $tall net $strips {
        lassign $s xc y1 y2
        if {$net eq $rail} {
            lappend ops {*}[strip_ops $s $railY]
            continue
        }
        set d $dir
        if {$net in $up} { set d up }
        if {$net in $down} { set d down }
        set yv [expr {$d eq "up" ? $y2 - 36 : $y1 + 36}]
        lappend ops [list via1 $xc $yv v v]
        lappend terms [list $net $xc $yv $d m2]
        if {$d eq $gside} { lappend risers $xc }
    }
    return [list $ops $terms $risers]
}

# Ops (lay::emit) that run metal1 of strip s {xc y1 y2} on to y (its rail).
proc lay::strip_ops {s y} {
    lassign $s xc y1 y2
    set ops {}
    if {$y < $y1} { lappend ops [list rect metal1 [expr {$xc - 23}] $y [expr {$xc + 23}] $y1] }
    if {$y > $y2} { lappend ops [list rect metal1 [expr {$xc - 23}] $y2 [expr {$xc + 23}] $y] }
    return $ops
}

# The gate pads of placed fet g on its gate side gside (up: the pads above its middle). A fet with pads on both
# sides (short nf > 1 fingers alternate them) is an error naming who and inst.
proc lay::gate_pads {who inst g gside} {
    lassign [dict get $g bbox] - gy1 - gy2
    set pads {}
    foreach p [dict get $g wide] {
        set above [expr {[lindex $p 2] + [lindex $p 3] > $gy1 + $gy2}]
        if {$above == ($gside eq "up")} { lappend pads $p }
    }
    if {[llength $pads] != [llength [dict get $g tall]] - 1} {
        error "$who: $inst has gate contacts on both sides (short nf > 1 fingers alternate them)"
    }
    return $pads
}

# One metal1 bar over gate pads (lay::gate_pads) with its via1 nearest a pad centre, between the outer strips
# (xs0..xs1) and 0.42 um clear of each metal2 riser x in risers (the via2 landing of one riser next to the other's
# metal2 keeps 0.14 um). Returns {ops x y}: the bar and the via (lay::emit ops), the via's centre.
proc lay::gate_via {who inst pads xs0 xs1 risers} {
    lassign [lindex $pads 0] px1 - py1 py2
    set px2 [lindex $pads end 1]
    set best ""
    foreach p $pads {
        set c [expr {([lindex $p 0] + [lindex $p 1]) / 2}]
        for {set dx 0} {$dx < 400} {incr dx 2} {
            if {$best ne "" && [lindex $best 1] <= $dx} break
            foreach xg [list [expr {$c - $dx}] [expr {$c + $dx}]] {
                if {$xg < $xs0 || $xg > $xs1} continue
                set ok 1
                foreach r $risers { if {abs($xg - $r) < 84} { set ok 0 } }
                if {$ok} { set best [list $xg $dx]; break }
            }
        }
    }
    if {$best eq ""} { error "$who: no room for the gate via of $inst" }
    set xg [lindex $best 0]
    set yc [expr {($py1 + $py2) / 2}]
    set ops [list [list rect metal1 [expr {min($px1, $xg - 36)}] $py1 [expr {max($px2, $xg + 36)}] $py2] \
                 [list via1 $xg $yc h v]]
    return [list $ops $xg $yc]
}

# Rail taps of a row: a via1 on the rail (at railY) at device boundaries (the bboxes of geo, empty entries
# skipped), at least step apart (xend, the rail's end, always tried), each 0.45 um clear of the terminals (and of
# the taps before it) that leave towards tdir. Returns {ops taps}: the via1 ops and a terminal
# {rail x railY tdir m2} per tap.
proc lay::rail_taps {geo terms rail railY tdir step xend} {
    set cands {}
    foreach g $geo { if {$g ne ""} { lappend cands {*}[lmap k {0 2} {lindex [dict get $g bbox] $k}] } }
    set ops {}
    set taps {}
    set last ""
    foreach cx [lsort -integer -unique $cands] {
        if {$last ne "" && $cx - $last < $step && $cx != $xend} continue
        set ok 1
        foreach t [concat $terms $taps] {
            if {[lindex $t 3] eq $tdir && abs([lindex $t 1] - $cx) < 90} { set ok 0 }
        }
        if {!$ok} continue
        lappend ops [list via1 $cx $railY h v]
        lappend taps [list $rail $cx $railY $tdir m2]
        set last $cx
    }
    return [list $ops $taps]
}

# Risers per channel of a stack of rows (channel c between rows c-1 and c, c = 0..number of rows): a dict
# c -> {below {...} above {...}}, each riser {net x yrel kind row} entering from the row below or above. rows:
# dicts with x0 and terms {net x y dir kind} (x, y in the row; dir up or down). A net with one terminal in all
# (more: the nets of the terminals outside the rows) that is not in pins gets none.
proc lay::channel_risers {rows pins {more {}}} {
    set nr [llength $rows]
    set count [dict create]
    foreach b $rows { foreach t [dict get $b terms] { dict incr count [lindex $t 0] } }
    foreach n $more { dict incr count $n }
    set risers [dict create]
    for {set c 0} {$c <= $nr} {incr c} { dict set risers $c {below {} above {}} }
    for {set i 0} {$i < $nr} {incr i} {
        set b [lindex $rows $i]
        set x0 [dict get $b x0]
        foreach t [dict get $b terms] {
            lassign $t net x y dir kind
            if {[dict get $count $net] < 2 && $net ni $pins} continue
            set c [expr {$dir eq "up" ? $i + 1 : $i}]
            set side [expr {$dir eq "up" ? "below" : "above"}]
            dict with risers $c { lappend $side [list $net [expr {$x + $x0}] $y $kind $i] }
        }
    }
    return $risers
}

# The channels of each net of lay::channel_risers' risers: dict net -> channel indices, ascending.
proc lay::net_channels {risers} {
    set chans [dict create]
    dict for {c rs} $risers {
        foreach side {below above} { foreach r [dict get $rs $side] { dict lappend chans [lindex $r 0] $c } }
    }
    dict for {n cs} $chans { dict set chans $n [lsort -integer -unique $cs] }
    return $chans
}

# Metal4 trunk columns for the nets in more than one channel (chans: lay::net_channels), the longest range first:
# on the pitch grid from xl + 200 to xr - 200, nearest the median x of the net's risers (those at x <= xcut only,
# when given), 1 um off the metal4 drops that enter a channel from above and off the column of a net whose
# channels overlap, and outside each keep-out {x1 x2 row} (a MiM cap's metal4 in row `row`) that it would cross.
# Returns dict net -> x; who names the generator in the error.
proc lay::trunk_columns {who risers chans xl xr pitch {xcut ""} {keepout {}}} {
    set reserved {}
    dict for {c rs} $risers {
        foreach r [dict get $rs above] { if {[lindex $r 3] eq "m4"} { lappend reserved [lindex $r 1] } }
    }
    set trunk [dict create]
    set colbusy [dict create]
    set order {}
    dict for {n cs} $chans {
        if {[llength $cs] > 1} { lappend order [list $n [expr {[lindex $cs end] - [lindex $cs 0]}]] }
    }
    foreach e [lsort -integer -decreasing -index 1 $order] {
        set n [lindex $e 0]
        set cs [dict get $chans $n]
        set xs {}
        dict for {c rs} $risers {
            foreach side {below above} {
                foreach r [dict get $rs $side] {
                    if {[lindex $r 0] eq $n && ($xcut eq "" || [lindex $r 1] <= $xcut)} { lappend xs [lindex $r 1] }
                }
            }
        }
        set xs [lsort -integer $xs]
        set target [lindex $xs [expr {[llength $xs] / 2}]]
        set best {}
        for {set k 0} {$k < 2000 && $best eq ""} {incr k} {
            foreach s {1 -1} {
                set col [expr {int(round(($target - $xl) / double($pitch))) + $s * $k}]
                set xc [expr {$xl + 200 + $col * $pitch}]
                if {$xc < $xl + 200 || $xc > $xr - 200} continue
                set ok 1
                foreach rx $reserved { if {abs($xc - $rx) < 200} { set ok 0 } }
                foreach ko $keepout {
                    lassign $ko kx1 kx2 krow
                    if {[lindex $cs 0] <= $krow && [lindex $cs end] > $krow && $xc > $kx1 - 200 && $xc < $kx2 + 200} {
                        set ok 0
                    }
                }
                if {$ok && [dict exists $colbusy $col]} {
                    foreach iv [dict get $colbusy $col] {
                        if {!([lindex $cs end] < [lindex $iv 0] || [lindex $cs 0] > [lindex $iv 1])} { set ok 0 }
                    }
                }
                if {$ok} { set best [list $col $xc]; break }
            }
        }
        if {$best eq ""} { error "$who: no trunk column for $n" }
        lassign $best col xc
        dict lappend colbusy $col [list [lindex $cs 0] [lindex $cs end]]
        dict set trunk $n $xc
    }
    return $trunk
}

# The x extent of each net's risers in channel rs (one channel of lay::channel_risers): dict net -> {x1 x2}.
proc lay::riser_spans {rs} {
    set iv [dict create]
    foreach side {below above} {
        foreach r [dict get $rs $side] {
            lassign $r n x
            if {![dict exists $iv $n]} { dict set iv $n [list $x $x] }
            lassign [dict get $iv $n] a b
            dict set iv $n [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        }
    }
    return $iv
}

# Constrained left-edge track assignment. nets: dict net -> {x1 x2} (its track's span); below/above: {net x}
# metal2 risers entering from the row below / above. A riser from below must land lower than a riser of another
# net from above closer than `near` (internal units): its net goes on a lower track. Returns dict net -> track
# index (0 lowest); cyclic constraints are an error naming who.
proc lay::assign_tracks {who nets below above {near 90}} {
    set pred [dict create]
    dict for {n -} $nets { dict set pred $n {} }
    foreach b $below {
        foreach a $above {
            if {[lindex $a 0] ne [lindex $b 0] && abs([lindex $a 1] - [lindex $b 1]) < $near} {
                dict lappend pred [lindex $a 0] [lindex $b 0]
            }
        }
    }
    set track [dict create]
    set k 0
    while {[dict size $track] < [dict size $nets]} {
        set elig {}
        dict for {n iv} $nets {
            if {[dict exists $track $n]} continue
            set ok 1
            foreach q [dict get $pred $n] { if {![dict exists $track $q]} { set ok 0; break } }
            if {$ok} { lappend elig [list $n {*}$iv] }
        }
        if {![llength $elig]} { error "$who: cyclic riser constraints among [dict keys $nets]" }
        set right -1000000
        foreach e [lsort -integer -index 1 $elig] {
            lassign $e n x1 x2
            if {$x1 >= $right + 60} {
                dict set track $n $k
                set right $x2
            }
        }
        incr k
    }
    return $track
}

# The tracks of channel rs (one channel of lay::channel_risers) over the spans iv (net -> {x1 x2}):
# lay::assign_tracks under the constraints of its metal2 risers (a metal4 drop lands on a via3 and has none).
# Returns dict net -> track.
proc lay::channel_tracks {who iv rs} {
    set below {}
    set above {}
    foreach r [dict get $rs below] { if {[lindex $r 3] eq "m2"} { lappend below [lrange $r 0 1] } }
    foreach r [dict get $rs above] { if {[lindex $r 3] eq "m2"} { lappend above [lrange $r 0 1] } }
    return [assign_tracks $who $iv $below $above]
}

# The number of tracks of an assignment net -> track.
proc lay::track_count {tk} {
    set n 0
    dict for {net k} $tk { set n [expr {max($n, $k + 1)}] }
    return $n
}

# Log where each row of a stack went: "<who>: row NAME x X y Y1..Y2, channel below N tracks" (um); rowy: the
# rows' bottoms, ntr: channel -> tracks.
proc lay::report_rows {who rows rowy ntr} {
    for {set i 0} {$i < [llength $rows]} {incr i} {
        set b [lindex $rows $i]
        puts [format "%s: row %s x %.2f y %.2f..%.2f, channel below %d tracks" $who [dict get $b name] \
                  [expr {[dict get $b x0] / 200.0}] [expr {[lindex $rowy $i] / 200.0}] \
                  [expr {([lindex $rowy $i] + [dict get $b height]) / 200.0}] [dict get $ntr $i]]
    }
}

# The via2 landings of the metal2 risers at xs on the track at yt: via2 with its metal2 and metal3 enclosures,
# landings closer than 0.6 um (centre to centre) painted as one via area.
proc lay::via2_landings {yt xs} {
    set xs [lsort -integer -unique $xs]
    set a [lindex $xs 0]
    set b $a
    foreach x [concat [lrange $xs 1 end] 100000000] {
        if {$x - $b < 120} { set b $x; continue }
        rect via2 [expr {$a - 28}] [expr {$yt - 28}] [expr {$b + 28}] [expr {$yt + 28}]
        rect metal2 [expr {$a - 28}] [expr {$yt - 38}] [expr {$b + 28}] [expr {$yt + 38}]
        rect metal3 [expr {$a - 38}] [expr {$yt - 33}] [expr {$b + 38}] [expr {$yt + 33}]
        set a $x
        set b $x
    }
}

# A metal4 trunk at x: a via3 on each track y of ys and the column from the lowest to the highest.
proc lay::trunk {x ys} {
    foreach y $ys { via3 $x $y }
    rect metal4 [expr {$x - 33}] [expr {[tcl::mathfunc::min {*}$ys] - 33}] [expr {$x + 33}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 33}]
}

# Draw the channels of a stack: every riser from its terminal to its net's track (kind m2: metal2 and a via2
# landing, lay::via2_landings; m4: a metal4 drop from 0.25 um above its end and a via3), each net's metal3 track
# over its span, and each trunk (lay::trunk) with a via3 on the net's track in each of its channels. risers:
# lay::channel_risers; tracks: c -> {iv {net -> {x1 x2}} tk {net -> track}}; trunk: net -> x; chans:
# lay::net_channels; ybase: c -> y of its track 0; rowy: row -> y of its bottom (a riser's yrel is from there).
proc lay::draw_channels {risers tracks trunk chans ybase rowy pitch} {
    dict for {c rs} $risers {
        set tk [dict get $tracks $c tk]
        set iv [dict get $tracks $c iv]
        set land [dict create]
        foreach side {below above} {
            foreach r [dict get $rs $side] {
                lassign $r n x yrel kind i
                set yt [expr {[dict get $ybase $c] + [dict get $tk $n] * $pitch}]
                set y0 [expr {$yrel + [dict get $rowy $i]}]
                if {$kind eq "m4"} {
                    rect metal4 [expr {$x - 33}] [expr {min($yt, $y0 + 50)}] [expr {$x + 33}] \
                        [expr {max($yt, $y0 + 50)}]
                    via3 $x $yt
                } else {
                    rect metal2 [expr {$x - 26}] [expr {min($yt, $y0)}] [expr {$x + 26}] [expr {max($yt, $y0)}]
                    dict lappend land $n $x
                }
            }
        }
        dict for {n xs} $land {
            via2_landings [expr {[dict get $ybase $c] + [dict get $tk $n] * $pitch}] $xs
        }
        dict for {n k} $tk {
            lassign [dict get $iv $n] a b
            set yt [expr {[dict get $ybase $c] + $k * $pitch}]
            rect metal3 $a [expr {$yt - 33}] $b [expr {$yt + 33}]
        }
    }
    dict for {n xc} $trunk {
        trunk $xc [lmap c [dict get $chans $n] {expr {[dict get $ybase $c] + [dict get $tracks $c tk $n] * $pitch}}]
    }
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
    # every cell but Magic's empty startup cell, which has no name to write under; in groups, because Magic refuses a
    # command longer than 2048 characters (the detector holds some 270 cells)
    set group {}
    foreach c [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"] {
        if {[string length [join [concat $group $c]]] > 1500} {
            writeall force {*}$group
            set group {}
        }
        lappend group $c
    }
    if {[llength $group]} { writeall force {*}$group }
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
