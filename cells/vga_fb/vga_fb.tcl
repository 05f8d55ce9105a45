# vga_fb: the feedback divider of a VGA half, R1 (vcm to fb) and R2 (fb to out) as a chain of identical
# res_high_po_0p69 strips (the ladder's strip), in the order and with the nets of the netlist view vga_fb.spice.
#
# Floor plan: one row of abutted strips (guard rings shared), a serpentine: neighbours share a head, alternately
# at the bottom and at the top (metal1); vss rail on the bottom guard row.
#     vcm   f0----f0   f2----f2  ...          <- top heads
#   +----+----+----+----+----+-- ... --+
#   | R1 |R2_0|R2_1|R2_2|R2_3|   R2_14 |
#   +----+----+----+----+----+-- ... --+
#     fb----fb   f1----f1   ...        out     <- bottom heads; vcm, fb, out: metal2 pins on the head vias
#   ============== vss (metal1) =========
# Needs the lay:: helpers of flow/magic_build.tcl; build with `CELL=vga_fb magic ... flow/magic_build.tcl`.
# draw returns the cell width and height and the via centre of each pin, for the tiler.

namespace eval vga_fb {
    variable here [file dirname [file normalize [info script]]]
}

# The resistors of the netlist view in their order: {inst a b l} (a, b: the two ends).
proc vga_fb::chain {} {
    variable here
    set f [open [file join $here vga_fb.spice]]
    set text [regsub -all {\n\+} [read $f] " "]
    close $f
    set out {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_high_po_0p69\s.*\mL=(\S+)} \
                  $line -> inst a b l]} continue
        lappend out [list $inst $a $b $l]
    }
    if {[llength $out] < 2} { error "vga_fb: no resistor chain in vga_fb.spice" }
    return $out
}

proc vga_fb::draw {{params {}}} {
    lay::begin vga_fb {} $params
    set chain [chain]
    set l [lindex $chain 0 3]
    set strip [lay::gen sky130_fd_pr__res_high_po_0p69 l $l]
    set sw [lay::width $strip]

    # strip j's bottom and top nets: the head it shares with strip j-1 is at the bottom for odd j, at the top for
    # even j, so strip 0's head shared with strip 1 is at the bottom
    set x 0
    set j 0
    foreach r $chain {
        lassign $r inst a b rl
        if {$rl != $l} { error "vga_fb: $inst is not the strip of the others (L=$rl)" }
        set k [expr {$j ? $j : 1}]
        lassign [lindex $chain [expr {$k - 1}]] - pa pb
        lassign [lindex $chain $k] - qa qb
        set shared [lsearch -all -inline -exact [list $pa $pb] $qa]
        if {![llength $shared]} { set shared [lsearch -all -inline -exact [list $pa $pb] $qb] }
        if {[llength $shared] != 1 || $shared ni [list $a $b]} { error "vga_fb: $inst does not follow the chain" }
        set other [expr {$a eq $shared ? $b : $a}]
        if {$j % 2 || $j == 0} { lassign [list $shared $other] bot topnet } else { lassign [list $other $shared] bot topnet }
        set g [lay::place $inst $strip $x 0]
        lassign [lsort -integer -index 1 [dict get $g tall]] head($j,bot) head($j,top)
        set net($j,bot) $bot
        set net($j,top) $topnet
        incr x $sw
        incr j
    }
    set n $j
    set width $x
    set height [lay::height $strip]
    lay::tap_rail 0 $width 0

    # shared heads on metal1; the chain's two ends and fb (between the first two strips) are pins
    for {set j 1} {$j < $n} {incr j} {
        set side [expr {$j % 2 ? "bot" : "top"}]
        if {$net($j,$side) ne $net([expr {$j - 1}],$side)} { error "vga_fb: strips [expr {$j - 1}] and $j share no head" }
        lassign $head([expr {$j - 1}],$side) x1 y1 y2
        lay::rect metal1 $x1 $y1 [lindex $head($j,$side) 0] $y2
    }
    # fb on the second strip: the vcm pin above the first strip drops past the first one's bottom head
    set ends [list [list 0 top] [list 1 bot] [list [expr {$n - 1}] [expr {($n - 1) % 2 ? "top" : "bot"}]]]
    set index 0
    foreach e $ends {
        lassign $e j side
        lassign $head($j,$side) xc y1 y2
        set yc [expr {($y1 + $y2) / 2}]
        lay::via1 $xc $yc v h
        set name $net($j,$side)
        set pin($name) [list $xc $yc]
        lay::pin $name [incr index] metal2 [expr {$xc - 36}] [expr {$yc - 36}] [expr {$xc + 36}] [expr {$yc + 36}]
    }
    lay::pin vss [incr index] metal1 0 -23 $width 23
    return [dict create width $width height $height pins [array get pin]]
}
