# squarer_quad: the quadrature squarer (cells/squarer_quad/squarer_quad.sch): six Gilbert leaves (sq_cell) in a
# common-centroid array, the AC coupling of the four VGA outputs (MiM caps and res_high_po bias resistors), the
# pre-charge switches, the hu bias, the output mirror and R_L. Devices, nets and sizes from the netlist view
# squarer_quad.spice; the instance lists below only say where each device goes.
#
# Floor plan (top down):
#          oip         oim         oqp         oqm                <- metal4 pins at the top edge (top plates)
#   +-- P+ ring (vss) ------------------------------------------------------------+
#   |    [CIPU]      [CIMU]      [CQPU]      [CQMU]    MiM caps (metal3/metal4)   |
#   |    [CIPL]      [CIML]      [CQPL]      [CQML]    over the resistors          |
#   | R2 RIPU RIPL | RIMU RIML | RQPU RQPL | RQMU RQML | RL                         |
#   |   res_high_po_0p35, one folded (snake) device each, heads at the bottom; cap column k (VGA output k, its  |
#   |   u cap above its l cap) stands over its own two resistors                  |
#   +-----------------------------------------------------------------------------+
#   channel A: heads, the caps' bottom plates (metal2 runs down over the field), trunks; pin vcm (west)
#   +-- P+ ring --------------------------------+      +-----------------------+
#   | T:  y inputs of the top row                |      | XPO: XPOP/XPMP, op z  |  output mirror: two nf = 16
#   | [XCS1][XCI ][XCD1]   turned 180 degrees    |      |====== vdd ============|  diffusions on one vdd rail,
#   | M:  x inputs of both rows (op/om rails)    |      | XPM: XPOM/XPMM, om nm |  drains ABBA twice, gate bars
#   | [XCD2][XCQ ][XCS2]                         |      +-----------------------+  outside; all risers down
#   | Bm: y inputs of the bottom row             |
#   +--------------------------------------------+
#   channel B: the switches' nets, z nm op om ib pb hu vcm vsq vdd vss; pins ib pre preb (west), vdd vss vsq (east)
#   [XNB/XNP][XNC] [SN x4]  [SP x4][XPB][XPC] . . . [XNMD/XNMM]  [XPCS]   row S: each device on the rail of its body
#                 (sw_at: under the leaves' trunks)    (under the mirror)  z well at the bottom, gates up; two n-wells:
#                                                                              vdd (SP..XPC) and z (XPCS alone, its
#                                                                              tap ring on z, 2 um east of XNMD/XNMM)
#
# Routing: every device terminal leaves on a metal2 riser (via1 on its strip, gate bar or resistor head) into the
# channel next to its row, where each net has a metal3 track; the cells' pins reach the array's own channels T, M, Bm
# the same way. A net in several channels (and the cells' op, om, nb rails) is joined by one metal4 trunk with a via3
# on each of its tracks. Nothing of the block's own is drawn on metal3/metal4 under the caps but their plates.
# The sq_cell array has its closed P+ ring (flow/guard.py, `guard sq_cell`); the resistors have theirs.
# Needs the lay:: helpers of flow/magic_build.tcl; build with `CELL=squarer_quad magic ... flow/magic_build.tcl`.

namespace eval squarer_quad {
    variable here [file dirname [file normalize [info script]]]
    variable defaults {
        rb_nx     14
        ring_gap  120
        aring_gap 200
        cap_pitch_x 5000
        cap_pitch_y 4720
        cap_top   100
        well_gap  400
        chan_margin 100
        array_margin 60
        trunk_pitch 160
        sw_at     7500
    }
    # metal3 track pitch (0.65 um: 0.33 um tracks as tall as a via2 landing, 0.3 um apart)
    variable pitch 130
}
source [file join $squarer_quad::here .. sq_cell sq_cell.tcl]

# ---- recorded drawing ---------------------------------------------------------------------------------------
# Groups are drawn in their own coordinates into an op list and emitted (lay::emit) once the channels between them
# are sized.

proc squarer_quad::rec {args} {
    variable ops
    lappend ops $args
}

# Place device `dev` (lay::gen dict) at x y (bbox lower left) as a recorded op; returns its placed geometry.
proc squarer_quad::at {inst dev x y} {
    rec place $inst $dev $x $y
    return [lay::placed $dev $x $y]
}

# Metal1 of strip i of placed geometry g run on to y.
proc squarer_quad::strip_to {g i y} {
    foreach op [lay::strip_ops [lay::strip $g $i] $y] { rec {*}$op }
}

# A terminal for the channels: net, x, y (the via1 or via2 already drawn there), dir (up / down: the side its
# metal2 riser leaves to), group (whose vertical offset y is relative to).
proc squarer_quad::term {net x y dir} {
    variable terms
    variable group
    lappend terms [list $net $x $y $dir $group]
}

# ---- netlist ------------------------------------------------------------------------------------------------

# Kit devices of squarer_quad itself (lay::netlist_devices reads the whole view, which also holds sq_cell's).
proc squarer_quad::devices {} {
    variable here
    set all [lay::netlist_devices squarer_quad]
    set f [open [file join $here squarer_quad.spice]]
    set text [regsub -all {\n\+} [read $f] " "]
    close $f
    set in 0
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> c]} { set in [expr {$c ne "squarer_quad"}]; continue }
        if {[regexp {^\.ends} $line]} { set in 0 }
        if {$in && [regexp {^(X\S+)} $line -> inst]} { dict unset all $inst }
    }
    return $all
}

# Instances of sq_cell in the netlist view: inst -> {pin net ...}.
proc squarer_quad::leaves {} {
    variable here
    set f [open [file join $here squarer_quad.spice]]
    set text [regsub -all {\n\+} [read $f] " "]
    close $f
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+sq_cell\s+(.*)$} $line -> rest]} { set pins [regexp -all -inline {\S+} $rest] }
    }
    if {![llength $pins]} { error "squarer_quad: no .subckt sq_cell in squarer_quad.spice" }
    set in 0
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> c]} { set in [expr {$c eq "squarer_quad"}]; continue }
        if {[regexp {^\.ends} $line]} { set in 0 }
        set words [regexp -all -inline {\S+} $line]
        if {!$in || [lindex $words end] ne "sq_cell"} continue
        set map {}
        foreach pin [lsearch -all -inline -not -glob $pins *=*] net [lrange $words 1 end-1] { lappend map $pin $net }
        dict set out [lindex $words 0] $map
    }
    return $out
}

