# detector: the closed-loop RSSI detector laid out whole (cells/detector/detector.sch): bias, vga, squarer_quad and
# loop, each drawn by its own generator and placed unchanged, joined here. Instances and nets come from the netlist
# view detector.spice.
#
# Floor plan (one row of blocks, the VGA's I/Q axis as the row's axis; north up):
#
#   vip vim (pins, north edge)                                                                    north edge
#   ---------------- I bundle: oip, oim, each between two vss shield tracks ----------------------------------
#   ==== vss rail ============================================================================================
#   ==== vdd rail ============================================================================================
#   vcm track (west channel to the VGA's axis gap)
#   +------+ w  +-------------------------------+ d +------------+ e +--------+
#   | bias | e  |   vga: I halves               | r | squarer_   | a |  loop  |   the squarer turned (90h): its
#   |      | s  |   ------ conveyor ----------- | o | quad (90h) | s |        |   inputs face west, I above Q,
#   |      | t  |   Q halves                    | p |            | t |        |   their middle on the VGA's axis
#   +------+    +-------------------------------+ s +------------+   +--------+
#   ==== vdd rail, vss rail (as north) ======================================================================
#   ---------------- Q bundle: oqp, oqm, each between two vss shield tracks ----------------------------------
#   ---------------- DC bundle: vc vref vmid vcm ib2 ib3 en vsq between vss shields ---------------------------
#   vqp vqm (pins, south edge)                                                                    south edge
#
# Why this plan: the VGA's outputs leave its halves at the axis gap (I at the top, Q at the bottom) and the squarer
# takes all four on one edge, so the squarer is turned to face the VGA and the four lines are each other's mirror
# about the axis: up (I) or down (Q) the gap, along a bundle over (under) the VGA, down (up) a drop beside the
# squarer. A line's length grows by twice its track's distance from the axis, so the tracks are chosen to make the
# four lengths equal. The bias sits west, where its references meet the conveyor's west end across the west channel;
# the loop sits east of the squarer, where vsq, pre, preb leave the squarer and Vc leaves the loop. Vc goes back to
# the conveyor in the DC bundle, the bundle farthest from the VGA, so no tone line runs beside it; the Q inputs cross
# it (and every DC track) over a grounded metal3 plate while the DC tracks pass under on metal2. The supplies run on
# metal3 rails (north and south, joined at the west margin), each block strapped to them on its own metal4.
# Height: the VGA plus the two bundles (the Q bundle holds the deeper tracks); the generator stops with an error
# when the detector exceeds max_height.
#
# The tone lines, from each output pin of a VGA half (the gap's wall) to a squarer input pin:
#   metal3 stub into the gap -> metal4 riser -> metal3 track (bundle) -> metal2 dip under a vss plate where an input
#   line (vim, vqm) crosses -> metal3 track -> metal4 drop -> metal4 stub onto the squarer's pin.
# The squarer takes its inputs in the order oip oim oqp oqm (I above Q), so the Q pair crosses once (oqp under oqm's
# riser, inside oqp's dip); every line carries one dip of the same length. Each track has a vss shield track on
# either side, tied to the vss rail at its ends.
# Every other net: horizontal on metal3, vertical on metal4, via3 at each turn; each net has its own track and
# column. The generator checks its own wiring for shorts and metal spacing between nets before it draws the pins.
# Needs the lay:: helpers of flow/magic_build.tcl; build with `CELL=detector magic ... flow/magic_build.tcl`.

foreach sub {bias vga squarer_quad loop} {
    source [file join [file dirname [file normalize [info script]]] .. $sub $sub.tcl]
}

namespace eval detector {
    variable here [file dirname [file normalize [info script]]]
    # Internal units (5 nm). pitch: track and column pitch; wire: metal2-4 wire width; rail: supply rail width;
    # rail_col: width of the columns that join the north rails to the south; west_margin: detector edge to the bias;
    # east_margin: the loop to the east edge; chan_margin: block edge to the first column of a channel; riser_x: the
    # tone lines' risers' distance from the gap's axis (the input lines rise two pitches further out); drop_gap: the
    # squarer's edge to the eastern drop; drop_step: between the two drops; dip: the least metal2 dip (the dips are
    # sized to cover the lines they pass under); edge: last track to the detector's edge; max_height: the floor
    # plan's aim (225 um)
    variable defaults {
        pitch       160
        wire        66
        rail        500
        rail_col    200
        west_margin 1700
        east_margin 400
        chan_margin 300
        riser_x     680
        drop_gap    400
        drop_step   800
        dip         600
        edge        200
        max_height  45000
    }
    variable wires {}
}

