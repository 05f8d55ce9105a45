# squarer_quad: the quadrature squarer (cells/squarer_quad/squarer_quad.sch): six Gilbert leaves (sq_cell) in a
# common-centroid array, the AC coupling of the four VGA outputs (MiM caps and res_high_po bias resistors), the
# pre-charge switches, the hu bias, the output mirror and R_L. Devices, nets and sizes from the netlist view
# squarer_quad.spice; the code below only says where each device goes.
#
# Floor plan (top down):
#          oip         oim         oqp         oqm                <- metal4 pins at the top edge (top plates)
#   +-- P+ ring (vss) ------------------------------------------------------------+
#   | g    [CIPU]      [CIMU]      [CQPU]      [CQMU]    g   MiM caps (metal3/metal4) over the resistors;
#   | g    [CIPL]      [CIML]      [CQPL]      [CQML]    g   g: ghosts of the neighbour columns (vdd)
#   | R2 | RIPL RIPU | RIML RIMU | RQPL RQPU | RQML RQMU |
#   |   column k (VGA output k): its l cap's R_b and its u cap's R_b, heads at the bottom; the four columns are  |
#   |   one drawing moved by the column pitch                                                                    |
#   +-----------------------------------------------------------------------------+
#   channel A: hu vcm pre preb vdd vss; pins vcm pre preb (west)
#   row W: the eight pre-charge switches, each with its drain under its node's line
#   band N: the eight coupled nodes, in pairs of one column (same signal) between vss shields
#   +-- P+ ring -----------------------------------+     +- nm bar ---------------------+
#   | T:  y inputs of the top row (lower level)    |     | XPM: om diode, nm copy (top) |
#   | [XCS1][XCI ][XCD1]   turned 180 degrees      |     |========= vdd ================|
#   | M:  x inputs of both rows (upper level)      |     | XPO: op diode, z copy        |
#   | [XCD2][XCQ ][XCS2]   (band of trunks over)   |     |   z bar                      |
#   | Bm: y inputs of the bottom row (lower level) |     | [XNM]  [XPCS] [XRL]   vsq pin |
#   +----------------------------------------------+     +------------------------------+
#   channel B: op om ib pb hu vcm vdd vss; pins ib (west), vdd vss (east)
#   [XNB/XNP][XNC]  [XPB][XPC]                        row S: each device on the rail of its body
#
# The eight coupled nodes (cap bottom plates ipu imu qpu qmu, ipl iml qpl qml) are drawn alike, so that each
# carries the same wiring capacitance: an unequal one sets I and Q apart and leaves a line at 2f on vsq. Each node
# is one metal2 line from its cap down through the field (its R_b head and switch drain on it), channel A, row W
# to band N; there it lands on a metal3 track as long as every other node's, between a same-signal neighbour (the
# other level of its column) and a vss shield; a metal4 trunk in a band of trunks over the array (pairs between
# vss shields) takes it down to the array's channels, where each node of a level has a track the whole width of
# the array (T and Bm the lower level, M the upper), pairs of one VGA channel between vss shields, and every leaf
# input's riser crosses its whole channel. The trunks from channel A to channel B stand west of the nodes' lines.
# The output nodes z and vsq are kept small: the mirror's z drains (lower diffusion) drop onto a short bar that
# XNMM's drain and XPCS's source reach from just below, XRL stands beside XPCS, the vsq pin beside XRL.
#
# Routing of every other net: each device terminal leaves on a metal2 riser (via1 on its strip, gate bar or
# resistor head) into the channel next to its row, where each net has a metal3 track; a net in both channels, or
# on the leaves' rails (op, om, nb), is joined by one metal4 trunk with a via3 on each of its tracks. Nothing of the
# block's own is drawn on metal3/metal4 under the caps but their plates.
# The sq_cell array has its closed P+ ring (flow/guard.py, `guard sq_cell`); the resistors have theirs.
# Needs the lay:: helpers of flow/magic_build.tcl; build with `CELL=squarer_quad magic ... flow/magic_build.tcl`.