# One diffusion (a fet gencell) of fingers {inst flip}: finger k of instance inst has its drain on the left
# (flip 0) or on the right (flip 1); neighbouring fingers share a strip, which must be one net. Returns a dict:
# name, dev (lay::gen, args: further gencell parameters), strips (nets left to right), gate (the one gate net),
# body (the one body net: what the gencell's own tap ring, and so the rail it stands on, is tied to).
proc squarer_quad::diffusion {name fingers args} {
    variable N
    variable used
    set strips {}
    set gates {}
    set bodies {}
    set size {}
    foreach f $fingers {
        lassign $f inst flip
        if {![dict exists $N $inst]} { error "squarer_quad: no $inst in the netlist" }
        lassign [dict get $N $inst nets] dn gn sn bn
        lassign [lay::fet_size $N $inst] model w l
        if {$size eq ""} { set size [list $model $w $l] } elseif {$size ne [list $model $w $l]} {
            error "squarer_quad: $name mixes fets of different sizes ($inst)"
        }
        set left [expr {$flip ? $sn : $dn}]
        set right [expr {$flip ? $dn : $sn}]
        if {![llength $strips]} { lappend strips $left } elseif {[lindex $strips end] ne $left} {
            error "squarer_quad: $name: finger of $inst does not share its strip with the finger before"
        }
        lappend strips $right
        lappend gates $gn
        lappend bodies $bn
        dict incr used $inst
    }
    if {[llength [lsort -unique $gates]] != 1} { error "squarer_quad: $name has more than one gate net" }
    if {[llength [lsort -unique $bodies]] != 1} { error "squarer_quad: $name has more than one body net" }
    lassign $size model w l
    return [dict create name $name model $model par [list w $w l $l nf [llength $fingers]] extra $args \
                strips $strips gate [lindex $gates 0] body [lindex $bodies 0]]
}

proc squarer_quad::gen_diff {d {extra {}}} {
    set dev [lay::gen [dict get $d model] {*}[dict get $d par] {*}[dict get $d extra] {*}$extra]
    if {[lindex [dict get $d par] 3] < 0.3} {
        set dev [fix_pads $dev]
    }
    return $dev
}

# Gate pads of short fets are below the metal1 minimum area (met1.6, 0.083 um2) in the gencell itself, and the
# Magic DRC count judges every cell alone: lengthen them away from the channel inside a copy of the cell with a
# name of this block (the kit's name stays the kit's drawing).
proc squarer_quad::fix_pads {dev} {
    variable fixed
    set old [dict get $dev name]
    if {![info exists fixed($old)]} {
        set parent [cellname list self]
        load $old
        lay::lengthen_pads $dev
        set new sqq_[string range $old [string length sky130_fd_pr__] end]
        save $new
        load $parent
        set fixed($old) $new
    }
    dict set dev name $fixed($old)
    return $dev
}

# ---- row S: the small devices in one row, rails at the bottom, gates up ------------------------------------
# items: diffusions (squarer_quad::diffusion), {gap G} and {at X} (a gap up to x = X); each device's rail is its
# body net (the netlist's fourth): the gencell's own tap ring sits on it, so the rail ties the body (vss for the
# nfets, vdd for the pfets but XPCS, whose well is on z). Returns dict ops width height (terminals are recorded).

