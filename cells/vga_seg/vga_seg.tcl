# vga_seg: one segment pair of the VGA half: the input pair XM1 (fb) / XM2 (tap), its tail XMT and the diode XMD
# that mirrors the conveyor current bn into the tail. Devices and sizes from the netlist view vga_seg.spice.
#
# Floor plan (bottom up):
#        d1   d2  tap  fb                 <- metal2 pins at the top edge (risers from the pair row)
#      --------------------- fb bar (metal1) over the pair's gate pads, tap bar (metal1) at the pads
#   |  +---+-----+-----+-----+-----+
#   |  |XMD|XM1a |XM2a |XM2b |XM1b |       pair row: XM1 and XM2 drawn as two halves each, ABBA (common centroid);
#   |  +---+-----+-----+-----+-----+       s bar low (metal2), d2 bar (metal2), d1 bar (metal3) high
#   |  ================ vss rail (metal1) ==
#   |  +---------------------------+
#   |  |     XMTb (half of XMT)    |       gate pads on top; sources down onto the middle vss rail
#   |  ================ vss rail ===|
#   |  |     XMTa (half of XMT)    |       gate pads on top; sources down onto the bottom vss rail
#   |  +---------------------------+       drains (s): metal2 straps, joined by one riser up to the pair's s bar
#   bn ================ vss rail (metal1, pin) ===
#   ^ bn: metal2 riser left of the rings (tail gates, diode gate and drain), pin at the bottom edge
# The two tail halves share their middle guard row; a metal1 strap over the right guard column joins the vss
# rails. Sources are the even strips of every fet, drains the odd ones (a half of XM1/XM2 may start with its drain).
# Needs the lay:: helpers of flow/magic_build.tcl; build with `CELL=vga_seg magic ... flow/magic_build.tcl`.
# draw returns the cell frame and the pins for the tiler: width (left edge at 0), bottom, top, and the x of each
# top pin (tap fb d1 d2) and of the bottom pin bn.

namespace eval vga_seg {
    variable defaults {
        row_gap 200
        side    170
    }
}