# ---- recorded wiring ----------------------------------------------------------------------------------------
# Every shape this generator draws is recorded with its net: the self-check (check) compares them.

proc detector::rect {net layer x1 y1 x2 y2} {
    variable wires
    set r [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    lappend wires [list $net $layer {*}$r]
    lay::rect $layer {*}$r
}

# Horizontal / vertical wire centred on y / x.
proc detector::hw {net layer y x1 x2} {
    variable P
    set h [expr {[dict get $P wire] / 2}]
    rect $net $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc detector::vw {net layer x y1 y2 {w {}}} {
    variable P
    set h [expr {($w eq "" ? [dict get $P wire] : $w) / 2}]
    rect $net $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# via3 at x y: its metal3 pad long along x (h, on a horizontal track) or along y (v, on a vertical metal3 track).
proc detector::v3 {net x y {dir h}} {
    lay::rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect $net metal4 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    if {$dir eq "h"} {
        rect $net metal3 [expr {$x - 42}] [expr {$y - 33}] [expr {$x + 42}] [expr {$y + 33}]
    } else {
        rect $net metal3 [expr {$x - 33}] [expr {$y - 42}] [expr {$x + 33}] [expr {$y + 42}]
    }
}

# via2 at x y on a horizontal track: metal2 and metal3 pads long along x.
proc detector::v2 {net x y} {
    lay::rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    rect $net metal2 [expr {$x - 38}] [expr {$y - 28}] [expr {$x + 38}] [expr {$y + 28}]
    rect $net metal3 [expr {$x - 38}] [expr {$y - 33}] [expr {$x + 38}] [expr {$y + 33}]
}

# A horizontal metal3 track of net from x1 to x2 (x1 < x2) at y, passing under the input lines at the xs of dips
# (each {x0 len}: a metal2 dip from x0 to x0 + len). Returns nothing; the plates are drawn by plate.
proc detector::track {net y x1 x2 {dips {}}} {
    set a $x1
    foreach d [lsort -integer -index 0 $dips] {
        lassign $d x0 len
        set b [expr {$x0 + $len}]
        if {$x0 < $a || $b > $x2} { error "detector: $net's dip at $x0 leaves its track ($a .. $x2)" }
        hw $net metal3 $y $a [expr {$x0 + 38}]
        v2 $net [expr {$x0 + 38}] $y
        v2 $net [expr {$b - 38}] $y
        rect $net metal2 [expr {$x0 + 38}] [expr {$y - 28}] [expr {$b - 38}] [expr {$y + 28}]
        set a [expr {$b - 38}]
    }
    hw $net metal3 $y $a $x2
}

# The vss plate over a dip {x0 len} of a track at y, between its shields at y -/+ pitch: 0.3 um from the via2 pads.
proc detector::plate {y dip} {
    variable P
    lassign $dip x0 len
    set p [dict get $P pitch]
    set h [expr {[dict get $P wire] / 2}]
    rect vss metal3 [expr {$x0 + 76 + 60}] [expr {$y - $p - $h}] [expr {$x0 + $len - 76 - 60}] [expr {$y + $p + $h}]
}

# Shapes of different nets on one metal layer closer than 0.3 um (metal2: 0.14 um), or touching: an error naming
# both. Block pins are recorded as their nets' shapes, so a stub starting on its pin is no error.
proc detector::check {} {
    variable wires
    set space {metal2 28 metal3 60 metal4 60}
    foreach layer {metal2 metal3 metal4} {
        set rs [lsort -integer -index 2 [lsearch -all -inline -index 1 $wires $layer]]
        set s [dict get $space $layer]
        set n [llength $rs]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $rs $i] na - ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $rs $j] nb - bx1 by1 bx2 by2
                if {$bx1 >= $ax2 + $s} break
                if {$na eq $nb} continue
                set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
                set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
                # corners count by their distance, as the decks measure it
                if {$dx * $dx + $dy * $dy < $s * $s} {
                    error [format "detector: %s and %s too close on %s at (%.3f %.3f) (%.3f %.3f)" $na $nb $layer \
                        [expr {$ax1 / 200.0}] [expr {$ay1 / 200.0}] [expr {$bx1 / 200.0}] [expr {$by1 / 200.0}]]
                }
            }
        }
    }
}

# ---- blocks -------------------------------------------------------------------------------------------------