proc squarer_quad::row {items} {
    variable ops {}
    # {at X}: a gap up to x = X (row coordinates)
    set x 0
    set items2 {}
    foreach it $items {
        if {[lindex $it 0] eq "at"} {
            lappend items2 [list gap [expr {max(0, [lindex $it 1] - $x)}]]
            set x [expr {max($x, [lindex $it 1])}]
            continue
        }
        lappend items2 $it
        if {[lindex $it 0] eq "gap"} { incr x [lindex $it 1] } else { incr x [lay::width [gen_diff $it {topc 1 botc 0}]] }
    }
    set items $items2
    # heights first: a device beside a taller one drops its guard contacts on that side
    set hs {}
    foreach it $items {
        if {[lindex $it 0] eq "gap"} { lappend hs -1; continue }
        lappend hs [lay::height [gen_diff $it {topc 1 botc 0}]]
    }
    set x 0
    set placed {}
    set H [tcl::mathfunc::max {*}$hs]
    set n [llength $items]
    # the gap (or 0) before and after each device, by its index among the placed devices
    set gapl [dict create]
    set gapr [dict create]
    set k 0
    set g 0
    foreach it $items {
        if {[lindex $it 0] eq "gap"} { set g [lindex $it 1]; if {$k} { dict set gapr [expr {$k - 1}] $g }; continue }
        dict set gapl $k $g
        dict set gapr $k 0
        set g 0
        incr k
    }
    for {set i 0} {$i < $n} {incr i} {
        set it [lindex $items $i]
        if {[lindex $it 0] eq "gap"} { incr x [lindex $it 1]; continue }
        set extra {topc 1 botc 0}
        lappend extra {*}[lay::side_contacts $hs $i]
        set dev [gen_diff $it $extra]
        set g [at [dict get $it name] $dev $x 0]
        lappend placed [list $it $g]
        incr x [lay::width $dev]
    }
    set width $x

    # n-wells: each pfet gencell draws its own, 0.265 um past its bbox; wells on different bodies need 1.27 um
    # (nwell.2a), so their bboxes 1.8 um, and abutted ones would merge into one well and short the bodies
    set wells {}
    foreach pg $placed {
        lassign $pg it g
        if {![string match *pfet* [dict get $it model]]} continue
        lassign [dict get $g bbox] bx1 - bx2
        foreach w $wells {
            lassign $w body a b
            if {$body ne [dict get $it body] && $bx1 - $b < 360} {
                error "squarer_quad: [dict get $it name]'s well on [dict get $it body] is [expr {($bx1 - $b) * 0.005}] um from one on $body (1.8 um between the bboxes)"
            }
        }
        lappend wells [list [dict get $it body] $bx1 $bx2]
    }
    # rails: one tap rail per run of abutted devices of one body net; risers and gate bars per device
    set runs {}
    foreach pg $placed {
        lassign $pg it g
        set rail [dict get $it body]
        lassign [dict get $g bbox] bx1 - bx2
        if {[llength $runs] && [lindex $runs end 0] eq $rail && [lindex $runs end 2] == $bx1} {
            lset runs end 2 $bx2
        } else {
            lappend runs [list $rail $bx1 $bx2]
        }
    }
    foreach r $runs {
        lassign $r rail x1 x2
        rec tap_rail $x1 $x2 0
        # a rail terminal at the run's middle device boundary
        set xs {}
        foreach pg $placed { lassign [dict get [lindex $pg 1] bbox] a - b; if {$a > $x1 && $a < $x2} { lappend xs $a } }
        lappend rail_taps [list $rail $x1 $x2 $xs]
    }

    # strips: rail nets down, gate-net strips into the bar (diodes), the others up on a riser. A gate bar may run
    # on past its device only into a gap of the row (lim: how far), where nothing else is drawn.
    set risers {}
    set bars {}
    set prev ""
    for {set i 0} {$i < [llength $placed]} {incr i} {
        lassign [lindex $placed $i] it g
        set rail [dict get $it body]
        set gate [dict get $it gate]
        set pads [dict get $g wide]
        lassign [lindex $pads 0] px1 - py1 py2
        set px2 [lindex $pads end 1]
        foreach s [dict get $g tall] net [dict get $it strips] {
            lassign $s xc y1 y2
            if {$net eq $rail} {
                rec rect metal1 [expr {$xc - 23}] 0 [expr {$xc + 23}] $y1
            } elseif {$net eq $gate} {
                rec rect metal1 [expr {$xc - 23}] $y2 [expr {$xc + 23}] $py2
                # the bar runs on under a diode strip at either end of the pads
                set px1 [expr {min($px1, $xc - 23)}]
                set px2 [expr {max($px2, $xc + 23)}]
            } else {
                rec via1 $xc [expr {$y2 - 36}] v v
                term $net $xc [expr {$y2 - 36}] up
                lappend risers $xc
            }
        }
        lassign [dict get $g bbox] bx1 - bx2
        set lim1 [expr {[dict get $gapl $i] ? $bx1 - [dict get $gapl $i] / 2 : $px1}]
        set lim2 [expr {[dict get $gapr $i] ? $bx2 + [dict get $gapr $i] / 2 : $px2}]
        # bars of neighbours on one gate net at one height join
        if {[llength $bars] && [lindex $bars end 0] eq $gate && [lindex $bars end 3] == $py1 && $prev == $bx1} {
            lset bars end 2 $px2
            lset bars end 6 $lim2
        } else {
            lappend bars [list $gate $px1 $px2 $py1 $py2 $lim1 $lim2]
        }
        set prev $bx2
    }
    foreach b $bars {
        lassign $b gate x1 x2 y1 y2 lim1 lim2
        set yc [expr {($y1 + $y2) / 2}]
        set best ""
        set c [expr {($x1 + $x2) / 2}]
        for {set x [expr {$lim1 + 36}]} {$x <= $lim2 - 36} {incr x 2} {
            set ok 1
            foreach r $risers { if {abs($x - $r) < 100} { set ok 0; break } }
            if {$ok} {
                # inside the pads first, then the nearest place in a gap
                set cost [expr {($x >= $x1 + 36 && $x <= $x2 - 36) ? abs($x - $c) : 100000 + abs($x - $c)}]
                if {$best eq "" || $cost < $bestcost} { set best $x; set bestcost $cost }
            }
        }
        if {$best eq ""} { error "squarer_quad: no room for the $gate via of row S" }
        rec rect metal1 [expr {min($x1, $best - 36)}] $y1 [expr {max($x2, $best + 36)}] $y2
        rec via1 $best $yc h v
        term $gate $best $yc up
        lappend risers $best
    }
    # rail taps up to the channel, where no riser is near
    foreach rt $rail_taps {
        lassign $rt rail x1 x2 xs
        set done 0
        # device boundaries, the run's ends, then just past its ends (a gap or the row's end) on a rail stub
        foreach x [concat $xs [list [expr {$x1 + 60}] [expr {$x2 - 60}] [expr {$x2 + 100}] [expr {$x1 - 100}]]] {
            set ok 1
            foreach r $risers { if {abs($x - $r) < 100} { set ok 0; break } }
            if {$ok} {
                if {$x > $x2 || $x < $x1} {
                    rec rect metal1 [expr {min($x, $x1)}] -23 [expr {max($x, $x2)}] 23
                }
                rec via1 $x 0 h v
                term $rail $x 0 up
                lappend risers $x
                set done 1
                break
            }
        }
        if {!$done} { error "squarer_quad: no room for the $rail tap of row S" }
    }
    return [dict create ops $ops width $width height $H]
}

# ---- the output mirror: two nf = 16 diffusions sharing the vdd rail -----------------------------------------
# drains of the upper diffusion op z z op op z z op (ABBA twice), of the lower one nm om om nm nm om om nm: the
# upper z risers go down over the lower om strips (which run into their gate bar and carry no via).

proc squarer_quad::mirror_fingers {pattern} {
    set f {}
    foreach inst $pattern { lappend f [list $inst 1] [list $inst 0] }
    return $f
}