namespace eval squarer_quad {
    variable here [file dirname [file normalize [info script]]]
    # halo: Magic's reach of coupling capacitance (fringeshieldhalo, 8 um): unequal metal of other nets nearer a
    # coupled node's line than this shows in its capacitance
    variable defaults {
        rb_nx     12
        ring_gap  120
        aring_gap 200
        cap_pitch_x 5000
        cap_pitch_y 4720
        cap_top   100
        well_gap  400
        chan_margin 100
        array_margin 60
        trunk_pitch 160
        halo      1600
        ghost_w   600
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

# ---- a row of small devices, rails at the bottom, gates up ---------------------------------------------------
# items: diffusions (squarer_quad::diffusion), {gap G} and {at X} (a gap up to x = X); each device's rail is its
# body net (the netlist's fourth): the gencell's own tap ring sits on it, so the rail ties the body (vss for the
# nfets, vdd for the pfets). A strip on a net of `quiet` gets its via1 but no terminal: a line of the caller's
# passes over it. Returns dict ops width height (terminals are recorded).

# The strips of placed device g (strip nets: strips) in a row standing on its rail: rail strips down to the rail
# (y = 0) on metal1, gate strips (diodes) up into the gate pads' bar, every other strip a via1 for its riser. The
# bar takes in a diode strip at either end of the pads. Returns {px1 py1 px2 py2 risers}: the bar's extent and
# {net x y} of each riser's via1.
proc squarer_quad::strap_strips {g strips rail gate} {
    set pads [dict get $g wide]
    lassign [lindex $pads 0] px1 - py1 py2
    set px2 [lindex $pads end 1]
    set risers {}
    foreach s [dict get $g tall] net $strips {
        lassign $s xc y1 y2
        if {$net eq $rail} {
            rec rect metal1 [expr {$xc - 23}] 0 [expr {$xc + 23}] $y1
        } elseif {$net eq $gate} {
            rec rect metal1 [expr {$xc - 23}] $y2 [expr {$xc + 23}] $py2
            set px1 [expr {min($px1, $xc - 23)}]
            set px2 [expr {max($px2, $xc + 23)}]
        } else {
            rec via1 $xc [expr {$y2 - 36}] v v
            lappend risers [list $net $xc [expr {$y2 - 36}]]
        }
    }
    return [list $px1 $py1 $px2 $py2 $risers]
}

proc squarer_quad::row {items {quiet {}}} {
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
        set gate [dict get $it gate]
        lassign [strap_strips $g [dict get $it strips] [dict get $it body] $gate] px1 py1 px2 py2 rs
        foreach r $rs {
            lassign $r net xc y
            if {$net ni $quiet} { term $net $xc $y up }
            lappend risers $xc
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

# ---- the output: mirror, z and nm bars, XNM XPCS XRL ------------------------------------------------------
# The mirror: two nf = 16 diffusions on one vdd rail, fingers AABBBBAA so that the copies' drains (z below, nm
# above) stand together: the lower diffusion op op z z z z op op (XPOP's diode, XPMP's copy of i(op) onto z),
# the upper nm nm om om om om nm nm (XPOM's diode, XPMM's copy onto nm). Under the mirror: the z bar (metal2)
# just below the lower diffusion, then XNM (XNMD XNMM XNMM XNMD, z in the middle, under the z bar), XPCS (z in its
# own well, drain on vsq) and XRL (vsq head on the left): z is the bar and six short risers, vsq a few um to XRL's
# head and on metal3 to the east edge. nm goes up from the upper diffusion onto a bar over the mirror and comes
# down once, over the lower diffusion's west diode strip (which runs into its gate bar and carries no via), to
# XNM's gate, away from z. op, om and vdd leave the mirror to the west, into the gap to the array, and go down to
# channel B there.
# Local: x 0 at the mirror's left, y 0 on the cluster's vss rail. hband: the height of the array's band (XRL is
# folded to use it); ov: a folded resistor's height above its segment. Returns ops, x1 x2 (extent), height, vsq
# (the pin's anchor {x y}).
proc squarer_quad::mirror_fingers {pattern} {
    set f {}
    foreach inst $pattern { lappend f [list $inst 1] [list $inst 0] }
    return $f
}

proc squarer_quad::output {P hband ov} {
    variable N
    variable used
    variable ops {}
    set lo [diffusion XPO [mirror_fingers {XPOP XPOP XPMP XPMP XPMP XPMP XPOP XPOP}]]
    set up [diffusion XPM [mirror_fingers {XPMM XPMM XPOM XPOM XPOM XPOM XPMM XPMM}]]
    set dlo [gen_diff $lo {topc 0 botc 1}]
    set dup [gen_diff $up {topc 1 botc 0}]
    if {[lay::height $dup] != [lay::height $dlo] || [lay::width $dup] != [lay::width $dlo]} {
        error "squarer_quad: the two mirror diffusions differ in size"
    }
    foreach d [list $up $lo] {
        if {[dict get $d body] ne "vdd"} { error "squarer_quad: [dict get $d name]'s body is [dict get $d body], the mirror's rail is vdd" }
    }
    set Hm [lay::height $dlo]
    set Wm [lay::width $dlo]
    # the copies' nets: the strips that are neither the rail nor the gate
    foreach k {lo up} d [list $lo $up] {
        set cn [lsort -unique [lmap s [dict get $d strips] {if {$s in [list vdd [dict get $d gate]]} continue; set s}]]
        if {[llength $cn] != 1} { error "squarer_quad: [dict get $d name] copies onto [llength $cn] nets" }
        set copy($k) [lindex $cn 0]
    }
    set z $copy(lo)
    set nm $copy(up)

    set dn [diffusion XNM {{XNMD 0} {XNMM 1} {XNMM 0} {XNMD 1}}]
    set dp [diffusion XPCS {{XPCS 1}}]
    set gn [gen_diff $dn {topc 1 botc 0}]
    set gp [gen_diff $dp {topc 1 botc 0}]
    if {[dict get $dn gate] ne $nm || [lsearch -exact [dict get $dn strips] $z] < 0} { error "squarer_quad: XNM is not on $nm and $z" }
    if {[lindex [dict get $dp strips] 0] ne $z || [dict get $dp body] ne $z} { error "squarer_quad: XPCS's source and well are not on $z" }
    set vsq [lindex [dict get $dp strips] 1]
    set gpcs [dict get $dp gate]
    # XRL folded to the height left under the mirror (at least XNM's): the fewest even segments that fit
    set drl [dict get $N XRL]
    if {$vsq ni [lrange [dict get $drl nets] 0 1]} { error "squarer_quad: XRL is not on XPCS's drain $vsq" }
    set rend [lsearch -inline -not -exact [lrange [dict get $drl nets] 0 1] $vsq]
    set zone 1400
    set hlim [expr {max([lay::height $gn], $hband - 2 * $Hm - $zone)}]
    set L [dict get $drl par l]
    for {set n 2} {1} {incr n 2} {
        set lseg [expr {round(($L + 4.29 - 0.13 * $n) / $n * 100) / 100.0}]
        if {round($lseg * 200) + $ov <= $hlim} break
        if {$n > 60} { error "squarer_quad: XRL does not fold into [expr {$hlim * 0.005}] um" }
    }
    set rl [snake [dict get $drl model] $L $n {}]
    lassign [dict get $rl bbox] rx1 ry1 rx2 ry2
    dict incr used XRL

    # x: XNM's z strip under the middle of the mirror's z strips unless XPCS and XRL would then pass its east end
    set g0 [lay::placed $dlo 0 0]
    set zs {}
    foreach s [dict get $g0 tall] net [dict get $lo strips] { if {$net eq $z} { lappend zs [lindex $s 0] } }
    set zmid [expr {([tcl::mathfunc::min {*}$zs] + [tcl::mathfunc::max {*}$zs]) / 2}]
    set iz [lsearch -exact [dict get $dn strips] $z]
    set sN [expr {[lindex [dict get $gn tall] $iz 0] - [lindex [dict get $gn bbox] 0]}]
    set wN [lay::width $gn]
    set wP [lay::width $gp]
    set wR [expr {$rx2 - $rx1}]
    set g1 [dict get $P well_gap]
    set g2 240
    set xN [expr {$zmid - $sN}]
    set over [expr {$xN + $wN + $g1 + $wP + $g2 + $wR - $Wm}]
    if {$over > 0} { set xN [expr {max(0, $xN - $over)}] }
    set xP [expr {$xN + $wN + $g1}]
    set xR [expr {$xP + $wP + $g2}]

    # y: XNM and XRL on the rail, XPCS raised clear of it (its ring is on z), the bars, the mirror
    set yP 300
    set Hc [expr {max([lay::height $gn], $ry2 - $ry1, $yP + [lay::height $gp])}]
    set yzb [expr {$Hc + 260}]
    # the mirror's wells (vdd) 1.27 um from XPCS's (z)
    set yo [expr {max($yzb + 300, $yP + [lay::height $gp] + 400)}]
    # the nm bar over the mirror
    set ynb [expr {$yo + 2 * $Hm + 200}]

    # ---- cluster
    set gN [at XNM [gen_diff $dn {topc 1 botc 0}] $xN 0]
    set gP [at XPCS [gen_diff $dp {topc 1 botc 0}] $xP $yP]
    rec place XRL $rl $xR 0
    rec tap_rail $xN [expr {$xN + $wN}] 0
    rec tap_rail $xR [expr {$xR + $wR}] 0
    rec rect metal1 $xN -23 [expr {$xR + $wR}] 23
    rec tap_rail $xP [expr {$xP + $wP}] $yP
    # XNM: sources to the rail, diodes into the gate bar, z up to the bar
    lassign [strap_strips $gN [dict get $dn strips] [dict get $dn body] $nm] px1 py1 px2 py2 rs
    foreach r $rs { lappend zup [lrange $r 1 2] }
    rec rect metal1 $px1 $py1 $px2 $py2
    set ygN [expr {($py1 + $py2) / 2}]
    # XPCS: source to its rail (its well's ring), z up to the bar, drain down to XRL's head, gate bar west to vss
    lassign [dict get $gP tall] sS sD
    lassign $sS xs ys1 ys2
    lassign $sD xd yd1 yd2
    rec rect metal1 [expr {$xs - 23}] $yP [expr {$xs + 23}] $ys1
    rec via1 $xs [expr {$ys2 - 36}] v v
    lappend zup [list $xs [expr {$ys2 - 36}]]
    set pp [dict get $gP wide]
    lassign [lindex $pp 0] qx1 - qy1 qy2
    set qx2 [lindex $pp end 1]
    if {$gpcs ne [dict get $dn body]} { error "squarer_quad: XPCS's gate $gpcs is not the rail's [dict get $dn body]" }
    set xg [expr {$xP - $g1 / 2}]
    rec rect metal1 [expr {$xg - 23}] $qy1 $qx2 $qy2
    rec rect metal1 [expr {$xg - 23}] 0 [expr {$xg + 23}] $qy2
    # XRL: heads at the bottom, the left one on vsq, the other down to the rail
    set hh [lmap h [dict get $rl heads] {
        lassign $h xc y1 y2
        list [expr {$xc - $rx1 + $xR}] [expr {$y1 - $ry1}] [expr {$y2 - $ry1}]
    }]
    lassign $hh hv hs
    set yhv [head {*}$hv]
    lassign $hs xhs y1s y2s
    rec rect mcon [expr {$xhs - 17}] [expr {$y1s + 40}] [expr {$xhs + 17}] [expr {$y2s - 40}]
    rec rect metal1 [expr {$xhs - 23}] 0 [expr {$xhs + 23}] [expr {$y2s - 28}]
    if {$rend ne [dict get $dn body]} { error "squarer_quad: XRL's other end $rend is not the rail's" }
    set xhv [lindex $hv 0]
    rec via1 $xd [expr {$yd1 + 36}] v v
    rec rect metal2 [expr {$xd - 26}] [expr {$yhv - 26}] [expr {$xd + 26}] [expr {$yd1 + 36}]
    rec rect metal2 [expr {$xd - 26}] [expr {$yhv - 26}] [expr {$xhv + 146}] [expr {$yhv + 26}]
    rec via2 [expr {$xhv + 120}] $yhv h
    set vsqpin [list [expr {$xhv + 120}] $yhv]
    # the rail's way down to channel B
    rec via1 [expr {$xN + 60}] 0 h v
    term [dict get $dn body] [expr {$xN + 60}] 0 down

    # ---- mirror
    set g(lo) [at XPO $dlo 0 $yo]
    set g(up) [at XPM $dup 0 [expr {$yo + $Hm}]]
    set yr [expr {$yo + $Hm}]
    rec tap_rail 0 $Wm $yr
    set nmdown {}
    foreach k {up lo} d [list $up $lo] {
        set gate [dict get $d gate]
        set pads [dict get $g($k) wide]
        lassign [lindex $pads 0] px1 - py1 py2
        set px2 [lindex $pads end 1]
        foreach s [dict get $g($k) tall] net [dict get $d strips] {
            lassign $s xc y1 y2
            if {$net eq "vdd"} {
                if {$k eq "lo"} { rec rect metal1 [expr {$xc - 23}] $y2 [expr {$xc + 23}] $yr } else {
                    rec rect metal1 [expr {$xc - 23}] $yr [expr {$xc + 23}] $y1 }
            } elseif {$net eq $gate} {
                if {$k eq "up"} { rec rect metal1 [expr {$xc - 23}] $y2 [expr {$xc + 23}] $py2 } else {
                    rec rect metal1 [expr {$xc - 23}] $py1 [expr {$xc + 23}] $y1 }
            } elseif {$k eq "lo"} {
                rec via1 $xc [expr {$y1 + 36}] v v
                rec rect metal2 [expr {$xc - 26}] [expr {$yzb - 26}] [expr {$xc + 26}] [expr {$y1 + 36}]
            } else {
                rec via1 $xc [expr {$y2 - 36}] v v
                rec rect metal2 [expr {$xc - 26}] [expr {$y2 - 36}] [expr {$xc + 26}] [expr {$ynb + 26}]
                lappend nmdown $xc
            }
        }
        # the gate bar, run west into the gap, where its riser goes down to channel B
        set xw [expr {$k eq "lo" ? -200 : -520}]
        rec rect metal1 [expr {$xw - 36}] $py1 $px2 $py2
        rec via1 $xw [expr {($py1 + $py2) / 2}] h v
        term $gate $xw [expr {($py1 + $py2) / 2}] down
    }
    rec rect metal1 -396 [expr {$yr - 23}] 0 [expr {$yr + 23}]
    rec via1 -360 $yr h v
    term vdd -360 $yr down

    # ---- z bar: the mirror's z drains, XNMM's drain and XPCS's source
    set zx [concat [lmap s [dict get $g(lo) tall] net [dict get $lo strips] {if {$net ne $z} continue; lindex $s 0}] \
                [lmap u $zup {lindex $u 0}]]
    set zx1 [tcl::mathfunc::min {*}$zx]
    set zx2 [tcl::mathfunc::max {*}$zx]
    rec rect metal2 [expr {$zx1 - 26}] [expr {$yzb - 26}] [expr {$zx2 + 26}] [expr {$yzb + 26}]
    foreach u $zup {
        lassign $u x y
        rec rect metal2 [expr {$x - 26}] $y [expr {$x + 26}] [expr {$yzb + 26}]
    }
    # ---- nm: the upper mirror's nm drains up onto a bar over the mirror, one drop down its west drain strip (over
    # the lower diffusion's diode strip there, which carries no via) and XNM's gate bar run west to meet it
    set xnd [tcl::mathfunc::min {*}$nmdown]
    foreach s [dict get $g(lo) tall] net [dict get $lo strips] { dict set below [lindex $s 0] $net }
    if {![dict exists $below $xnd] || [dict get $below $xnd] ne [dict get $lo gate]} {
        error "squarer_quad: the $nm drop meets a strip of the lower mirror that is not its diode"
    }
    if {$xnd + 126 > $zx1} { error "squarer_quad: the $nm drop to XNM's gate meets the $z bar" }
    rec rect metal2 [expr {$xnd - 26}] [expr {$ynb - 26}] [expr {[tcl::mathfunc::max {*}$nmdown] + 26}] [expr {$ynb + 26}]
    rec rect metal2 [expr {$xnd - 26}] $ygN [expr {$xnd + 26}] $ynb
    set gb [dict get $gN wide]
    rec rect metal1 [expr {min($xnd - 36, [lindex $gb 0 0])}] [lindex $gb 0 2] [lindex $gb 0 1] [lindex $gb 0 3]
    rec via1 $xnd $ygN h v
    set x2 [expr {max($Wm, $xR + $wR)}]
    return [dict create ops $ops x1 -556 x2 $x2 height [expr {$ynb + 26}] vsq $vsqpin]
}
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

# ---- the coupling -------------------------------------------------------------------------------------------

# The AC coupling of the netlist: for each VGA output (pin order) its two caps, each with the resistor on its node:
# out -> {u {cap res node} l {cap res node}}, u the node whose resistor returns to hu, l the one returning to vcm.
proc squarer_quad::coupling {} {
    variable N
    set cols [dict create]
    foreach out {oip oim oqp oqm} {
        set caps {}
        dict for {inst d} $N {
            if {[dict get $d model] eq "sky130_fd_pr__cap_mim_m3_1" && [lindex [dict get $d nets] 0] eq $out} {
                lappend caps $inst
            }
        }
        if {[llength $caps] != 2} { error "squarer_quad: $out has [llength $caps] caps, not 2" }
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
            switch -- $other {
                hu { set lv u }
                vcm { set lv l }
                default { error "squarer_quad: $res returns $node to $other, not to hu or vcm" }
            }
            dict set cols $out $lv [list $c $res $node]
        }
        if {![dict exists $cols $out u] || ![dict exists $cols $out l]} {
            error "squarer_quad: $out's resistors do not go to hu and vcm"
        }
    }
    return $cols
}

# The switch of a coupled node: the one fet whose drain is on it.
proc squarer_quad::switch_of {node} {
    variable N
    set found {}
    dict for {inst d} $N {
        if {[string match *fet* [dict get $d model]] && [lindex [dict get $d nets] 0] eq $node} { lappend found $inst }
    }
    if {[llength $found] != 1} { error "squarer_quad: $node has [llength $found] fets with their drain on it, not 1" }
    return [lindex $found 0]
}

# A resistor head: mcon and metal1 in the poly contact (the kit draws none) and a via1 near its bottom; returns the
# via's y.
proc squarer_quad::head {xc y1 y2} {
    set y1 [expr {$y1 + 28}]
    set y2 [expr {$y2 - 28}]
    rec rect mcon [expr {$xc - 17}] [expr {$y1 + 12}] [expr {$xc + 17}] [expr {$y2 - 12}]
    rec rect metal1 [expr {$xc - 23}] $y1 [expr {$xc + 23}] $y2
    set yv [expr {$y1 + 36}]
    rec via1 $xc $yv v v
    return $yv
}

# ---- the field: resistors in their ring, the caps over them -------------------------------------------------
# Column k (x from k times the column pitch): the l node's R_b, then the u node's, abutted, each with its node on
# its right head (netgen takes a resistor's ends either way round); the caps of both levels over the column, their
# bottom-plate vias in the strip right of the capm. The u cap's via stands over the u head: its run is the start of the u line. The l cap's run comes down
# 0.6 um left of it and jogs above the heads onto the l head, where the l line starts. R2 stands west of the first
# column, far from its lines; east of the last, a pad on vdd where a fifth column's vcm head would be, and ghosts
# of the caps' edges at both ends (below). Columns further apart than two resistors get the gap between their
# rings filled with tap.
# Local: x 0 at the first column, y 0 at the resistors' bottom. Returns ops, width, height, x1 x2 (the ring's west
# and east sides), top (the pins' y), pins {net x}, lines (node -> {x y of its head via}), levels {u {nodes} l
# {nodes}} in pin order, ov (a folded resistor's height above its segment), ties ({x y}: where a ghost's tie
# starts, for channel A's vdd).
proc squarer_quad::field {P} {
    variable N
    variable used
    variable ops {}
    set cols [coupling]
    set rmod ""
    set cpar ""
    dict for {out d} $cols {
        foreach lv {u l} {
            lassign [dict get $d $lv] c r
            set m [dict get $N $r model]
            set l [dict get $N $r par l]
            if {$rmod eq ""} { set rmod $m; set rl $l } elseif {$m ne $rmod || $l != $rl} {
                error "squarer_quad: the coupling resistors differ ($r): the columns are one drawing"
            }
            set p [list [dict get $N $c par w] [dict get $N $c par l]]
            if {$cpar eq ""} { set cpar $p; set cinst $c } elseif {$p ne $cpar} {
                error "squarer_quad: the coupling caps differ ($c): the columns are one drawing"
            }
        }
    }
    set nx [dict get $P rb_nx]
    set rb [snake $rmod $rl $nx {}]
    lassign [dict get $rb bbox] rbx1 rby1 rbx2 rby2
    set wr [expr {$rbx2 - $rbx1}]
    set hr [expr {$rby2 - $rby1}]
    set lseg [expr {round(($rl + 4.29 - 0.13 * $nx) / $nx * 100) / 100.0}]
    set ov [expr {$hr - round($lseg * 200)}]
    # heads from the bbox's lower left
    set hd [lmap h [dict get $rb heads] {
        lassign $h xc y1 y2
        list [expr {$xc - $rbx1}] [expr {$y1 - $rby1}] [expr {$y2 - $rby1}]
    }]
    lassign $hd hL hR
    # R2: the fewest even segments no longer than R_b's
    set d2 [dict get $N XR2]
    set L2 [dict get $d2 par l]
    set n2 2
    while {($L2 + 4.29 - 0.13 * $n2) / $n2 > ($rl + 4.29 - 0.13 * $nx) / $nx} { incr n2 2 }
    set r2 [snake [dict get $d2 model] $L2 $n2 {}]
    lassign [dict get $r2 bbox] r2x1 r2y1 r2x2 r2y2

    # caps
    set cp [cap_dev [dict create w [lindex $cpar 0] l [lindex $cpar 1]]]
    lassign [dict get $cp capm] cx1 cy1 cx2 cy2
    lassign [dict get $cp m3] m3y1 m3x2 m3y2
    set pc [expr {max([dict get $P cap_pitch_x], 2 * $wr)}]
    if {$m3x2 - $cx1 + 268 > $pc} { error "squarer_quad: column pitch below capm + 1.34 um to the next" }
    set vu [expr {[dict get $cp via3x1] - 28}]
    set vl [expr {$vu - 120}]
    if {$vl < $cx2 + 48} { error "squarer_quad: no room for two bottom-plate runs right of the capm" }
    # the cap's origin in the column: its u via over the u head
    set coff [expr {$wr + [lindex $hR 0] - $vu}]
    set H [expr {max($hr, $r2y2 - $r2y1)}]
    set yu [expr {$H - [dict get $P cap_top] - $m3y2}]
    set yl [expr {$yu - [dict get $P cap_pitch_y]}]
    if {$yl + $m3y1 < 600} { error "squarer_quad: the caps do not fit over the field" }
    set rg [dict get $P ring_gap]
    set ytop [expr {$H + $rg + 200}]
    # the l run's jog: 0.6 um above the heads' metal1
    set yj [expr {max([lindex $hL 2], [lindex $hR 2]) - 28 + 120}]

    set lines [dict create]
    set levels [dict create u {} l {}]
    set pins {}
    set k 0
    foreach out {oip oim oqp oqm} {
        set X [expr {$k * $pc}]
        foreach lv {l u} xr [list $X [expr {$X + $wr}]] {
            lassign [dict get $cols $out $lv] c r node
            rec place $r $rb $xr 0
            dict incr used $r
            set other [lsearch -inline -not -exact [lrange [dict get $N $r nets] 0 1] $node]
            set yv [head [expr {$xr + [lindex $hL 0]}] [lindex $hL 1] [lindex $hL 2]]
            term $other [expr {$xr + [lindex $hL 0]}] $yv down
            set xh [expr {$xr + [lindex $hR 0]}]
            set yv [head $xh [lindex $hR 1] [lindex $hR 2]]
            dict set lines $node [list $xh $yv]
            dict lappend levels $lv $node
        }
        if {$k < 3 && $pc - 2 * $wr > 64} {
            # the gap to the next column's ring filled with tap between the rings' taps, so they join
            rec rect psubdiff [expr {$X + 2 * $wr + 17}] -17 [expr {$X + $pc - 17}] [expr {$hr + 17}]
        }
        # caps and their bottom-plate runs: u straight down onto the u head, l down and over onto the l head
        set cx [expr {$X + $coff}]
        lassign [dict get $cp bbox] bx1 by1
        foreach lv {u l} yc [list $yu $yl] v [list $vu $vl] {
            lassign [dict get $cols $out $lv] c r node
            rec place $c $cp [expr {$cx + $bx1}] [expr {$yc + $by1}]
            dict incr used $c
            set xv [expr {$cx + $v}]
            set yv2 [expr {$yc + $m3y1 + 60}]
            rec via2 $xv $yv2 v
            lassign [dict get $lines $node] xh yh
            if {$lv eq "u"} {
                if {$xv != $xh} { error "squarer_quad: the u via is off the u head" }
                rec rect metal2 [expr {$xh - 26}] $yh [expr {$xh + 26}] $yv2
            } else {
                rec rect metal2 [expr {$xv - 26}] [expr {$yj - 26}] [expr {$xv + 26}] $yv2
                rec rect metal2 [expr {min($xv, $xh) - 26}] [expr {$yj - 26}] [expr {max($xv, $xh) + 26}] [expr {$yj + 26}]
                rec rect metal2 [expr {$xh - 26}] $yh [expr {$xh + 26}] [expr {$yj + 26}]
            }
        }
        # top plates: one metal4 strap down the middle of the column, up to the pin
        lassign [dict get $cp top] t1 t2
        set xm [expr {$cx + ($t1 + $t2) / 2}]
        rec rect metal4 [expr {$xm - 100}] [expr {$yl - 1000}] [expr {$xm + 100}] $ytop
        lappend pins $out $xm
        incr k
    }
    # R2 west of the first column, its heads more than the halo from that column's l line; its ring joined to
    # the column's by tap
    set x2 [expr {-200 - ($r2x2 - $r2x1)}]
    rec place XR2 $r2 $x2 0
    dict incr used XR2
    rec rect psubdiff -183 -17 -17 [expr {$r2y2 - $r2y1 + 17}]
    foreach h [dict get $r2 heads] net [lrange [dict get $d2 nets] 0 1] {
        lassign $h xc y1 y2
        set xc [expr {$xc - $r2x1 + $x2}]
        set yv [head $xc [expr {$y1 - $r2y1}] [expr {$y2 - $r2y1}]]
        term $net $xc $yv down
    }
    # where a fifth column's vcm head would stand (the last u line's neighbour), a pad on vdd with its riser
    set xd [expr {4 * $pc + [lindex $hL 0]}]
    set yd1 [expr {[lindex $hL 1] + 28}]
    rec rect metal1 [expr {$xd - 23}] $yd1 [expr {$xd + 23}] [expr {[lindex $hL 2] - 28}]
    rec via1 $xd [expr {$yd1 + 36}] v v
    term vdd $xd [expr {$yd1 + 36}] down
    set W [expr {4 * $pc}]
    # ghosts: metal where a column west of the first and one east of the last would have the edges that face the
    # end columns (ghost_w deep), so that the nodes of the end columns have the neighbours of the middle ones: west,
    # column -1's caps' east strips (plate, strap, top plate) and its two runs; east, column 4's caps' west edges.
    # They are on vdd, quiet like the signals they stand for are not, but a net apart from vss, which the
    # extraction lumps into the substrate: a metal4 tie from each ghost down to channel A's vdd track (ties).
    set gw [dict get $P ghost_w]
    set shapes [lay::mag_shapes [dict get $cp name]]
    # the cap's top plate (metal4 over the mimcapcontact) and its bottom plate's metal4 strap with its via3
    set tp [lindex [lay::layer_rects $shapes mimcapcontact] 0]
    lassign $tp t1 t2 t3 t4
    set tp [list [expr {$t1 - 1}] [expr {$t2 - 1}] [expr {$t3 + 1}] [expr {$t4 + 1}]]
    set st {}
    foreach layer {metal4 via3} {
        foreach r [lay::layer_rects $shapes $layer] { if {[lindex $r 0] > [lindex $tp 2]} { lappend st [list $layer {*}$r] } }
    }
    set cw [expr {$coff - $pc}]
    set ce [expr {$coff + 4 * $pc}]
    set gwin [list [expr {$cw + $m3x2 - $gw}] [expr {$cw + $m3x2}] [expr {$ce - $m3x2}] [expr {$ce - $m3x2 + $gw}]]
    set ties {}
    foreach {a b} $gwin c [list $cw $ce] {
        # the tie: through the top plate's piece, or the plate's middle where there is none
        set v1 [expr {max([lindex $tp 0] + $c, $a)}]
        set v2 [expr {min([lindex $tp 2] + $c, $b)}]
        set xt [expr {$v2 - $v1 >= 100 ? ($v1 + $v2) / 2 : ($a + $b) / 2}]
        foreach yc [list $yu $yl] {
            set pieces [list [list metal3 [expr {-$m3x2}] $m3y1 $m3x2 $m3y2] [list metal4 {*}$tp] {*}$st]
            foreach r $pieces {
                lassign $r layer r1 r2 r3 r4
                set r1 [expr {max($r1 + $c, $a)}]
                set r3 [expr {min($r3 + $c, $b)}]
                if {$r1 < $r3} { rec rect $layer $r1 [expr {$r2 + $yc}] $r3 [expr {$r4 + $yc}] }
            }
            rec via3 $xt $yc
        }
        lappend ties [list $xt $yu]
    }
    foreach v [list $vu $vl] yc [list $yu $yl] {
        set xv [expr {$cw + $v}]
        set yv2 [expr {$yc + $m3y1 + 60}]
        rec via2 $xv $yv2 v
        rec rect metal2 [expr {$xv - 26}] [expr {$yl + $m3y1 - [dict get $P halo]}] [expr {$xv + 26}] $yv2
    }
    set x1r [expr {min($x2 - $rg, [lindex $gwin 0] - $rg)}]
    set x2r [expr {max($W + $rg, [lindex $gwin 3] + $rg)}]
    rec ring $x1r [expr {-$rg}] $x2r [expr {$H + $rg}]
    return [dict create ops $ops width $W height $H x1 $x1r x2 $x2r \
                top $ytop pins $pins lines $lines levels $levels ov $ov ties $ties]
}

# ---- row W: the pre-charge switches ---------------------------------------------------------------------------
# lines: node -> x. Each node's switch (drain on the right) stands with its drain strip under the node's line, the
# drain's via1 on the line (no terminal of its own); gate, source and body go up to channel A.
proc squarer_quad::switches {lines} {
    set items {}
    foreach {node x} [lsort -stride 2 -index 1 -integer $lines] {
        set sw [switch_of $node]
        set d [diffusion $sw [list [list $sw 1]]]
        set dev [gen_diff $d {topc 1 botc 0}]
        if {[lindex [dict get $d strips] 1] ne $node} { error "squarer_quad: $sw's drain is not on the right" }
        lassign [dict get $dev bbox] bx1
        lappend items [list at [expr {$x - ([lindex [dict get $dev tall] end 0] - $bx1)}]] $d
    }
    return [row $items [dict keys $lines]]
}

# ---- the sq_cell array ----------------------------------------------------------------------------------------
# Local: x 0 at the left of column 0, y 0 on the bottom row's vss rail. Bottom row as drawn (x pins up), top row
# turned 180 degrees (x pins down): both rows land their x inputs in the middle channel M, the top row its y
# inputs in T above it, the bottom row in Bm below it. Every channel holds the four nodes of its level as two pairs
# (one VGA channel's + and -) between vss shields, each node's track the width of the array, whether or not a leaf
# of that row takes it (a node of the lower level has a track in T and one in Bm).

# levels: {u {nodes} l {nodes}}, the nodes in pin order (I+, I-, Q+, Q-).
proc squarer_quad::array_plan {S levels} {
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
    # tracks bottom up: shield, pair, shield, pair, shield
    foreach ch {T M Bm} lv {l u l} {
        set n [dict get $levels $lv]
        foreach t [dict get $plan $ch] {
            if {[lindex $t 0] ni $n} { error "squarer_quad: leaf input on [lindex $t 0] in channel $ch, not a node of level $lv" }
        }
        dict set plan lines$ch [list vss [lindex $n 0] [lindex $n 1] vss [lindex $n 2] [lindex $n 3] vss]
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
    foreach ch {T M Bm} { dict set nt $ch [llength [dict get $plan lines$ch]] }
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

# The array's channels at (ax, ay): each line of the plan over the ring's inside (a shield on to the ring's sides,
# where a via stack ties it down), every leaf input's riser across its whole channel with a via2 on its own track.
# Returns line -> y for the trunks: {ch net} -> y (nodes), shields: list of y.
proc squarer_quad::array_channels {S plan A0 ax ay} {
    variable pitch
    set top [dict get $S top]
    set bot [dict get $S bottom]
    set oy [dict get $A0 oy]
    set rx1 [expr {$ax + [dict get $A0 x1]}]
    set rx2 [expr {$ax + [dict get $A0 x2]}]
    set ys [dict create]
    set shields {}
    foreach ch {T M Bm} {
        set y0 [expr {$ay + [dict get $A0 chan $ch]}]
        set lines [dict get $plan lines$ch]
        set k 0
        foreach net $lines {
            set y [expr {$y0 + $k * $pitch}]
            if {$net eq "vss"} {
                lay::rect metal3 [expr {$rx1 + 82}] [expr {$y - 33}] [expr {$rx2 - 82}] [expr {$y + 33}]
                foreach xr [list $rx1 $rx2] s {1 -1} {
                    lay::via2 [expr {$xr + $s * 120}] $y h
                    lay::rect metal2 [expr {min($xr, $xr + $s * 120)}] [expr {$y - 26}] [expr {max($xr, $xr + $s * 120)}] [expr {$y + 26}]
                    lay::via1 $xr $y v h
                }
                lappend shields $y
            } else {
                lay::rect metal3 [expr {$rx1 + 300}] [expr {$y - 33}] [expr {$rx2 - 300}] [expr {$y + 33}]
                dict set ys [list $ch $net] $y
            }
            incr k
        }
        set ylo [expr {$y0 - 38}]
        set yhi [expr {$y0 + ([llength $lines] - 1) * $pitch + 38}]
        foreach t [dict get $plan $ch] {
            lassign $t net x dir
            set x [expr {$x + $ax}]
            switch -- $ch {
                M { set yp [expr {$ay + ($dir eq "up" ? $top - 52 : $oy - $top + 52)}] }
                T { set yp [expr {$ay + $oy - $bot - 52}] }
                Bm { set yp [expr {$ay + $bot + 52}] }
            }
            set yend [expr {$dir eq "up" ? $yhi : $ylo}]
            lay::rect metal2 [expr {$x - 26}] [expr {min($yp, $yend)}] [expr {$x + 26}] [expr {max($yp, $yend)}]
            lay::via2 $x [dict get $ys [list $ch $net]] v
        }
    }
    return [dict create ys $ys shields $shields]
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
    set halo [dict get $P halo]
    set tp [dict get $P trunk_pitch]

    # ---- groups, each in its own coordinates
    set group field
    set F [field $P]
    set lines [dict get $F lines]
    set levels [dict get $F levels]
    set group sw
    set lx {}
    dict for {n v} $lines { lappend lx $n [lindex $v 0] }
    set SW [switches $lx]
    set group array
    set plan [array_plan $S $levels]
    set A0 [array_layout $S $plan $P]
    set group output
    set O [output $P [expr {[dict get $A0 y2] - [dict get $A0 y1]}] [dict get $F ov]]
    set group rows
    set R [row [list \
        [diffusion XNBP {{XNB 0} {XNP 1}}] \
        [diffusion XNC {{XNC 1} {XNC 0}}] \
        [list gap [dict get $P well_gap]] \
        [diffusion XPB {{XPB 1}}] [diffusion XPC {{XPC 1} {XPC 0}}]]]

    # every device of the netlist drawn once, with all its fingers
    dict for {inst d} $N {
        set want [expr {[dict exists $d par nf] ? [dict get $d par nf] : 1}]
        if {![dict exists $used $inst]} { error "squarer_quad: $inst of the netlist is not placed" }
        if {[dict get $used $inst] != $want} { error "squarer_quad: $inst drawn with [dict get $used $inst] fingers, netlist has $want" }
    }

    # ---- x: field and row W from 0; the array's ring under the field's ring on the west, the output group east of
    # it (the mirror's n-well 2 um from the ring, its west risers between), row S from the west edge
    set rgf [dict get $P ring_gap]
    set bx1 [dict get $F x1]
    set ax [expr {$bx1 - [dict get $A0 x1]}]
    set kx [expr {$ax + [dict get $A0 x2] + 2 * [dict get $P well_gap] + 60}]
    if {$kx + [dict get $O x1] < $ax + [dict get $A0 x2] + 200} { error "squarer_quad: the mirror's west risers reach the array's ring" }
    set rx [expr {$bx1 + 60}]
    set bx2 [expr {max([dict get $F x2], $kx + [dict get $O x2] + 60, $rx + [dict get $R width], [dict get $SW width] + 60)}]
    set gx [dict create field 0 sw 0 output $kx rows $rx array $ax]

    # ---- the coupled nodes' lines (x) and the band of trunks over the array: per column its u and l trunks,
    # shields between the columns' pairs; the band's east end at the array's
    set cols {}
    foreach i {0 1 2 3} { lappend cols [list [lindex [dict get $levels u] $i] [lindex [dict get $levels l] $i]] }
    set W [dict get $S width]
    set tb2 [expr {$ax + 3 * $W - 200}]
    set tb1 [expr {$tb2 - 12 * $tp}]
    if {$tb1 < $ax + 200} { error "squarer_quad: the band of trunks does not fit over the array" }
    set tcol {}
    set k 0
    foreach c $cols {
        lappend tcol vss {*}$c
    }
    lappend tcol vss
    set tx [dict create]
    set sx {}
    for {set i 0} {$i < 13} {incr i} {
        set x [expr {$tb1 + $i * $tp}]
        if {[lindex $tcol $i] eq "vss"} { lappend sx $x } else { dict set tx [lindex $tcol $i] $x }
    }
    # band N: one track per node, pairs of a column with equal spans, all spans as long as the longest
    set spans {}
    set L 0
    foreach c $cols {
        set xs {}
        foreach n $c { lappend xs [lindex [dict get $lines $n] 0] [dict get $tx $n] }
        set a [expr {[tcl::mathfunc::min {*}$xs] - 45}]
        set b [expr {[tcl::mathfunc::max {*}$xs] + 45}]
        lappend spans [list $a $b]
        set L [expr {max($L, $b - $a)}]
    }
    set spans [lmap s $spans {
        lassign $s a b
        if {$a + $L <= $bx2 - 100} { list $a [expr {$a + $L}] } else { list [expr {$b - $L}] $b }
    }]
    set xl1 [tcl::mathfunc::min {*}[lmap v [dict values $lines] {lindex $v 0}]]

    # ---- channels A and B: terminals by the side of their group
    foreach c {A B} { set ch($c) [dict create terms {} landings {} pins {}] }
    foreach t $terms {
        lassign $t net x y dir grp
        set x [expr {$x + [dict get $gx $grp]}]
        set t [lreplace $t 1 1 $x]
        set c [expr {$grp in {field sw} ? "A" : "B"}]
        # metal2 of channel A passes the nodes' lines, which carry none of it
        if {$c eq "A"} {
            dict for {n v} $lines {
                if {abs($x - [lindex $v 0]) < 80} { error "squarer_quad: the $net riser at [expr {$x * 0.005}] um meets the line of $n" }
            }
        }
        dict lappend ch($c) terms $t
    }
    dict set ch(A) pins {{vcm west} {pre west} {preb west}}
    dict set ch(B) pins {{ib west} {vdd east} {vss east}}

    # ---- trunks: a net in both channels, or on the leaves' rails (op om nb), gets one metal4 column. Channel
    # order for the spans a column blocks: A, band N, T, M, Bm, B. A column from A to B crosses band N: it stands
    # west of the nodes' lines by more than the coupling halo, so no node gets its crossings
    set order {A N T M Bm B}
    set sites [dict create]
    foreach c {A B} {
        set nets {}
        foreach t [dict get $ch($c) terms] { lappend nets [lindex $t 0] }
        foreach p [dict get $ch($c) pins] { lappend nets [lindex $p 0] }
        foreach n [lsort -unique $nets] { dict lappend sites $n $c }
    }
    set rails [dict get $A0 rails]
    set railvia [dict get $S railvias]
    set trunks [dict create]
    set busy {}
    foreach x [concat [dict values $tx] $sx] { lappend busy [list $x 1 4] }
    # every track of channel A reaches past the outermost nodes' lines: each line crosses the same tracks
    set xl2 [tcl::mathfunc::max {*}[lmap v [dict values $lines] {lindex $v 0}]]
    foreach n [lsort -unique [concat [lmap t [dict get $ch(A) terms] {lindex $t 0}] [lmap p [dict get $ch(A) pins] {lindex $p 0}]]] {
        dict lappend ch(A) landings [list $n [expr {$xl1 - 300}]] [list $n [expr {$xl2 + 300}]]
    }
    # the ghosts' ties land on channel A's vdd track
    foreach t [dict get $F ties] {
        lappend busy [list [lindex $t 0] 0 0]
        dict lappend ch(A) landings [list vdd [lindex $t 0]]
    }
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
        if {[llength $rl]} { set i1 [expr {min($i1, 2)}]; set i2 [expr {max($i2, 4)}] }
        set lo [expr {$bx1 + 200}]
        set hi [expr {$bx2 - 200}]
        if {[llength $rl]} { set lo [expr {$ax + 100}]; set hi [expr {$ax + 3 * $W - 100}] }
        if {$i1 <= 1 && $i2 >= 1} { set hi [expr {min($hi, $xl1 - $halo)}] }
        set target [expr {min(max($target, $lo), $hi)}]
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
    foreach c {A B} { set ch($c) [chan_assign $ch($c) $bx1 $bx2] }

    # ---- y: row S on y 0, channel B, the band of the array and the output, band N, row W, channel A, the field
    set m [dict get $P chan_margin]
    set y0B [expr {[dict get $R height] + $m + 60}]
    set yb2 [expr {$y0B + ([dict get $ch(B) ntracks] - 1) * $pitch + $m + 60}]
    set ay [expr {$yb2 - [dict get $A0 y1]}]
    set ky [expr {$yb2 + 200}]
    set yt2 [expr {max($ay + [dict get $A0 y2], $ky + [dict get $O height])}]
    set y0N [expr {$yt2 + $m + 60}]
    set yN2 [expr {$y0N + 12 * $pitch}]
    set ysw [expr {$yN2 + 33 + 300}]
    set y0A [expr {$ysw + [dict get $SW height] + $m + 60}]
    set fy [expr {$y0A + ([dict get $ch(A) ntracks] - 1) * $pitch + $m + 60 + $rgf}]
    set gy [dict create field $fy sw $ysw output $ky rows 0 array $ay]

    # ---- draw
    lay::emit [dict get $R ops] $rx 0
    lay::emit [dict get $O ops] $kx $ky
    lay::emit [dict get $A0 ops] $ax $ay
    lay::emit [dict get $SW ops] 0 $ysw
    lay::emit [dict get $F ops] 0 $fy
    set ybase [dict create A $y0A B $y0B]
    foreach c {A B} { chan_draw $ch($c) [dict get $ybase $c] $gy $bx1 $bx2 }
    set AC [array_channels $S $plan $A0 $ax $ay]
    dict for {n tr} $trunks {
        lassign $tr x cs rl
        set ys {}
        foreach c $cs { lappend ys [expr {[dict get $ybase $c] + [dict get $ch($c) tracks $n] * $pitch}] }
        foreach r $rl { lappend ys [expr {$ay + [lindex $r 1]}] }
        lay::trunk $x $ys
    }
    foreach t [dict get $F ties] {
        lassign $t x y
        lay::trunk $x [list [expr {$y0A + [dict get $ch(A) tracks vdd] * $pitch}] [expr {$fy + $y}]]
    }
    # vss: the field's ring and the array's ring joined down the west edge
    lay::rect metal1 [expr {$bx1 - 23}] [expr {$ay + [dict get $A0 y2]}] [expr {$bx1 + 23}] [expr {$fy - $rgf}]

    # ---- the coupled nodes: lines, band N, trunks
    # band N, bottom up: shield, then per column (east first) its l and u tracks and a shield
    set bandy [dict create]
    set bshield {}
    set k 0
    foreach c [lreverse $cols] {
        lappend bshield [expr {$y0N + $k * $pitch}]
        lassign $c nu nl
        dict set bandy $nl [expr {$y0N + ($k + 1) * $pitch}]
        dict set bandy $nu [expr {$y0N + ($k + 2) * $pitch}]
        incr k 3
    }
    lappend bshield $yN2
    set sa [expr {[tcl::mathfunc::min {*}[lmap s $spans {lindex $s 0}]] - 100}]
    set sb [expr {[tcl::mathfunc::max {*}[lmap s $spans {lindex $s 1}]] + 100}]
    foreach y $bshield { lay::rect metal3 $sa [expr {$y - 33}] $sb [expr {$y + 33}] }
    foreach c $cols s $spans {
        lassign $s a b
        foreach n $c { lay::rect metal3 $a [expr {[dict get $bandy $n] - 33}] $b [expr {[dict get $bandy $n] + 33}] }
    }
    # each node's line: from its head down through channel A and row W (its switch's drain) across band N
    dict for {n v} $lines {
        lassign $v x yh
        lay::rect metal2 [expr {$x - 26}] [expr {$y0N - 38}] [expr {$x + 26}] [expr {$fy + $yh}]
        lay::via2 $x [dict get $bandy $n] v
    }
    # trunks from the top of band N: u to its M track, l to its T and Bm tracks; shields to the last Bm track
    set ys [dict get $AC ys]
    set ybot [expr {$ay + [dict get $A0 chan Bm] - 33}]
    foreach c $cols {
        lassign $c nu nl
        set x [dict get $tx $nu]
        lay::via3 $x [dict get $bandy $nu]
        lay::via3 $x [dict get $ys [list M $nu]]
        lay::rect metal4 [expr {$x - 33}] [expr {[dict get $ys [list M $nu]] - 33}] [expr {$x + 33}] [expr {$yN2 + 33}]
        set x [dict get $tx $nl]
        lay::via3 $x [dict get $bandy $nl]
        lay::via3 $x [dict get $ys [list T $nl]]
        lay::via3 $x [dict get $ys [list Bm $nl]]
        lay::rect metal4 [expr {$x - 33}] [expr {[dict get $ys [list Bm $nl]] - 33}] [expr {$x + 33}] [expr {$yN2 + 33}]
    }
    foreach x $sx {
        foreach y [concat $bshield [dict get $AC shields]] { lay::via3 $x $y }
        lay::rect metal4 [expr {$x - 33}] $ybot [expr {$x + 33}] [expr {$yN2 + 33}]
    }

    # ---- pins in the netlist's port order
    set index 0
    foreach {net x} [dict get $F pins] {
        set y [expr {$fy + [dict get $F top]}]
        lay::pin $net [incr index] metal4 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] $y
    }
    foreach {net c} {vcm A ib B pre A preb A vdd B vss B} {
        set yt [expr {[dict get $ybase $c] + [dict get $ch($c) tracks $net] * $pitch}]
        set side [lindex [lsearch -inline -index 0 [dict get $ch($c) pins] $net] 1]
        set x [expr {$side eq "west" ? $bx1 : $bx2 - 84}]
        lay::pin $net [incr index] metal3 $x [expr {$yt - 33}] [expr {$x + 84}] [expr {$yt + 33}]
    }
    # vsq: from XRL's head east on metal3 to the edge
    lassign [dict get $O vsq] x y
    set x [expr {$x + $kx}]
    set y [expr {$y + $ky}]
    lay::rect metal3 $x [expr {$y - 33}] [expr {$bx2 - 84}] [expr {$y + 33}]
    lay::pin vsq [incr index] metal3 [expr {$bx2 - 84}] [expr {$y - 33}] $bx2 [expr {$y + 33}]
    foreach c {A B} {
        set out {}
        dict for {n k} [dict get $ch($c) tracks] {
            lassign [dict get $ch($c) spans $n] a b
            lappend out [format "%2d %-5s %7.2f %7.2f" $k $n [expr {$a * 0.005}] [expr {$b * 0.005}]]
        }
        puts "squarer_quad: channel $c\n[join [lsort $out] \n]"
    }
    puts [format "squarer_quad: channels A %d B %d tracks, %d trunks; band N tracks %.2f um long" \
              [dict get $ch(A) ntracks] [dict get $ch(B) ntracks] [dict size $trunks] [expr {$L * 0.005}]]
}