proc vga_seg::draw {{params {}}} {
    variable defaults
    set p [lay::begin vga_seg $defaults $params]
    set devs [lay::netlist_devices vga_seg {XM1 XM2 XMT XMD}]
    foreach inst {XM1 XM2 XMT XMD} {
        lassign [lay::fet_size $devs $inst] model($inst) w($inst) l($inst) nf($inst)
    }
    if {$nf(XM1) % 2 || $nf(XMT) % 2} { error "vga_seg: XM1 and XMT are drawn in halves: nf must be even" }
    foreach a {XM1 XM2} { if {$w($a) != $w(XM1) || $l($a) != $l(XM1) || $nf($a) != $nf(XM1)} {
        error "vga_seg: the pair must be two equal devices" } }

    # tail halves stacked; their common guard row carries the middle vss rail
    set tail [lay::gen $model(XMT) w $w(XMT) l $l(XMT) nf [expr {$nf(XMT) / 2}] botc 0]
    set TW [lay::width $tail]
    set TH [lay::height $tail]
    set d(XMTa) [lay::place XMTa $tail 0 0]
    set d(XMTb) [lay::place XMTb $tail 0 $TH]
    lay::tap_rail 0 $TW 0
    lay::tap_rail 0 $TW $TH
    foreach inst {XMTa XMTb} yr [list 0 $TH] {
        foreach i [lay::fingers $d($inst) 0] { lay::strip_to $d($inst) $i $yr }
    }
    set xbn [expr {-[dict get $p side]}]
    foreach inst {XMTa XMTb} {
        lassign [lay::gate_bar $d($inst) [expr {$xbn - 36}]] - - y1 y2
        set ygate($inst) [expr {($y1 + $y2) / 2}]
        lay::via1 $xbn $ygate($inst) h v
    }
    # s: drains of each half on a metal2 strap low in its row
    foreach inst {XMTa XMTb} {
        set ystrap($inst) [expr {[lindex [lay::strip $d($inst) 0] 1] + 105}]
        lay::strap $ystrap($inst) $d($inst) [lay::fingers $d($inst) 1]
    }

    # pair row: XMD, then XM1a XM2a XM2b XM1b
    set yp [expr {2 * $TH + [dict get $p row_gap]}]
    set half [lay::gen $model(XM1) w $w(XM1) l $l(XM1) nf [expr {$nf(XM1) / 2}] botc 0]
    set diode [lay::gen $model(XMD) w $w(XMD) l $l(XMD) nf $nf(XMD) botc 0 grc 0]
    if {[lay::height $diode] > [lay::height $half]} { error "vga_seg: the diode must not be taller than the pair" }
    set x 0
    foreach inst {XMD XM1a XM2a XM2b XM1b} dev [list $diode $half $half $half $half] {
        set d($inst) [lay::place $inst $dev $x $yp]
        incr x [lay::width $dev]
    }
    set PW $x
    if {$PW > $TW} { error "vga_seg: the pair row is wider than the tail" }
    lay::tap_rail 0 $PW $yp
    # vss rails joined over the right guard column of the tail halves
    lay::rect metal1 $PW [expr {$yp - 23}] [expr {$TW + 23}] [expr {$yp + 23}]
    lay::rect metal1 [expr {$TW - 23}] -23 [expr {$TW + 23}] [expr {$yp + 23}]
    foreach i [lay::fingers $d(XMD) 0] { lay::strip_to $d(XMD) $i $yp }

    # strip nets of the halves (mirror image about the row's centre): XM1a d1|s, XM2a s|d2, XM2b d2|s, XM1b s|d1
    set nets {XM1a {d1 s} XM2a {s d2} XM2b {d2 s} XM1b {s d1}}
    set s0 [lay::strip $d(XM1a) 0]
    set ys [expr {[lindex $s0 1] + 105}]
    set yd2 [expr {([lindex $s0 1] + [lindex $s0 2]) / 2}]
    set yd1 [expr {[lindex $s0 2] - 50}]
    set sx {}
    set d2x {}
    set d1x {}
    foreach inst {XM1a XM2a XM2b XM1b} {
        foreach net [dict get $nets $inst] i {0 1} {
            lappend ${net}x [lindex [lay::strip $d($inst) $i] 0]
        }
    }
    foreach x $sx { lay::via1 $x $ys v h }
    lay::rect metal2 [expr {[lindex $sx 0] - 36}] [expr {$ys - 26}] [expr {[lindex $sx end] + 36}] [expr {$ys + 26}]
    foreach x $d2x { lay::via1 $x $yd2 v h }
    lay::rect metal2 [expr {[lindex $d2x 0] - 36}] [expr {$yd2 - 26}] [expr {[lindex $d2x end] + 36}] [expr {$yd2 + 26}]
    foreach x $d1x {
        lay::via1 $x $yd1 v v
        lay::via2 $x $yd1 v
    }
    lay::rect metal3 [lindex $d1x 0] [expr {$yd1 - 33}] [lindex $d1x end] [expr {$yd1 + 33}]

    # s riser: from the lower tail strap up through the upper one to the pair's s bar, on a drain strip of both
    set xs ""
    foreach i [lay::fingers $d(XMTa) 1] {
        set xc [lindex [lay::strip $d(XMTa) $i] 0]
        if {$xc > [lindex $sx 0] && $xc < [lindex $sx end]} { set xs $xc; break }
    }
    if {$xs eq ""} { error "vga_seg: no tail drain strip under the pair's s bar" }
    lay::riser $xs $ystrap(XMTa) $ys

    # gates: tap joins the two inner pads at pad height; fb joins the outer pads one bar higher
    set pad(XM1a) [lindex [dict get $d(XM1a) wide] 0]
    set pad(XM1b) [lindex [dict get $d(XM1b) wide] 0]
    set pad(XM2a) [lindex [dict get $d(XM2a) wide] 0]
    set pad(XM2b) [lindex [dict get $d(XM2b) wide] 0]
    lassign $pad(XM2a) px1 - py1 py2
    lay::rect metal1 $px1 $py1 [lindex $pad(XM2b) 1] $py2
    set ytap [expr {($py1 + $py2) / 2}]
    set xtap [expr {([lindex $pad(XM2a) 1] + [lindex $pad(XM2b) 0]) / 2}]
    lay::via1 $xtap $ytap h v
    set yfb1 [expr {$py2 + 120}]
    set yfb2 [expr {$yfb1 + 46}]
    foreach inst {XM1a XM1b} {
        lassign $pad($inst) a b c
        lay::rect metal1 $a $c $b $yfb2
    }
    lay::rect metal1 [lindex $pad(XM1a) 0] $yfb1 [lindex $pad(XM1b) 1] $yfb2
    set yfb [expr {($yfb1 + $yfb2) / 2}]
    set xfb [expr {([lindex $pad(XM2b) 1] + [lindex $pad(XM1b) 0]) / 2}]
    lay::via1 $xfb $yfb h v

    # bn: diode drain up into its gate bar, tail gates and diode gate on one riser left of the rings
    set dpad [lindex [dict get $d(XMD) wide] 0]
    set ydg [expr {([lindex $dpad 2] + [lindex $dpad 3]) / 2}]
    foreach i [lay::fingers $d(XMD) 1] { lay::strip_to $d(XMD) $i [lindex $dpad 3] }
    set xdr [lindex [lay::strip $d(XMD) end] 0]
    lay::rect metal1 [expr {$xbn - 36}] [lindex $dpad 2] [expr {$xdr + 23}] [lindex $dpad 3]
    lay::via1 $xbn $ydg h v

    set top [expr {$yfb2 + 200}]
    set bottom -100
    lay::riser $xbn $bottom $ydg
    set xpin(bn) $xbn
    foreach net {d1 d2 tap fb} x [list [lindex $d1x 0] [lindex $d2x 0] $xtap $xfb] y [list $yd1 $yd2 $ytap $yfb] {
        lay::riser $x $y $top
        set xpin($net) $x
    }
    set index 0
    foreach net {tap fb d1 d2} {
        lay::pin $net [incr index] metal2 [expr {$xpin($net) - 26}] [expr {$top - 52}] [expr {$xpin($net) + 26}] $top
    }
    lay::pin bn [incr index] metal2 [expr {$xbn - 26}] $bottom [expr {$xbn + 26}] [expr {$bottom + 52}]
    lay::pin vss [incr index] metal1 0 -23 $TW 23
    return [dict create width $TW left [expr {$xbn - 36}] bottom $bottom top $top pins [array get xpin]]
}