# A drawn block: its bbox and its pins (name -> {layer x1 y1 x2 y2}), read back from its saved .mag file.
proc detector::block {cell} {
    load $cell
    select top cell
    set bbox [box values]
    select clear
    save $cell
    set f [open [file join $lay::magdir $cell.mag]]
    set text [read $f]
    close $f
    set pins [dict create]
    foreach {- layer x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set pins $name [list $layer $x1 $y1 $x2 $y2]
    }
    return [dict create bbox $bbox pins $pins]
}

# A rectangle {x1 y1 x2 y2} of a placed cell (lay::put placement), in the parent.
proc detector::rect_at {pl r} {
    lassign $r x1 y1 x2 y2
    lassign [lay::at $pl $x1 $y1] ax ay
    lassign [lay::at $pl $x2 $y2] bx by
    list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]
}

# Pin `pin` of placed block `b` (a dict with info, pl, map: pin -> net) in the parent: {net layer x1 y1 x2 y2},
# recorded as a shape of its net.
proc detector::pin {b pin} {
    variable wires
    set info [dict get $b info]
    if {![dict exists $info pins $pin]} { error "detector: [dict get $b cell] has no pin $pin" }
    set layer [lindex [dict get $info pins $pin] 0]
    set r [rect_at [dict get $b pl] [lrange [dict get $info pins $pin] 1 4]]
    set net [dict get $b map $pin]
    lappend wires [list $net $layer {*}$r]
    return [list $net $layer {*}$r]
}

proc detector::mid {a b} { expr {($a + $b) / 2} }

# Columns of a channel from x0 on, one per net at the track pitch: net -> x.
proc detector::column_x {x0 nets} {
    variable P
    set p [dict get $P pitch]
    set out [dict create]
    set k 0
    foreach n $nets { dict set out $n [expr {$x0 + $k * $p + $p / 2}]; incr k }
    return $out
}

# Each pin of placed block b on a metal3 stub from the block's edge to its net's column (cols: net -> x); the stub's
# y is added to the net's list in the dict named ysvar (the column's landings).
proc detector::stubs {b pins cols ysvar} {
    upvar $ysvar ys
    foreach p $pins {
        lassign [pin $b $p] net layer x1 y1 x2 y2
        set y [mid $y1 $y2]
        set x [dict get $cols $net]
        hw $net metal3 $y [expr {$x < $x1 ? $x1 : $x2}] $x
        dict lappend ys $net $y
    }
}

# A metal4 column per net at its x (cols) from its lowest to its highest landing (ys: net -> {y ...}), a via3 on each.
proc detector::columns {cols ys {w {}}} {
    dict for {net yl} $ys {
        set x [dict get $cols $net]
        foreach y $yl { v3 $net $x $y }
        vw $net metal4 $x [tcl::mathfunc::min {*}$yl] [tcl::mathfunc::max {*}$yl] $w
    }
}

# ---- the drawing ----------------------------------------------------------------------------------------------

