# vconv_mirror: the mirror between two conveyor stages: the nfet diode XND takes the stage's oa current (ps), XNM
# mirrors it into the pfet diode XPD, whose gate pbn biases the next stage's tail. Devices and sizes from the
# netlist view vconv_mirror.spice.
#
# Floor plan:
#          ps                                   <- metal2 pin at the top edge
#                           ==== vdd rail ====
#   +-----+-----+           +-----+
#   | XND | XNM |   1.5 um  | XPD |             nfets: gates on top on one bar (ps), XND's drain up into it;
#   +-----+-----+           |     |             XPD: gate at the bottom, drain down into it (pbn)
#   === vss rail ===        +-----+
#                 pbn: XNM's drain on metal2 to XPD's gate via
#                             pbn   vdd         <- metal2 pins at the bottom edge
# Sources are the even strips, drains the odd ones.
# Needs the lay:: helpers of flow/magic_build.tcl; build with `CELL=vconv_mirror magic ... flow/magic_build.tcl`.
# draw returns the frame (left, width, bottom, top) and the x of each pin, for the tiler.

namespace eval vconv_mirror {
    variable here [file dirname [file normalize [info script]]]
    variable defaults {
        well_gap 300
    }
}

# Kit fets of a netlist view: instance -> {model w l nf}, w per finger.
proc vconv_mirror::fets {file} {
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

proc vconv_mirror::draw {{params {}}} {
    variable defaults
    variable here
    set p [lay::begin vconv_mirror $defaults $params]
    set f [vconv_mirror::fets [file join $here vconv_mirror.spice]]
    foreach inst {XND XNM XPD} {
        if {![dict exists $f $inst]} { error "vconv_mirror: no $inst in vconv_mirror.spice" }
        lassign [dict get $f $inst] model w l nf
        set dev($inst) [lay::gen $model w $w l $l nf $nf {*}[expr {$inst eq "XPD" ? "topc 0" : "botc 0"}]]
    }
    if {[lay::height $dev(XND)] != [lay::height $dev(XNM)]} { error "vconv_mirror: XND and XNM must be alike" }
    set x 0
    foreach inst {XND XNM} {
        set d($inst) [lay::place $inst $dev($inst) $x 0]
        incr x [lay::width $dev($inst)]
    }
    set nw $x
    set xq [expr {$nw + [dict get $p well_gap]}]
    set d(XPD) [lay::place XPD $dev(XPD) $xq 0]
    set width [expr {$xq + [lay::width $dev(XPD)]}]
    set PH [lay::height $dev(XPD)]
    lay::tap_rail 0 $nw 0
    lay::tap_rail $xq $width $PH
    foreach inst {XND XNM} { foreach i [lay::fingers $d($inst) 0] { lay::strip_to $d($inst) $i 0 } }
    foreach i [lay::fingers $d(XPD) 0] { lay::strip_to $d(XPD) $i $PH }
    set bottom -100
    set top [expr {$PH + 100}]

    # ps: one bar over both nfet gates, XND's drain up into it, the via on the boundary of the two
    lassign [lindex [dict get $d(XND) wide] 0] px1 - py1 py2
    lay::rect metal1 $px1 $py1 [lindex [dict get $d(XNM) wide] end 1] $py2
    foreach i [lay::fingers $d(XND) 1] { lay::strip_to $d(XND) $i $py2 }
    set xpin(ps) [lindex [dict get $d(XNM) bbox] 0]
    lay::via1 $xpin(ps) [expr {($py1 + $py2) / 2}] h v
    lay::riser $xpin(ps) [expr {($py1 + $py2) / 2}] $top

    # pbn: XPD's drain down into its gate bar; XNM's drain on metal2 over to the gate via, the pin below it
    set x0 [lindex [lay::strip $d(XPD) 0] 0]
    # the bar reaches under the drain strip (the generator's pad stops short of it)
    lassign [lay::gate_bar $d(XPD) [expr {$x0 - 36}] [expr {[lindex [lay::strip $d(XPD) end] 0] + 23}]] - - gy1 gy2
    foreach i [lay::fingers $d(XPD) 1] { lay::strip_to $d(XPD) $i $gy2 }
    set yg [expr {($gy1 + $gy2) / 2}]
    lay::via1 $x0 $yg h v
    set s1 [lay::strip $d(XNM) 1]
    set ym [expr {[lindex $s1 1] + 105}]
    lay::via1 [lindex $s1 0] $ym v h
    lay::rect metal2 [expr {[lindex $s1 0] - 26}] [expr {$ym - 26}] [expr {$x0 + 26}] [expr {$ym + 26}]
    lay::riser $x0 $bottom $ym
    set xpin(pbn) $x0

    # vdd: down XPD's right guard column
    set xpin(vdd) $width
    lay::via1 $width $PH h v
    lay::riser $width $bottom $PH

    set index 0
    lay::pin ps [incr index] metal2 [expr {$xpin(ps) - 26}] [expr {$top - 52}] [expr {$xpin(ps) + 26}] $top
    foreach net {pbn vdd} {
        lay::pin $net [incr index] metal2 [expr {$xpin($net) - 26}] $bottom [expr {$xpin($net) + 26}] [expr {$bottom + 52}]
    }
    lay::pin vss [incr index] metal1 0 -23 $nw 23
    return [dict create left 0 width [expr {$width + 36}] bottom $bottom top $top pins [array get xpin]]
}