proc squarer_quad::stack {} {
    variable ops {}
    set up [diffusion XPO [mirror_fingers {XPOP XPMP XPMP XPOP XPOP XPMP XPMP XPOP}]]
    set lo [diffusion XPM [mirror_fingers {XPMM XPOM XPOM XPMM XPMM XPOM XPOM XPMM}]]
    set dup [gen_diff $up {topc 1 botc 0}]
    set dlo [gen_diff $lo {topc 0 botc 1}]
    if {[lay::height $dup] != [lay::height $dlo] || [lay::width $dup] != [lay::width $dlo]} {
        error "squarer_quad: the two mirror diffusions differ in size"
    }
    # the shared rail ties both wells (the gencells' tap rings) and carries the sources: all of them vdd
    foreach d [list $up $lo] {
        if {[dict get $d body] ne "vdd"} { error "squarer_quad: [dict get $d name]'s body is [dict get $d body], the mirror's rail is vdd" }
    }
    set H [lay::height $dlo]
    set g(lo) [at XPM $dlo 0 0]
    set g(up) [at XPO $dup 0 $H]
    set W [lay::width $dlo]
    rec tap_rail 0 $W $H
    set risers {}
    foreach k {up lo} d [list $up $lo] {
        set gate [dict get $d gate]
        set pads [dict get $g($k) wide]
        lassign [lindex $pads 0] px1 - py1 py2
        set px2 [lindex $pads end 1]
        rec rect metal1 $px1 $py1 $px2 $py2
        foreach s [dict get $g($k) tall] net [dict get $d strips] {
            lassign $s xc y1 y2
            if {$net eq "vdd"} {
                if {$k eq "up"} { rec rect metal1 [expr {$xc - 23}] $H [expr {$xc + 23}] $y1 } else {
                    rec rect metal1 [expr {$xc - 23}] $y2 [expr {$xc + 23}] $H }
            } elseif {$net eq $gate} {
                if {$k eq "up"} { rec rect metal1 [expr {$xc - 23}] $y2 [expr {$xc + 23}] $py2 } else {
                    rec rect metal1 [expr {$xc - 23}] $py1 [expr {$xc + 23}] $y1 }
            } else {
                rec via1 $xc [expr {$y1 + 36}] v v
                term $net $xc [expr {$y1 + 36}] down
                lappend risers $xc
            }
        }
        set bar($k) [list $gate [expr {($py1 + $py2) / 2}]]
    }
    # the z risers pass the lower diffusion where it has its gate-net (diode) strips
    foreach s [dict get $g(lo) tall] net [dict get $lo strips] {
        if {$net ne [dict get $lo gate]} { dict set busy [lindex $s 0] $net }
    }
    foreach s [dict get $g(up) tall] net [dict get $up strips] {
        set xc [lindex $s 0]
        if {$net ne "vdd" && $net ne [dict get $up gate] && [dict exists $busy $xc]} {
            error "squarer_quad: the $net riser of the upper mirror meets a [dict get $busy $xc] via below"
        }
    }
    # gate bar vias and the vdd tap on pad centres (strip midpoints), clear of each other: down to channel B
    set mids {}
    foreach p [dict get $g(lo) wide] { lappend mids [expr {([lindex $p 0] + [lindex $p 1]) / 2}] }
    set n [llength $mids]
    foreach {what j} [list up [expr {$n / 2 - 1}] lo [expr {$n / 2}] vdd [expr {$n / 2 + 2}]] {
        set x [lindex $mids $j]
        if {$what eq "vdd"} {
            rec via1 $x $H h v
            term vdd $x $H down
        } else {
            lassign $bar($what) net y
            rec via1 $x $y h v
            term $net $x $y down
        }
    }
    return [dict create ops $ops width $W height [expr {2 * $H}]]
}

# ---- the field: resistors in their ring, the caps over them -------------------------------------------------

# A folded res_high_po of extracted length L in nx segments (even nx: both heads at the bottom). The bends make
# it extract 4.29 - 0.13 nx um shorter than nx times the segment (docs/flow-traps.md, checked here again on
# nx = 2..25); the segment is rounded to 0.01 um, since one on an odd 5 nm extracts about 0.09 um per segment
# longer than that. Returns the device dict: name bbox heads {{x y1 y2} left right} (poly contacts, cell coordinates).
proc squarer_quad::snake {model L nx extra} {
    variable snakes
    set lseg [expr {round(($L + 4.29 - 0.13 * $nx) / $nx * 100) / 100.0}]
    set key [list $model $lseg $nx $extra]
    if {![info exists snakes($key)]} {
        set name [lay::make $model l [format %g $lseg] nx $nx snake 1 {*}$extra]
        set shapes [lay::mag_shapes $name]
        set heads [lmap r [lay::layer_rects $shapes xpolycontact] {
            lassign $r a b c e
            list [expr {($a + $c) / 2}] $b $e
        }]
        if {[llength $heads] != 2} { error "squarer_quad: folded resistor $name has [llength $heads] heads" }
        set snakes($key) [dict create name $name bbox [dict get $shapes bbox] heads [lsort -integer -index 0 $heads] \
                              tall {} wide {}]
    }
    return $snakes($key)
}

proc squarer_quad::cap_dev {par} {
    variable capdev
    set key [list [dict get $par w] [dict get $par l]]
    if {![info exists capdev($key)]} {
        set name [lay::make sky130_fd_pr__cap_mim_m3_1 w [dict get $par w] l [dict get $par l]]
        set shapes [lay::mag_shapes $name]
        set m3 [lay::layer_rects $shapes metal3]
        set capm [lindex [lay::layer_rects $shapes mimcap] 0]
        set mx1 1000000; set mx2 -1000000; set my1 1000000; set my2 -1000000
        foreach r [lay::layer_rects $shapes mimcap] {
            lassign $r a b c e
            set mx1 [expr {min($mx1, $a)}]; set my1 [expr {min($my1, $b)}]
            set mx2 [expr {max($mx2, $c)}]; set my2 [expr {max($my2, $e)}]
        }
        set m3x2 [tcl::mathfunc::max {*}[lmap r $m3 {lindex $r 2}]]
        set m3y1 [tcl::mathfunc::min {*}[lmap r $m3 {lindex $r 1}]]
        set m3y2 [tcl::mathfunc::max {*}[lmap r $m3 {lindex $r 3}]]
        lassign [lindex [lay::layer_rects $shapes via3] end] v1
        lassign [lindex [lay::layer_rects $shapes mimcapcontact] end] t1 - t2
        set capdev($key) [dict create name $name bbox [dict get $shapes bbox] tall {} wide {} \
            capm [list $mx1 $my1 $mx2 $my2] m3 [list $m3y1 $m3x2 $m3y2] via3x1 $v1 top [list $t1 $t2]]
    }
    return $capdev($key)
}

