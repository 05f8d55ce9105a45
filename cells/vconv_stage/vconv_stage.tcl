# vconv_stage: one stage of the VGA's conveyor: pfet pair XMA (vr, drain oa) / XMB (vc, drain ob) on the tail XMT
# (gate pb). The pair's body is its tail: the pair stands in an n-well of its own, 2 um from the well of XMT (body
# vdd). Devices and sizes from the netlist view vconv_stage.spice.
#
# Floor plan:
#                     vr      oa              <- metal2 pins at the top edge
#                  +-------------------+
#                  |        XMA        |      gates on top; sources down onto the tail rail
#   ==== vdd ==    +=== tail rail =====+      (metal1 on the shared guard row: the well tap is the tail)
#   +-----+        |        XMB        |      gates at the bottom; sources up onto the tail rail
#   | XMT |  2 um  |                   |      drains: oa strap high in XMA, ob strap low in XMB
#   +-----+        +-------------------+
#  vdd  pb          vc        ob              <- metal2 pins at the bottom edge
# XMT: gate at the bottom, source up onto its own vdd rail, drain on metal2 over to the tail rail.
# Needs the lay:: helpers of flow/magic_build.tcl; build with `CELL=vconv_stage magic ... flow/magic_build.tcl`.
# draw returns the frame (left 0, width, bottom, top) and the x of each pin, for the tiler.

namespace eval vconv_stage {
    variable here [file dirname [file normalize [info script]]]
    variable defaults {
        well_gap 400
    }
}

# Kit fets of a netlist view: instance -> {model w l nf}, w per finger.
proc vconv_stage::fets {file} {
    set f [open $file]
    set text [regsub -all {\n\+} [read $f] " "]
    close $f
    set out [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(X\S+)\s.*\s(sky130_fd_pr__[np]fet_01v8)\s+(.*)$} $line -> inst model par]} continue
        set kv [dict create nf 1]
        foreach {- k v} [regexp -all -inline {(\w+)=(\S+)} $par] { dict set kv [string tolower $k] $v }
        set nf [dict get $kv nf]
        dict set out $inst [list $model [format %g [expr {[dict get $kv w] / double($nf)}]] [dict get $kv l] $nf]
    }
    return $out
}

proc vconv_stage::draw {{params {}}} {
    variable defaults
    variable here
    set p [lay::begin vconv_stage $defaults $params]
    set f [fets [file join $here vconv_stage.spice]]
    foreach inst {XMT XMA XMB} {
        if {![dict exists $f $inst]} { error "vconv_stage: no $inst in vconv_stage.spice" }
        lassign [dict get $f $inst] model($inst) w($inst) l($inst) nf($inst)
    }
    set tail [lay::gen $model(XMT) w $w(XMT) l $l(XMT) nf $nf(XMT) topc 0]
    set devb [lay::gen $model(XMB) w $w(XMB) l $l(XMB) nf $nf(XMB) topc 0]
    set deva [lay::gen $model(XMA) w $w(XMA) l $l(XMA) nf $nf(XMA) botc 0]
    set PH [lay::height $devb]
    if {[lay::height $deva] != $PH || [lay::width $deva] != [lay::width $devb]} {
        error "vconv_stage: XMA and XMB must be drawn alike"
    }
    if {[lay::height $tail] > $PH} { error "vconv_stage: the tail is taller than the pair" }
    set TW [lay::width $tail]
    set xp [expr {$TW + [dict get $p well_gap]}]
    set d(XMT) [lay::place XMT $tail 0 0]
    set d(XMB) [lay::place XMB $devb $xp 0]
    set d(XMA) [lay::place XMA $deva $xp $PH]
    set PW [lay::width $devb]
    set width [expr {$xp + $PW}]
    set TH [lay::height $tail]

    # rails: vdd on the tail fet's top guard row, the pair's tail on their shared guard row
    lay::tap_rail 0 $TW $TH
    lay::tap_rail $xp $width $PH
    foreach i [lay::fingers $d(XMT) 0] { lay::strip_to $d(XMT) $i $TH }
    foreach inst {XMA XMB} { foreach i [lay::fingers $d($inst) 0] { lay::strip_to $d($inst) $i $PH } }
    # tail fet drain on metal2 over to the tail rail
    set s1 [lay::strip $d(XMT) 1]
    set yt [expr {[lindex $s1 2] - 36}]
    lay::via1 [lindex $s1 0] $yt v h
    set xtv [expr {$xp + 100}]
    lay::via1 $xtv $PH h v
    lay::rect metal2 [expr {[lindex $s1 0] - 26}] [expr {$yt - 26}] [expr {$xtv + 26}] [expr {$yt + 26}]
    lay::riser $xtv $yt $PH

    set bottom -100
    set top [expr {2 * $PH + 100}]
    # drains: ob low in XMB, oa high in XMA; pins on their last drain strip
    set odd [lay::fingers $d(XMB) 1]
    set yob [expr {[lindex [lay::strip $d(XMB) 0] 1] + 105}]
    lay::strap $yob $d(XMB) $odd
    set xpin(ob) [lindex [lay::strip $d(XMB) [lindex $odd end]] 0]
    lay::riser $xpin(ob) $bottom $yob
    set yoa [expr {[lindex [lay::strip $d(XMA) 0] 2] - 105}]
    lay::strap $yoa $d(XMA) $odd
    set xpin(oa) [lindex [lay::strip $d(XMA) [lindex $odd end]] 0]
    lay::riser $xpin(oa) $yoa $top

    # gates: one bar each, the via on the first source strip's line (clear of the drain risers)
    foreach inst {XMB XMA XMT} net {vc vr pb} dir {down up down} {
        set x [lindex [lay::strip $d($inst) 0] 0]
        lassign [lay::gate_bar $d($inst) [expr {$x - 36}]] - - y1 y2
        set yg [expr {($y1 + $y2) / 2}]
        lay::via1 $x $yg h v
        if {$dir eq "down"} { lay::riser $x $bottom $yg } else { lay::riser $x $yg $top }
        set xpin($net) $x
    }
    # vdd: down the tail fet's left guard column
    set xpin(vdd) 0
    lay::via1 0 $TH h v
    lay::riser 0 $bottom $TH

    set index 0
    foreach net {vr oa} {
        lay::pin $net [incr index] metal2 [expr {$xpin($net) - 26}] [expr {$top - 52}] [expr {$xpin($net) + 26}] $top
    }
    foreach net {vc pb ob vdd} {
        lay::pin $net [incr index] metal2 [expr {$xpin($net) - 26}] $bottom [expr {$xpin($net) + 26}] [expr {$bottom + 52}]
    }
    return [dict create left -36 width $width bottom $bottom top $top pins [array get xpin]]
}