proc detector::draw {{params {}}} {
    variable defaults
    variable here
    variable P
    variable wires {}
    set P [dict merge $defaults $params]
    foreach k [dict keys $defaults] { set $k [dict get $P $k] }
    set hw [expr {$wire / 2}]

    lassign [lvga_tiler::instances [file join $here detector.spice] detector] insts dpins
    foreach cell {bias vga squarer_quad loop} { ${cell}::draw }
    set info [dict create]
    foreach cell {bias vga squarer_quad loop} { dict set info $cell [block $cell] }
    cellname create detector
    load detector
    foreach i $insts {
        lassign $i inst sub map
        if {![dict exists $info $sub]} { error "detector: unexpected instance $inst ($sub)" }
        dict set B $sub [dict create cell $sub inst $inst map $map info [dict get $info $sub]]
    }

    # ---- placement: vga at the origin; the squarer turned (90h) east of it with its inputs' middle on the axis
    set V [dict get $B vga]
    dict set B vga pl [lay::put vga [dict get $V inst] 0 0 {}]
    set V [dict get $B vga]
    lassign [dict get $V info bbox] vx1 vy1 vx2 vy2
    set p_oip [pin $V oip]
    set p_oqp [pin $V oqp]
    set yax [expr {([mid [lindex $p_oip 3] [lindex $p_oip 5]] + [mid [lindex $p_oqp 3] [lindex $p_oqp 5]]) / 2}]
    # the squarer's inputs: metal4 pins on its top edge; turned 90h its top faces west and its x becomes -y
    set S [dict get $B squarer_quad]
    lassign [dict get $S info bbox] sx1 sy1 sx2 sy2
    set sq_in {}
    foreach n {oip oim oqp oqm} {
        lassign [dict get $S info pins $n] l x1 y1 x2 y2
        lappend sq_in [mid $x1 $x2]
    }
    set sq_mid [expr {([lindex $sq_in 0] + [lindex $sq_in 3]) / 2}]
    # placed at (ox, oy): x -> ox - y, y -> oy - x; its west edge (top, y = sy2) at vx2 + the drops' channel
    set xdrop_e [expr {$vx2 + $chan_margin + $drop_step + $chan_margin}]
    set sq_w [expr {$xdrop_e + $drop_gap}]
    set oxs [expr {$sq_w + $sy2}]
    set oys [expr {$yax + $sq_mid}]
    dict set B squarer_quad pl [lay::put squarer_quad [dict get $S inst] $oxs $oys 90h]
    set S [dict get $B squarer_quad]
    lassign [rect_at [dict get $S pl] [dict get $S info bbox]] qx1 qy1 qx2 qy2

    # rails, north and south of the VGA (the north side also holds the vcm track next to the VGA)
    set vcm_n [expr {$vy2 + 2 * $pitch}]
    set rdn0 [expr {$vy2 + 3 * $pitch + $hw + 60}]
    set rails_n [dict create vdd [list $rdn0 [expr {$rdn0 + $rail}]] \
                     vss [list [expr {$rdn0 + $rail + 120}] [expr {$rdn0 + 2 * $rail + 120}]]]
    set rds0 [expr {$vy1 - 3 * $pitch - $hw - 60}]
    set rails_s [dict create vdd [list [expr {$rds0 - $rail}] $rds0] \
                     vss [list [expr {$rds0 - 2 * $rail - 120}] [expr {$rds0 - $rail - 120}]]]

    # the loop east of the squarer, its bottom on the VGA's (above the south rails)
    set L [dict get $B loop]
    lassign [dict get $L info bbox] lx1 ly1 lx2 ly2
    set east_nets {vdd vss vc en vref vmid ib3 vsq pre preb vcm ib2}
    set x_lw [expr {$qx2 + 2 * $chan_margin + [llength $east_nets] * $pitch}]
    dict set B loop pl [lay::put loop [dict get $L inst] [expr {$x_lw - $lx1}] [expr {$vy1 - $ly1}] {}]
    set L [dict get $B loop]

    # the bias west of the VGA, its top 1 um under the VGA's (its references then sit between the conveyor's)
    set Bb [dict get $B bias]
    lassign [dict get $Bb info bbox] bx1 by1 bx2 by2
    set west_nets {vmid vref ib3 ib2 vcm vc ib0 ib1 vr6 vr5 vr4 vr3 vr2 vr1 vr0}
    set x_be [expr {$vx1 - 2 * $chan_margin - [llength $west_nets] * $pitch}]
    dict set B bias pl [lay::put bias [dict get $Bb inst] [expr {$x_be - $bx2}] [expr {$vy2 - 200 - $by2}] {}]
    set Bb [dict get $B bias]
    lassign [rect_at [dict get $Bb pl] [dict get $Bb info bbox]] ax1 ay1 ax2 ay2
    if {$ay1 < [lindex [dict get $rails_s vdd] 1] + 200} { error "detector: the bias reaches the south rails" }

    set x_dw [expr {$ax1 - $west_margin}]
    lassign [rect_at [dict get $L pl] [dict get $L info bbox]] lpx1 lpy1 lpx2 lpy2
    set x_de [expr {$lpx2 + $east_margin}]

    # ---- the tone lines ---------------------------------------------------------------------------------------
    # per line: its VGA pin, riser x, squarer pin, drop x, side (1: north), dip; lengths made equal by the tracks
    set rx $riser_x
    set xd_e $xdrop_e
    set xd_w [expr {$xdrop_e - $drop_step}]
    set lines {}
    # I: oip rises west and takes the deeper track and the eastern drop to the upper pin; oim the other.
    # Q: oqp rises west, takes the shallower track (crossing oqm's riser in its dip) and the western drop.
    foreach {net side rxs xd} [list oip 1 -1 $xd_e oim 1 1 $xd_w oqp -1 -1 $xd_w oqm -1 1 $xd_e] {
        set vp [pin $V $net]
        set sp [pin $S $net]
        set xr [expr {$rxs * $rx}]
        lappend lines $net [dict create side $side vp $vp sp $sp xr $xr xd $xd]
    }
    set vin_x {}
    foreach n {vip vim vqp vqm} {
        set vp [pin $V $n]
        dict set vin_x $n [expr {[lindex $vp 2] < 0 ? -$rx - $pitch * 2 : $rx + $pitch * 2}]
    }
    set xin [dict get $vin_x vim]
    # dips: all the same length, each one's plate (0.68 um in from either end) over the input line with 0.2 um to
    # spare; a line rising west starts its dip where its plate also covers the east riser (oqp passes oqm's there)
    set over [expr {$hw + 40}]
    set dip_w [list [expr {$rx - $over - 136}] [expr {max($dip, $xin + $over + 136 - ($rx - $over - 136))}]]
    set dip_len [lindex $dip_w 1]
    set dip_e [list [expr {$rx + 42 + 60}] $dip_len]
    if {[lindex $dip_e 0] + 136 > $xin - $over || [lindex $dip_e 0] + $dip_len - 136 < $xin + $over} {
        error "detector: the east lines' dip does not cover the input line"
    }
    foreach {net d} $lines {
        dict set lines $net dip [expr {[dict get $d xr] < 0 ? $dip_w : $dip_e}]
    }
    # least depth of a track: its inner shield 0.3 um past the outer rail
    set dmin_n [expr {[lindex [dict get $rails_n vss] 1] + 60 + $hw + $pitch - $yax}]
    set dmin_s [expr {$yax - [lindex [dict get $rails_s vss] 0] + 60 + $hw + $pitch}]
    # length at depth D: c + 2 D
    set Lmax 0
    foreach {net d} $lines {
        lassign [dict get $d vp] - - px1 py1 px2 py2
        lassign [dict get $d sp] - - sx1 sy1 sx2 sy2
        set px [mid $px1 $px2]; set py [mid $py1 $py2]
        set sy [mid $sy1 $sy2]
        set side [dict get $d side]
        set c [expr {abs([dict get $d xr] - $px) + abs([dict get $d xd] - [dict get $d xr]) + abs($sx1 - [dict get $d xd])
                     - $side * ($py - $yax) - $side * ($sy - $yax)}]
        dict set lines $net c $c
        set dmin [expr {$side > 0 ? $dmin_n : $dmin_s}]
        set Lmax [expr {max($Lmax, $c + 2 * $dmin)}]
    }
    foreach {net d} $lines {
        set D [expr {($Lmax - [dict get $d c]) / 2}]
        dict set lines $net y [expr {$yax + [dict get $d side] * $D}]
        dict set lines $net length [expr {[dict get $d c] + 2 * $D}]
    }
    foreach {a b} {oip oim oqp oqm} {
        if {abs([dict get $lines $a y] - [dict get $lines $b y]) < 2 * $pitch} { error "detector: $a and $b tracks too close" }
    }

    # draw each line
    foreach {net d} $lines {
        lassign [dict get $d vp] - - px1 py1 px2 py2
        lassign [dict get $d sp] - - sx1 sy1 sx2 sy2
        set py [mid $py1 $py2]; set sy [mid $sy1 $sy2]
        set xr [dict get $d xr]; set xd [dict get $d xd]; set yt [dict get $d y]
        set px [expr {$xr < 0 ? $px2 : $px1}]
        # centreline lengths per layer (the report's)
        set dl [lindex [dict get $d dip] 1]
        dict set lines $net layers [list metal2 [expr {$dl - 76}] \
            metal3 [expr {abs($xr - ($px1 + $px2) / 2) + abs($xd - $xr) - ($dl - 76)}] \
            metal4 [expr {abs($yt - $py) + abs($yt - $sy) + abs($sx1 - $xd)}]]
        hw $net metal3 $py $px $xr
        v3 $net $xr $py
        vw $net metal4 $xr $py $yt
        v3 $net $xr $yt
        track $net $yt $xr $xd [list [dict get $d dip]]
        plate $yt [dict get $d dip]
        v3 $net $xd $yt
        vw $net metal4 $xd $yt $sy
        hw $net metal4 $sy $xd $sx1
        # shields: from a pitch west of the riser (the east risers: to the tie) to past the drop, tied at the ends
        set side [dict get $d side]
        set xs1 [expr {$xr < 0 ? $xr - 200 : $xr - 280}]
        set xs2 [expr {$xd + 240}]
        set rail [dict get [expr {$side > 0 ? $rails_n : $rails_s}] vss]
        set yrail [expr {$side > 0 ? [lindex $rail 1] - $hw : [lindex $rail 0] + $hw}]
        foreach s {-1 1} {
            hw vss metal3 [expr {$yt + $s * $pitch}] $xs1 $xs2
        }
        set yfar [expr {$yt + $side * $pitch}]
        set ties [list $xs2]
        if {$xr > 0} { lappend ties $xs1 }
        foreach xt $ties {
            v3 vss $xt [expr {$yt - $side * $pitch}]
            v3 vss $xt $yfar
            v3 vss $xt $yrail
            vw vss metal4 $xt $yrail $yfar
        }
    }

    # ---- the VGA's supplies and vcm through the gap ---------------------------------------------------------------
    # vdd and vss: the VGA's own metal4 lines in the gap (vdd from bridge to bridge, vss from rail to rail) carried on
    # to the rails on both sides. vcm: from its north bridge to the vcm track (a column of the same length hangs from
    # the south bridge, so the Q risers see what the I risers see).
    set gap_m4 [gap_lines $V]
    foreach net {vdd vss} {
        lassign [dict get $gap_m4 $net] gx gy1 gy2
        foreach side {1 -1} {
            set r [dict get [expr {$side > 0 ? $rails_n : $rails_s}] $net]
            set yr [mid {*}$r]
            vw $net metal4 $gx [expr {$side > 0 ? $gy2 : $gy1}] $yr
            v3 $net $gx $yr
        }
    }
    lassign [dict get $gap_m4 vcm] gx gy1 gy2
    set xvcm [expr {-$rx - $pitch}]
    v3 vcm $xvcm $gy2
    vw vcm metal4 $xvcm $gy2 $vcm_n
    v3 vcm $xvcm $vcm_n
    v3 vcm $xvcm $gy1
    vw vcm metal4 $xvcm $gy1 [expr {2 * $yax - $vcm_n}]

    # ---- bundles' extent: the DC bundle under the Q bundle; the detector's north and south edges
    set yq [tcl::mathfunc::min {*}[lmap {n d} $lines {dict get $d y}]]
    set yi [tcl::mathfunc::max {*}[lmap {n d} $lines {dict get $d y}]]
    set dc_nets {vss vc vss vref vmid vcm ib2 ib3 en vsq vss}
    set ydc0 [expr {$yq - 4 * $pitch}]
    set dc_y [dict create]
    set dc_shields {}
    set k 0
    foreach n $dc_nets {
        set y [expr {$ydc0 - $k * $pitch}]
        if {$n eq "vss"} { lappend dc_shields $y } else { dict set dc_y $n $y }
        incr k
    }
    set y_s [expr {$ydc0 - ($k - 1) * $pitch - $hw - $edge}]
    set y_n [expr {$yi + $pitch + $hw + $edge}]
    if {$y_n - $y_s > $max_height} {
        error [format "detector: %.2f um high, more than the floor plan's %.2f um" [expr {($y_n - $y_s) / 200.0}] \
            [expr {$max_height / 200.0}]]
    }
    # DC nets: where each meets its track (x), filled in by the channels below
    set dc_x [dict create]

    # ---- the input lines: straight from the halves' pins to the north (I) and south (Q) edges, on metal4
    foreach n {vip vim vqp vqm} {
        lassign [pin $V $n] net - px1 py1 px2 py2
        set x [dict get $vin_x $n]
        set py [mid $py1 $py2]
        hw $net metal3 $py [expr {$x < 0 ? $px2 : $px1}] $x
        v3 $net $x $py
        set ye [expr {$py > $yax ? $y_n : $y_s}]
        vw $net metal4 $x $py $ye
        dict set edge_pins $net [list metal4 [expr {$x - $hw}] [expr {min($ye, $ye - ($py > $yax ? 200 : -200))}] \
                                     [expr {$x + $hw}] [expr {max($ye, $ye - ($py > $yax ? 200 : -200))}]]
    }

    # ---- rails: north and south, from the west edge to the east edge
    foreach rails [list $rails_n $rails_s] {
        dict for {net r} $rails { rect $net metal3 $x_dw [lindex $r 0] $x_de [lindex $r 1] }
    }

    # ---- west margin: the bias's west pins carried to the edge. Columns, from the edge: the north rails joined to
    # the south rails (wide: they carry the north straps' current), then the bias's own straps to the south rails
    # (apart from the joins, so that no other block's current flows through the bias's ground), then en
    set xm [expr {$x_dw + $chan_margin + $rail_col / 2}]
    set xb0 [expr {$xm + 2 * $rail_col + 60 + $pitch / 2}]
    set join [dict create vss $xm vdd [expr {$xm + $rail_col + 60}]]
    set colm [dict create vss $xb0 vdd [expr {$xb0 + $pitch}] en [expr {$xb0 + 2 * $pitch}]]
    if {[dict get $colm en] + $pitch / 2 + $chan_margin > $ax1} { error "detector: the west margin is too narrow" }
    set colm_y [dict create]
    foreach p {vdd vss en t0 t1 t2 t3} {
        lassign [pin $Bb $p] net layer x1 y1 x2 y2
        set y [mid $y1 $y2]
        if {$net in {vdd vss}} {
            hw $net metal3 $y [dict get $colm $net] $x1
        } else {
            hw $net metal3 $y $x_dw $x1
            dict set edge_pins $net [list metal3 $x_dw [expr {$y - $hw}] [expr {$x_dw + 200}] [expr {$y + $hw}]]
        }
        if {[dict exists $colm $net]} { dict lappend colm_y $net $y }
    }
    set join_y [dict create]
    foreach net {vdd vss} {
        dict lappend colm_y $net [mid {*}[dict get $rails_s $net]]
        dict set join_y $net [list [mid {*}[dict get $rails_s $net]] [mid {*}[dict get $rails_n $net]]]
    }
    dict lappend join_y vss [lindex $dc_shields 0] [lindex $dc_shields end]
    columns $join $join_y $rail_col
    dict lappend colm_y en [dict get $dc_y en]
    dict set dc_x en [dict get $colm en]
    dict lappend dc_x vss [dict get $join vss]
    columns $colm $colm_y

    # ---- west channel: bias (east pins) <-> conveyor (west end) and the DC bundle
    set colw [column_x [expr {$x_be + $chan_margin}] $west_nets]
    set colw_y [dict create]
    stubs $Bb {vr0 vr1 vr2 vr3 vr4 vr5 vr6 vmid vref vcm ib0 ib1 ib2 ib3} $colw colw_y
    stubs $V {vc ib nb2 vr0 vr1 vr2 vr3 vr4 vr5 vr6} $colw colw_y
    foreach net {vmid vref ib3 ib2 vcm vc} {
        dict lappend colw_y $net [dict get $dc_y $net]
        dict lappend dc_x $net [dict get $colw $net]
    }
    dict lappend colw_y vcm $vcm_n
    hw vcm metal3 $vcm_n [dict get $colw vcm] $xvcm
    columns $colw $colw_y

    # ---- east channel: loop (west pins) <-> squarer (north and south pins) and the DC bundle
    set cole [column_x [expr {$qx2 + $chan_margin}] $east_nets]
    set cole_y [dict create]
    stubs $L {vdd vss vc en vref vmid ib vsq pre preb vcm} $cole cole_y
    dict lappend cole_y vdd [mid {*}[dict get $rails_s vdd]]
    dict lappend cole_y vss [mid {*}[dict get $rails_s vss]] [lindex $dc_shields 0] [lindex $dc_shields end]
    dict lappend dc_x vss [dict get $cole vss]
    foreach net {vc en vref vmid ib3 vsq vcm ib2} {
        dict lappend cole_y $net [dict get $dc_y $net]
        dict lappend dc_x $net [dict get $cole $net]
    }
    # the squarer's north pins: metal4 up from each pin (the westmost highest), metal3 east to the net's column
    set ytop [expr {$qy2 + 400}]
    set k 0
    set north {}
    foreach p {ib pre preb vcm} {
        lassign [pin $S $p] net layer x1 y1 x2 y2
        lappend north [list $net [mid $x1 $x2] $y2]
    }
    foreach t [lsort -integer -decreasing -index 1 $north] {
        lassign $t net x y
        set yh [expr {$ytop + $k * $pitch}]
        vw $net metal3 $x $y [expr {$y + 100}]
        v3 $net $x [expr {$y + 100}] v
        vw $net metal4 $x [expr {$y + 100}] $yh
        v3 $net $x $yh
        hw $net metal3 $yh $x [dict get $cole $net]
        dict lappend cole_y $net $yh
        incr k
    }
    columns $cole $cole_y
    # the squarer's south pins: metal4 straight down to the rail or the DC track
    foreach p {vdd vss vsq} {
        lassign [pin $S $p] net layer x1 y1 x2 y2
        set x [mid $x1 $x2]
        vw $net metal3 $x $y1 [expr {$y1 - 100}]
        v3 $net $x [expr {$y1 - 100}] v
        set yd [expr {$net eq "vsq" ? [dict get $dc_y vsq] : [mid {*}[dict get $rails_s $net]]}]
        vw $net metal4 $x [expr {$y1 - 100}] $yd
        v3 $net $x $yd
        if {$net eq "vsq"} { dict lappend dc_x vsq $x }
    }

    # ---- the DC bundle: each net's track over the span of its connections (vc, vref, vcm, vsq on to the east
    # edge, their pins), dipping under the Q input lines; the shields over the whole span, plates over the dips
    foreach n {vc vref vcm vsq} { dict lappend dc_x $n $x_de }
    set qin [list [dict get $vin_x vqp] [dict get $vin_x vqm]]
    set dlen [expr {2 * ($over + 136)}]
    set xs1 [tcl::mathfunc::min {*}[dict get $dc_x vss]]
    set xs2 [tcl::mathfunc::max {*}[dict get $dc_x vss]]
    dict for {net y} $dc_y {
        set xs [dict get $dc_x $net]
        set a [tcl::mathfunc::min {*}$xs]
        set b [tcl::mathfunc::max {*}$xs]
        set dips {}
        foreach xq $qin {
            if {$xq > $a && $xq < $b} { lappend dips [list [expr {$xq - $over - 136}] $dlen] }
        }
        track $net $y $a $b $dips
        if {$net in {vc vref vcm vsq}} {
            dict set edge_pins $net [list metal3 [expr {$x_de - 200}] [expr {$y - $hw}] $x_de [expr {$y + $hw}]]
        }
    }
    foreach y $dc_shields { hw vss metal3 $y $xs1 $xs2 }
    foreach xq $qin {
        set x0 [expr {$xq - $over - 136}]
        rect vss metal3 [expr {$x0 + 136}] [lindex $dc_shields end] [expr {$x0 + $dlen - 136}] [lindex $dc_shields 0]
    }

    check

    # ---- pins, in the order of the netlist's .subckt line: at the detector's edges
    foreach net {vdd vss} {
        lassign [dict get $rails_s $net] r1 r2
        dict set edge_pins $net [list metal3 $x_dw $r1 [expr {$x_dw + 200}] $r2]
    }
    set index 0
    foreach net $dpins {
        if {![dict exists $edge_pins $net]} { error "detector: pin $net has no place at the edge" }
        lay::pin $net [incr index] {*}[dict get $edge_pins $net]
    }
    foreach {net d} $lines {
        puts [format "detector: %s length %.3f um (metal2 %.3f, metal3 %.3f, metal4 %.3f), track at %.3f um" $net \
            [expr {[dict get $d length] / 200.0}] {*}[lmap {l v} [dict get $d layers] {expr {$v / 200.0}}] \
            [expr {[dict get $d y] / 200.0}]]
    }
    puts [format "detector: %.2f x %.2f um" [expr {($x_de - $x_dw) / 200.0}] [expr {($y_n - $y_s) / 200.0}]]
}

