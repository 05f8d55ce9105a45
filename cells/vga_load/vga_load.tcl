# vga_load: the load and second stage of a VGA half: pfet mirror XML1 (diode, d1) / XML2 (d2), second stage pfet
# XM2P (gate d2) with its nfet sink XM2N (gate nb2), Miller compensation XCC (d2 to cz) with its zero resistor XRZ
# (cz to out). Devices and sizes from the netlist view vga_load.spice.
#
# Floor plan:
#    d1        vdd            d2     out                <- metal2 pins at the top edge
#   ============== vdd rail (metal1) ======
#   +--------+--------+----------+
#   |  XML1  |  XML2  |   XM2P   |      pfet row, tops aligned, gates at the bottom: XML1/XML2 on one bar (d1),
#   +--------+--------+----------+      XML1's drains down into it; d2 strap (metal2) from XML2 to XM2P's gate
#        .  d2 via2/via3 stack, metal4 down onto the MiM top plate
#   ---- out (metal2): XM2N drains, XRZ top head, XM2P drains ----
#   ==== vss rail ====   +----------------+
#   +--------+ +---+     |                |
#   |  XM2N  | |XRZ|     |      XCC       |   MiM: nothing of ours on metal3/metal4 under it; its bottom plate's
#   |gates dn| +---+     |                |   metal4 strap (right) drops to a via stack below the cap: cz, on
#   +--------+  cz ------+----------------+   metal2 from XRZ's bottom head
#   ==== vss rail (metal1, pin) ====
#   nb2: metal2 pin at the bottom edge, left of XM2N (its gate bar)
# Sources are the even strips, drains the odd ones. XM2N has its gates at the bottom and its sources on the rail
# of its top guard row; the bottom rails run under every device ring (the tile's vss).
# Needs the lay:: helpers of flow/magic_build.tcl; build with `CELL=vga_load magic ... flow/magic_build.tcl`.
# draw returns the cell frame and pins for the tiler: width, left, bottom, top, the x of each top pin (d1 vdd d2
# out) and of the bottom pin nb2.

namespace eval vga_load {
    variable defaults {
        ring_gap 200
        cap_gap  300
        cap_lift 600
        row_gap  450
    }
}