# Field (local: x 0 at the first resistor, y 0 at the resistors' bottom): returns ops, width, height, ring box,
# top (the pins' y) and pins {net x}.
proc squarer_quad::field {P} {
    variable N
    variable used
    variable ops {}
    # caps by their VGA output (top plate), in pin order; each column's resistors: its two caps' bottom nets
    set cols {}
    foreach out {oip oim oqp oqm} {
        set caps {}
        dict for {inst d} $N {
            if {[dict get $d model] eq "sky130_fd_pr__cap_mim_m3_1" && [lindex [dict get $d nets] 0] eq $out} {
                lappend caps $inst
            }
        }
        if {[llength $caps] != 2} { error "squarer_quad: $out has [llength $caps] caps, not 2" }
        # the cap to hu's level (its resistor's other end is hu) above, the one to vcm below
        set order {}
        foreach c $caps {
            set node [lindex [dict get $N $c nets] 1]
            set res ""
            dict for {inst d} $N {
                if {[string match *res_high_po* [dict get $d model]] && $node in [lrange [dict get $d nets] 0 1]} {
                    set res $inst
                }
            }
            if {$res eq ""} { error "squarer_quad: no resistor on $node" }
            set other [lsearch -inline -not -exact [lrange [dict get $N $res nets] 0 1] $node]
            lappend order [list $c $res $node $other]
        }
        set order [lsort -index 3 $order]
        if {[lindex $order 0 3] ne "hu" || [lindex $order 1 3] ne "vcm"} { error "squarer_quad: $out's resistors do not go to hu and vcm" }
        lappend cols $out $order
    }
    # resistors: R2, the column pairs, R_L (vsq east, by the mirror)
    set res {XR2}
    foreach {out order} $cols { foreach o $order { lappend res [lindex $o 1] } }
    lappend res XRL
    set nx [dict get $P rb_nx]
    set devs {}
    foreach r $res {
        set d [dict get $N $r]
        set L [dict get $d par l]
        # R_b: rb_nx segments; the others: the fewest even segments no longer than R_b's
        set n [expr {$r in {XRL XR2} ? 2 : $nx}]
        lappend devs [list $r [dict get $d model] $L $n]
    }
    set lb [expr {([dict get $N [lindex $res 1] par l] + 4.29 - 0.13 * $nx) / $nx}]
    for {set i 0} {$i < [llength $devs]} {incr i} {
        lassign [lindex $devs $i] r model L n
        if {$r in {XRL XR2}} {
            while {($L + 4.29 - 0.13 * $n) / $n > $lb} { incr n 2 }
            lset devs $i 3 $n
        }
    }
    # heights, then guard contacts dropped beside a taller neighbour
    set hs [lmap d $devs {lassign $d r model L n; lay::height [snake $model $L $n {}]}]
    set x 0
    set heads {}
    set nd [llength $devs]
    for {set i 0} {$i < $nd} {incr i} {
        lassign [lindex $devs $i] r model L n
        set extra [lay::side_contacts $hs $i]
        set dev [snake $model $L $n $extra]
        rec place $r $dev $x 0
        dict incr used $r
        lassign [dict get $dev bbox] bx1 by1 bx2
        set dx [expr {$x - $bx1}]
        set dy [expr {0 - $by1}]
        set hh {}
        foreach h [dict get $dev heads] {
            lassign $h xc y1 y2
            lappend hh [list [expr {$xc + $dx}] [expr {$y1 + $dy}] [expr {$y2 + $dy}]]
        }
        lappend heads [list $r {*}[lrange [dict get $N $r nets] 0 1] $hh]
        set xr($r) [list $x [expr {$x + $bx2 - $bx1}]]
        incr x [expr {$bx2 - $bx1}]
    }
    set W $x
    set H [tcl::mathfunc::max {*}$hs]
    set rg [dict get $P ring_gap]
    rec ring [expr {-$rg}] [expr {-$rg}] [expr {$W + $rg}] [expr {$H + $rg}]

    # heads: mcon and metal1 in the poly contact (the kit draws none), via1 and a riser down; the left head of a
    # resistor on its first net. vss (R_L's end) runs down to the ring on metal1.
    set hx {}
    foreach h $heads {
        lassign $h r a b hh
        foreach head $hh net [list $a $b] {
            lassign $head xc y1 y2
            set y1 [expr {$y1 + 28}]
            set y2 [expr {$y2 - 28}]
            rec rect mcon [expr {$xc - 17}] [expr {$y1 + 12}] [expr {$xc + 17}] [expr {$y2 - 12}]
            rec rect metal1 [expr {$xc - 23}] $y1 [expr {$xc + 23}] $y2
            if {$net eq "vss"} {
                rec rect metal1 [expr {$xc - 23}] [expr {-$rg}] [expr {$xc + 23}] $y1
                continue
            }
            set yv [expr {$y1 + 36}]
            rec via1 $xc $yv v v
            term $net $xc $yv down
            lappend hx $xc
        }
    }

    # caps: column k over its two resistors, centred on the block of coupling resistors; its u cap on top. The
    # bottom plates' via2 sit in the strip of metal3 right of each capm (0.1 um from it, capm.8), their metal2
    # runs down over the field; the block is shifted until those runs keep clear of the head risers.
    set cp [cap_dev [dict get $N [lindex $cols 1 0 0] par]]
    lassign [dict get $cp capm] cx1 cy1 cx2 cy2
    lassign [dict get $cp m3] m3y1 m3x2 m3y2
    set px [dict get $P cap_pitch_x]
    set py [dict get $P cap_pitch_y]
    if {$m3x2 - $cx2 + 268 + ($cx2 - $cx1) > $px} { error "squarer_quad: cap_pitch_x below capm + 1.34 um to the next" }
    set vmin [expr {$cx2 + 20 + 28}]
    set vmax [expr {[dict get $cp via3x1] - 28}]
    set vl $vmin
    set vu [expr {$vmin + 120}]
    if {$vu > $vmax} { error "squarer_quad: no room for two bottom-plate runs right of the capm" }
    set rb_mid [expr {([lindex $xr([lindex $res 1]) 0] + [lindex $xr([lindex $res end-1]) 1]) / 2}]
    set c0 [expr {$rb_mid - 3 * $px / 2}]
    set found ""
    for {set k 0} {$k < 1000} {incr k} {
        foreach s {1 -1} {
            set c [expr {$c0 + $s * 2 * $k}]
            if {$c + $cx1 - 40 < -$rg + 100 || $c + 3 * $px + $m3x2 > $W + $rg - 100} continue
            set ok 1
            for {set j 0} {$j < 4 && $ok} {incr j} {
                foreach v [list $vl $vu] {
                    set xv [expr {$c + $j * $px + $v}]
                    foreach h $hx { if {abs($xv - $h) < 100} { set ok 0 } }
                }
            }
            if {$ok} { set found $c; break }
        }
        if {$found ne ""} break
    }
    if {$found eq ""} { error "squarer_quad: no cap position clears the resistor heads" }
    set yu [expr {$H - [dict get $P cap_top] - $m3y2}]
    set yl [expr {$yu - $py}]
    if {$yl + $m3y1 < 600} { error "squarer_quad: the caps do not fit over the field" }
    set ytop [expr {$H + $rg + 200}]
    set pins {}
    set j 0
    foreach {out order} $cols {
        set cx [expr {$found + $j * $px}]
        foreach o $order yc [list $yu $yl] v [list $vu $vl] {
            lassign $o c r node
            lassign [dict get $cp bbox] bx1 by1
            rec place $c $cp [expr {$cx + $bx1}] [expr {$yc + $by1}]
            dict incr used $c
            set xv [expr {$cx + $v}]
            set yv [expr {$yc + $m3y1 + 60}]
            rec via2 $xv $yv v
            term $node $xv $yv down
        }
        # top plates: one metal4 strap down the middle of the column, up to the pin
        lassign [dict get $cp top] t1 t2
        set xm [expr {$cx + ($t1 + $t2) / 2}]
        rec rect metal4 [expr {$xm - 100}] [expr {$yl - 1000}] [expr {$xm + 100}] $ytop
        lappend pins $out $xm
        incr j
    }
    return [dict create ops $ops width $W height $H ring [list [expr {-$rg}] [expr {-$rg}] [expr {$W + $rg}] [expr {$H + $rg}]] \
                top $ytop pins $pins]
}