# The VGA's own metal4 lines in its axis gap (vga.tcl): vdd and vcm from bridge to bridge, vss from rail to rail;
# net -> {x y1 y2}, read from its .mag: the longest metal4 rectangle near each pin's x.
proc detector::gap_lines {V} {
    set m4 [lay::layer_rects [lay::mag_shapes vga 0] metal4]
    set out [dict create]
    foreach net {vdd vcm vss} {
        lassign [dict get $V info pins $net] layer px1 py1 px2 py2
        set best {}
        foreach r $m4 {
            lassign $r a b c d
            if {abs(($a + $c) / 2 - ($px1 + $px2) / 2) > 300} continue
            if {![llength $best] || $d - $b > [lindex $best 3] - [lindex $best 1]} { set best $r }
        }
        if {![llength $best]} { error "detector: no metal4 line of the VGA's $net in its gap" }
        # the line may be in pieces (vss: split at the conveyor's via stack): all pieces on its x
        set xb [expr {([lindex $best 0] + [lindex $best 2]) / 2}]
        set b [lindex $best 1]
        set d [lindex $best 3]
        foreach r $m4 {
            if {abs(([lindex $r 0] + [lindex $r 2]) / 2 - $xb) > 10} continue
            set b [expr {min($b, [lindex $r 1])}]
            set d [expr {max($d, [lindex $r 3])}]
        }
        set a [lindex $best 0]
        set c [lindex $best 2]
        # the line's via3 pads reach 0.33 um past its ends
        dict set out $net [list [expr {($a + $c) / 2}] [expr {$b - 33}] [expr {$d + 33}]]
    }
    return $out
}