proc vga_load::draw {{params {}}} {
    variable defaults
    set p [lay::begin vga_load $defaults $params]
    set devs [lay::netlist_devices vga_load {XML1 XML2 XM2P XM2N XCC XRZ}]

    # ---- bottom row: XM2N, XRZ, XCC
    set nsink [lay::netlist_fet $devs XM2N topc 0]
    set d(XM2N) [lay::place XM2N $nsink 0 0]
    set NW [lay::width $nsink]
    set NH [lay::height $nsink]
    set rz [lay::gen sky130_fd_pr__res_high_po_0p69 l [dict get $devs XRZ par l]]
    set xr [expr {$NW + [dict get $p ring_gap]}]
    set d(XRZ) [lay::place XRZ $rz $xr 0]
    set xr2 [expr {$xr + [lay::width $rz]}]
    lay::tap_rail 0 $NW 0
    lay::tap_rail $xr $xr2 0
    lay::rect metal1 $NW -23 $xr 23
    lay::tap_rail 0 $NW $NH
    foreach i [lay::fingers $d(XM2N) 0] { lay::strip_to $d(XM2N) $i $NH }

    set cap [cap [dict get $devs XCC par]]
    set xc [expr {$xr2 + [dict get $p cap_gap]}]
    set yc [expr {[dict get $p cap_lift]}]
    lassign [dict get $cap bbox] bx1 by1 bx2 by2
    box values [expr {$xc - $bx1}] [expr {$yc - $by1}] [expr {$xc - $bx1}] [expr {$yc - $by1}]
    getcell [dict get $cap name] child 0 0
    identify XCC
    select clear
    set dx [expr {$xc - $bx1}]
    set dy [expr {$yc - $by1}]
    set captop [expr {$yc + $by2 - $by1}]
    set capright [expr {[dict get $cap m3right] + $dx}]

    # ---- pfet row above, tops aligned; the shorter mirror fets drop their side contacts next to XM2P
    set yrow [expr {max($NH, $captop) + [dict get $p row_gap]}]
    set m1 [lay::netlist_fet $devs XML1 topc 0]
    set m2 [lay::netlist_fet $devs XML2 topc 0 grc 0]
    set sp [lay::netlist_fet $devs XM2P topc 0]
    set PH [lay::height $sp]
    if {[lay::height $m1] > $PH} { error "vga_load: XM2P must be the tallest pfet" }
    set x 0
    foreach inst {XML1 XML2 XM2P} dev [list $m1 $m2 $sp] {
        set d($inst) [lay::place $inst $dev $x [expr {$yrow + $PH - [lay::height $dev]}]]
        incr x [lay::width $dev]
    }
    set PW $x
    set ytop [expr {$yrow + $PH}]
    lay::tap_rail 0 $PW $ytop
    foreach inst {XML1 XML2 XM2P} {
        foreach i [lay::fingers $d($inst) 0] { lay::strip_to $d($inst) $i $ytop }
    }

    # d1: one gate bar over XML1 and XML2, XML1's drains down into it; its via on XML1's first strip's line
    set x1 [lindex [lay::strip $d(XML1) 0] 0]
    set pads1 [dict get $d(XML1) wide]
    set pads2 [dict get $d(XML2) wide]
    lassign [lindex $pads1 0] - - gy1 gy2
    lay::rect metal1 [expr {$x1 - 36}] $gy1 [lindex $pads2 end 1] $gy2
    set yd1 [expr {($gy1 + $gy2) / 2}]
    foreach i [lay::fingers $d(XML1) 1] { lay::strip_to $d(XML1) $i $gy2 }
    lay::via1 $x1 $yd1 h v
    set xpin(d1) $x1

    # d2: XML2's drains on a strap carried over to XM2P's first strip line, down to XM2P's gate bar and on to a
    # via stack under the pfet row, from where metal4 drops onto the cap's top plate
    set xd2 [lindex [lay::strip $d(XM2P) 0] 0]
    set yd2 [expr {[lindex [lay::strip $d(XML2) 0] 1] + 105}]
    lay::strap $yd2 $d(XML2) [lay::fingers $d(XML2) 1]
    lay::rect metal2 [lindex [lay::strip $d(XML2) 1] 0] [expr {$yd2 - 26}] [expr {$xd2 + 26}] [expr {$yd2 + 26}]
    lassign [lay::gate_bar $d(XM2P) [expr {$xd2 - 36}]] - - g2y1 g2y2
    lay::via1 $xd2 [expr {($g2y1 + $g2y2) / 2}] h v
    set ystack [expr {$captop + 300}]
    if {$ystack + 140 > $yrow} { error "vga_load: no room for the cap's via stack under the pfet row" }
    lay::via2 $xd2 $ystack v
    lay::via3 $xd2 $ystack
    lay::rect metal3 [expr {$xd2 - 42}] [expr {$ystack - 33}] [expr {$xd2 + 42}] [expr {$ystack + 100}]
    lay::rect metal4 [expr {$xd2 - 33}] [expr {$yc + 200}] [expr {$xd2 + 33}] $ystack
    set tp [dict get $cap top]
    if {$xd2 - 33 < [lindex $tp 0] + $dx || $xd2 + 33 > [lindex $tp 1] + $dx} {
        error "vga_load: the d2 drop misses the cap's top plate"
    }
    lay::riser $xd2 $ystack $yd2
    set xpin(d2) $xd2

    # out: XM2P's drains, XM2N's drains and XRZ's top head on one metal2 bar under the pfet row (below the stack)
    set yout [expr {$ystack - 250}]
    if {$yout - 26 < $NH + 60} { error "vga_load: no room for the out bar" }
    set po [lay::fingers $d(XM2P) 1]
    set ypo [expr {[lindex [lay::strip $d(XM2P) 0] 1] + 105}]
    lay::strap $ypo $d(XM2P) $po
    set xout [lindex [lay::strip $d(XM2P) [lindex $po end]] 0]
    set no [lay::fingers $d(XM2N) 1]
    set yno [expr {[lindex [lay::strip $d(XM2N) 0] 1] + 105}]
    lay::strap $yno $d(XM2N) $no
    set xno [lindex [lay::strip $d(XM2N) [lindex $no end]] 0]
    lay::riser $xno $yno $yout
    lassign [lsort -integer -index 1 [dict get $d(XRZ) tall]] hcz hout
    lassign $hout xh hy1 hy2
    lay::via1 $xh [expr {($hy1 + $hy2) / 2}] v v
    lay::riser $xh [expr {($hy1 + $hy2) / 2}] $yout
    lay::rect metal2 [expr {$xno - 26}] [expr {$yout - 26}] [expr {$xout + 26}] [expr {$yout + 26}]
    set xpin(out) $xout

    # cz: XRZ's bottom head on metal2 to a via stack below the cap, metal4 up into the bottom plate's strap
    lassign $hcz xh hy1 hy2
    set ycz [expr {($hy1 + $hy2) / 2}]
    lay::via1 $xh $ycz v h
    set xs [expr {[dict get $cap strap] + $dx}]
    if {$ycz + 42 + 60 > $yc} { error "vga_load: the cz stack is too close to the cap" }
    lay::rect metal2 $xh [expr {$ycz - 26}] [expr {$xs + 38}] [expr {$ycz + 26}]
    lay::via2 $xs $ycz h
    lay::via3 $xs $ycz
    lay::rect metal3 [expr {$xs - 42}] [expr {$ycz - 100}] [expr {$xs + 42}] [expr {$ycz + 33}]
    lay::rect metal4 [expr {$xs - 33}] $ycz [expr {$xs + 33}] [expr {$yc + 200}]

    # nb2: XM2N's gate bar carried left of its ring, riser down to the bottom edge
    set xnb -170
    lassign [lay::gate_bar $d(XM2N) [expr {$xnb - 36}]] - - ny1 ny2
    set bottom -100
    lay::via1 $xnb [expr {($ny1 + $ny2) / 2}] h v
    lay::riser $xnb $bottom [expr {($ny1 + $ny2) / 2}]
    set xpin(nb2) $xnb

    # vdd: a via on the rail at the XML1/XML2 boundary
    set top [expr {$ytop + 150}]
    set xpin(vdd) [lindex [dict get $d(XML2) bbox] 0]
    lay::via1 $xpin(vdd) $ytop h v
    foreach net {d1 d2 out vdd} y [list $yd1 $yd2 $yout $ytop] {
        lay::riser $xpin($net) $y $top
    }
    set index 0
    foreach net {d1 d2 out vdd} {
        lay::pin $net [incr index] metal2 [expr {$xpin($net) - 26}] [expr {$top - 52}] [expr {$xpin($net) + 26}] $top
    }
    lay::pin nb2 [incr index] metal2 [expr {$xnb - 26}] $bottom [expr {$xnb + 26}] [expr {$bottom + 52}]
    lay::pin vss [incr index] metal1 0 -23 $xr2 23
    set width [expr {max($PW, $capright)}]
    return [dict create width $width left [expr {$xnb - 36}] bottom $bottom top $top pins [array get xpin]]
}

# The MiM cap of the netlist (W, L) as a dict: name bbox (FIXED_BBOX), m3right (its metal3 reaches past the bbox
# on the right), top {x1 x2} (top plate's metal4), strap (x of the bottom plate's metal4 strap), in cell coordinates.
proc vga_load::cap {par} {
    set name [lay::make sky130_fd_pr__cap_mim_m3_1 w [dict get $par w] l [dict get $par l]]
    set shapes [lay::mag_shapes $name]
    lassign [lindex [lay::layer_rects $shapes mimcapcontact] end] a - c
    set top [list $a $c]
    lassign [lindex [lay::layer_rects $shapes via3] end] a - c
    set m3 [lmap r [lay::layer_rects $shapes metal3] { lindex $r 2 }]
    return [dict create name $name bbox [dict get $shapes bbox] m3right [tcl::mathfunc::max {*}$m3] \
                top $top strap [expr {($a + $c) / 2}]]
}