# ---- the sq_cell array ----------------------------------------------------------------------------------------
# Local: x 0 at the left of column 0, y 0 on the bottom row's vss rail. Bottom row as drawn (x pins up), top row
# turned 180 degrees (x pins down): both rows land their x inputs in the middle channel M, the top row its y
# inputs in T above it, the bottom row in Bm below it. Each channel gets one track per net (plan), so the array's
# height is known before the block's channels are routed.

proc squarer_quad::array_plan {S} {
    variable used
    set L [leaves]
    set rows {{XCS1 XCI XCD1} {XCD2 XCQ XCS2}}
    foreach r $rows { foreach c $r { if {![dict exists $L $c]} { error "squarer_quad: no leaf $c in the netlist" }; dict incr used $c } }
    if {[dict size $L] != 6} { error "squarer_quad: the array places 6 leaves, the netlist has [dict size $L]" }
    set W [dict get $S width]
    set plan [dict create rows $rows leaves $L]
    foreach ch {T M Bm} { dict set plan $ch {} }
    foreach c {0 1 2} {
        set top [lindex $rows 0 $c]
        set bot [lindex $rows 1 $c]
        foreach pin {xp xm} {
            set px [dict get $S pins $pin]
            dict lappend plan M [list [dict get $L $bot $pin] [expr {$c * $W + $px}] up]
            dict lappend plan M [list [dict get $L $top $pin] [expr {$c * $W + $W - $px}] down]
        }
        foreach pin {yp ym} {
            set px [dict get $S pins $pin]
            dict lappend plan T [list [dict get $L $top $pin] [expr {$c * $W + $W - $px}] up]
            dict lappend plan Bm [list [dict get $L $bot $pin] [expr {$c * $W + $px}] down]
        }
    }
    foreach ch {T M Bm} {
        dict set plan nets$ch [lsort -unique [lmap t [dict get $plan $ch] {lindex $t 0}]]
    }
    return $plan
}

# Array layout for the plan; returns ops, width, height (the ring's outline from y = bottom), the y of each
# internal channel's first track, the rails of each row {net y x1 x2}, the ring.
proc squarer_quad::array_layout {S plan P} {
    variable pitch
    variable ops {}
    set W [dict get $S width]
    set bot [dict get $S bottom]
    set top [dict get $S top]
    set m [dict get $P array_margin]
    set rg [dict get $P aring_gap]
    set nt [dict create]
    foreach ch {T M Bm} { dict set nt $ch [llength [dict get $plan nets$ch]] }
    # bottom row at y 0; Bm below it, M above it, the top row (turned) above M, T above that
    set yBm [expr {$bot - $m - ([dict get $nt Bm] - 1) * $pitch}]
    set yM [expr {$top + $m}]
    set yTr [expr {$yM + ([dict get $nt M] - 1) * $pitch + $m}]
    # turned cell: local y maps to oy - y; its top edge at yTr
    set oy [expr {$yTr + $top}]
    set yT [expr {$oy - $bot + $m}]
    set rows [dict get $plan rows]
    foreach c {0 1 2} {
        rec put sq_cell [lindex $rows 1 $c] [expr {$c * $W}] 0 {}
        rec put sq_cell [lindex $rows 0 $c] [expr {($c + 1) * $W}] $oy 180
    }
    set x2 [expr {3 * $W}]
    # the leaves' rails (nb op om) by the nets the netlist gives them: one net per rail along a row
    set rails {}
    set L [dict get $plan leaves]
    foreach {pin y} [dict get $S rails] {
        if {$pin eq "vss"} continue
        foreach r {0 1} yr [list [expr {$oy - $y}] $y] {
            set nets [lsort -unique [lmap c [lindex $rows $r] {dict get $L $c $pin}]]
            if {[llength $nets] != 1} { error "squarer_quad: the $pin rails of a row join the nets $nets" }
            lappend rails [list [lindex $nets 0] $yr 0 $x2]
        }
    }
    # the ring, and the rows' vss rails out to it
    set rx1 [expr {-$rg}]
    set rx2 [expr {$x2 + $rg}]
    set ry1 [expr {$yBm - $m - 100}]
    set ry2 [expr {$yT + ([dict get $nt T] - 1) * $pitch + $m + 100}]
    rec ring $rx1 $ry1 $rx2 $ry2
    foreach y [list 0 $oy] {
        rec rect metal1 $rx1 [expr {$y - 23}] $rx2 [expr {$y + 23}]
    }
    # vss: a tap on the ring's bottom side for channel B
    rec via1 [expr {$x2 / 2}] $ry1 h v
    term vss [expr {$x2 / 2}] $ry1 down
    return [dict create ops $ops width [expr {$rx2 - $rx1}] x1 $rx1 x2 $rx2 y1 $ry1 y2 $ry2 \
                chan [dict create T $yT M $yM Bm $yBm] rails $rails oy $oy]
}

# ---- channels ---------------------------------------------------------------------------------------------
# A channel: terminals {net x y dir group} (dir: up = enters from below), trunk landings {net x}, pins {net side}.
# Tracks by lay::assign_tracks (constrained left edge: a riser from below and one from above closer than 0.55 um put
# the lower net on the lower track).

# Spans and track assignment of channel `ch` (dict with terms landings pins), the edges x1 x2 of the block.
proc squarer_quad::chan_assign {ch bx1 bx2} {
    set xs [dict create]
    set below {}
    set above {}
    foreach t [dict get $ch terms] {
        lassign $t net x y dir
        dict lappend xs $net $x
        if {$dir eq "up"} { lappend below [list $net $x] } else { lappend above [list $net $x] }
    }
    foreach l [dict get $ch landings] { lassign $l net x; dict lappend xs $net $x }
    foreach p [dict get $ch pins] {
        lassign $p net side
        dict lappend xs $net [expr {$side eq "west" ? $bx1 + 42 : $bx2 - 42}]
    }
    set spans [dict create]
    dict for {net v} $xs {
        set a [expr {[tcl::mathfunc::min {*}$v] - 45}]
        set b [expr {[tcl::mathfunc::max {*}$v] + 45}]
        if {$b - $a < 160} { set b [expr {$a + 160}] }
        dict set spans $net [list $a $b]
    }
    if {[dict exists $ch fixed]} {
        # one track per net in the given order
        set tk [dict create]
        set k 0
        foreach n [dict get $ch fixed] { dict set tk $n $k; incr k }
    } else {
        set tk [lay::assign_tracks squarer_quad $spans $below $above 110]
    }
    dict set ch spans $spans
    dict set ch tracks $tk
    dict set ch ntracks [lay::track_count $tk]
    return $ch
}

# Draw channel ch with its first track at y0; gy: group -> vertical offset of the terminals' groups.
proc squarer_quad::chan_draw {ch y0 gy bx1 bx2} {
    variable pitch
    set tk [dict get $ch tracks]
    set land [dict create]
    foreach t [dict get $ch terms] {
        lassign $t net x y dir grp
        set y [expr {$y + [dict get $gy $grp]}]
        set yt [expr {$y0 + [dict get $tk $net] * $pitch}]
        lay::rect metal2 [expr {$x - 26}] [expr {min($y, $yt)}] [expr {$x + 26}] [expr {max($y, $yt)}]
        dict lappend land $net $x
    }
    dict for {net xs} $land {
        lay::via2_landings [expr {$y0 + [dict get $tk $net] * $pitch}] $xs
    }
    dict for {net ab} [dict get $ch spans] {
        lassign $ab a b
        set yt [expr {$y0 + [dict get $tk $net] * $pitch}]
        lay::rect metal3 $a [expr {$yt - 33}] $b [expr {$yt + 33}]
    }
}

# ---- the block --------------------------------------------------------------------------------------------

proc squarer_quad::draw {{params {}}} {
    variable defaults
    variable pitch
    variable N
    variable used [dict create]
    variable terms {}
    variable group
    set S [sq_cell::draw]
    set P [lay::begin squarer_quad $defaults $params]
    set N [devices]

    # ---- groups, each in its own coordinates
    set group field
    set F [field $P]
    set group stack
    set K [stack]
    set group array
    set plan [array_plan $S]
    set A0 [array_layout $S $plan $P]

    # ---- x: field from 0; the array's ring under the field's ring on the west, the mirror east of it (its n-well
    # 2 um from the ring), row S from the west edge with the mirror's nfets and XPCS under the mirror
    set rgf [dict get $P ring_gap]
    set bx1 [expr {-$rgf}]
    set ax [expr {$bx1 - [dict get $A0 x1]}]
    set kx [expr {$ax + [dict get $A0 x2] + 2 * [dict get $P well_gap] + 60}]
    set rx [expr {$bx1 + 60}]
    set group rows
    set items [list \
        [diffusion XNBP {{XNB 0} {XNP 1}}] \
        [diffusion XNC {{XNC 1} {XNC 0}}] \
        [list at [dict get $P sw_at]] \
        [diffusion SN0 {{XSIPL 0}}] [diffusion SN1 {{XSIML 0}}] [diffusion SN2 {{XSQPL 0}}] [diffusion SN3 {{XSQML 0}}] \
        [list gap [dict get $P well_gap]] \
        [diffusion SP0 {{XSIPU 0}}] [diffusion SP1 {{XSIMU 0}}] [diffusion SP2 {{XSQPU 0}}] [diffusion SP3 {{XSQMU 0}}] \
        [diffusion XPB {{XPB 1}}] [diffusion XPC {{XPC 1} {XPC 0}}] \
        [list at [expr {$kx - $rx}]] \
        [diffusion XNM {{XNMD 0} {XNMM 1} {XNMM 0} {XNMD 1}}] \
        [list gap [dict get $P well_gap]] \
        [diffusion XPCS {{XPCS 1}}]]
    # XPCS's well is on z (its source; no body effect): alone at the row's east end, well_gap from the mirror's
    # nfets, far from the vdd wells west of them, and under the mirror's vdd well by channel B (over 2.6 um); row
    # fails on two wells of different bodies closer than the rules allow
    set R [row $items]

    # every device of the netlist drawn once, with all its fingers
    dict for {inst d} $N {
        set want [expr {[dict exists $d par nf] ? [dict get $d par nf] : 1}]
        if {![dict exists $used $inst]} { error "squarer_quad: $inst of the netlist is not placed" }
        if {[dict get $used $inst] != $want} { error "squarer_quad: $inst drawn with [dict get $used $inst] fingers, netlist has $want" }
    }

    set bx2 [expr {max([dict get $F width] + $rgf, $kx + [dict get $K width] + 60, $rx + [dict get $R width])}]
    set gx [dict create field 0 stack $kx rows $rx array $ax]

    # ---- channels: terminals by the side of their group
    set W [dict get $S width]
    foreach c {A B T M Bm} { set ch($c) [dict create terms {} landings {} pins {}] }
    foreach t $terms {
        lassign $t net x y dir grp
        set t [lreplace $t 1 1 [expr {$x + [dict get $gx $grp]}]]
        # the field's terminals go down into A; the rows', the mirror's and the leaves' ring's into B
        dict lappend ch([expr {$grp eq "field" ? "A" : "B"}]) terms $t
    }
    # the array's pins: terminals on the pins' inner ends (group array: y in the array's coordinates)
    set top [dict get $S top]
    set bot [dict get $S bottom]
    set oy [dict get $A0 oy]
    foreach c {T M Bm} {
        foreach t [dict get $plan $c] {
            lassign $t net x dir
            set x [expr {$x + $ax}]
            switch -- $c {
                M { set y [expr {$dir eq "up" ? $top - 52 : $oy - $top + 52}] }
                T { set y [expr {$oy - $bot - 52}] }
                Bm { set y [expr {$bot + 52}] }
            }
            dict lappend ch($c) terms [list $net $x $y $dir array]
        }
        dict set ch($c) fixed [dict get $plan nets$c]
    }
    dict set ch(A) pins {{vcm west}}
    dict set ch(B) pins {{ib west} {pre west} {preb west} {vdd east} {vss east} {vsq east}}

    # ---- trunks: a net in more than one channel, or on the leaves' rails (op om nb), gets one metal4 column
    set order {A T M Bm B}
    set sites [dict create]
    foreach c $order {
        set nets {}
        foreach t [dict get $ch($c) terms] { lappend nets [lindex $t 0] }
        foreach p [dict get $ch($c) pins] { lappend nets [lindex $p 0] }
        foreach n [lsort -unique $nets] { dict lappend sites $n $c }
    }
    set rails [dict get $A0 rails]
    # the leaves' rails carry via2 of their own (op/om risers, the nb stack): trunk landings keep off them
    set railvia [dict get $S railvias]
    set trunks [dict create]
    set busy {}
    set tp [dict get $P trunk_pitch]
    set want {}
    dict for {n cs} $sites {
        set rl [lsearch -all -inline -index 0 $rails $n]
        if {[llength $cs] + [llength $rl] < 2} continue
        set xs {}
        foreach c $cs { foreach t [dict get $ch($c) terms] { if {[lindex $t 0] eq $n} { lappend xs [lindex $t 1] } } }
        if {![llength $xs]} { set xs [list [expr {$ax + 3 * $W / 2}]] }
        set xs [lsort -integer $xs]
        lappend want [list $n [lindex $xs [expr {[llength $xs] / 2}]] $cs $rl]
    }
    # nets on the leaves' rails first (their columns must stand over the array), each as near its target as free
    foreach w [lsort -command {apply {{a b} {expr {[llength [lindex $b 3]] - [llength [lindex $a 3]]}}}} $want] {
        lassign $w n target cs rl
        set i1 [lsearch $order [lindex $cs 0]]
        set i2 [lsearch $order [lindex $cs end]]
        if {[llength $rl]} { set i1 [expr {min($i1, 1)}]; set i2 [expr {max($i2, 3)}] }
        set lo [expr {$bx1 + 200}]
        set hi [expr {$bx2 - 200}]
        if {[llength $rl]} { set lo [expr {$ax + 100}]; set hi [expr {$ax + 3 * $W - 100}] }
        set best ""
        for {set k 0} {$k < 4000 && $best eq ""} {incr k} {
            foreach s {1 -1} {
                set x [expr {(($target + $s * $k * 2) / 2) * 2}]
                if {$x < $lo || $x > $hi} continue
                set ok 1
                foreach b $busy {
                    lassign $b bx b1 b2
                    if {abs($x - $bx) < $tp && !($i2 < $b1 || $i1 > $b2)} { set ok 0; break }
                }
                if {$ok && [llength $rl]} {
                    set u [expr {($x - $ax) % $W}]
                    foreach v $railvia { if {abs($u - $v) < 120 || abs($W - $u - $v) < 120} { set ok 0 } }
                }
                if {$ok} { set best $x; break }
            }
        }
        if {$best eq ""} { error "squarer_quad: no trunk column for $n" }
        lappend busy [list $best $i1 $i2]
        dict set trunks $n [list $best $cs $rl]
        foreach c $cs { dict lappend ch($c) landings [list $n $best] }
    }

    # ---- tracks
    foreach c $order { set ch($c) [chan_assign $ch($c) $bx1 $bx2] }

    # ---- y: row S on y 0, channel B, the band of the array and the mirror, channel A, the field
    set m [dict get $P chan_margin]
    set y0B [expr {[dict get $R height] + $m + 60}]
    set yb2 [expr {$y0B + ([dict get $ch(B) ntracks] - 1) * $pitch + $m + 60}]
    set ay [expr {$yb2 - [dict get $A0 y1]}]
    set ky [expr {$yb2 + 200}]
    set yt2 [expr {max($ay + [dict get $A0 y2], $ky + [dict get $K height])}]
    set y0A [expr {$yt2 + $m + 60}]
    set fy [expr {$y0A + ([dict get $ch(A) ntracks] - 1) * $pitch + $m + 60 + $rgf}]
    set gy [dict create field $fy stack $ky rows 0 array $ay]

    # ---- draw
    lay::emit [dict get $R ops] $rx 0
    lay::emit [dict get $K ops] $kx $ky
    lay::emit [dict get $A0 ops] $ax $ay
    lay::emit [dict get $F ops] 0 $fy
    set ybase [dict create A $y0A B $y0B]
    foreach c {T M Bm} { dict set ybase $c [expr {$ay + [dict get $A0 chan $c]}] }
    foreach c $order { chan_draw $ch($c) [dict get $ybase $c] $gy $bx1 $bx2 }
    dict for {n tr} $trunks {
        lassign $tr x cs rl
        set ys {}
        foreach c $cs { lappend ys [expr {[dict get $ybase $c] + [dict get $ch($c) tracks $n] * $pitch}] }
        foreach r $rl { lappend ys [expr {$ay + [lindex $r 1]}] }
        lay::trunk $x $ys
    }
    # vss: the field's ring and the array's ring joined down the west edge
    lay::rect metal1 [expr {$bx1 - 23}] [expr {$ay + [dict get $A0 y2]}] [expr {$bx1 + 23}] [expr {$fy - $rgf}]

    # ---- pins in the netlist's port order
    set index 0
    foreach {net x} [dict get $F pins] {
        set y [expr {$fy + [dict get $F top]}]
        lay::pin $net [incr index] metal4 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] $y
    }
    foreach {net c} {vcm A ib B pre B preb B vdd B vss B vsq B} {
        set yt [expr {[dict get $ybase $c] + [dict get $ch($c) tracks $net] * $pitch}]
        set side [lindex [lsearch -inline -index 0 [dict get $ch($c) pins] $net] 1]
        set x [expr {$side eq "west" ? $bx1 : $bx2 - 84}]
        lay::pin $net [incr index] metal3 $x [expr {$yt - 33}] [expr {$x + 84}] [expr {$yt + 33}]
    }
    foreach c {A B} {
        set lines {}
        dict for {n k} [dict get $ch($c) tracks] {
            lassign [dict get $ch($c) spans $n] a b
            lappend lines [format "%2d %-5s %7.2f %7.2f" $k $n [expr {$a * 0.005}] [expr {$b * 0.005}]]
        }
        puts "squarer_quad: channel $c\n[join [lsort $lines] \n]"
    }
    puts [format "squarer_quad: channels A %d B %d T %d M %d Bm %d tracks, %d trunks" [dict get $ch(A) ntracks] \
              [dict get $ch(B) ntracks] [dict get $ch(T) ntracks] [dict get $ch(M) ntracks] [dict get $ch(Bm) ntracks] \
              [dict size $trunks]]
}
