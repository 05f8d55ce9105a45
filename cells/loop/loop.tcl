# loop: the detector's loop filter (cells/loop/loop.sch, written by loop_sch.tcl): bias mirror XNB XNP XPB, the
# transconductor (tails XT1/XT2, input switches XSA1 XSA2 XSB1 XSB2, degeneration XRS, pair XPA/XPB2, mirrors XNA
# XNBD XM2 XM1), the clamp XC1/XC2 with its pfet mirror XP1/XP2, the loop capacitor XCL0..XCL5 with XRZ, the
# pre-charge's shorts XSRS (across XRS) and XSRZ (across XRZ), the pull-down XDV, the timer XPT XRT XCT and the static
# logic (inverters XI1 XI2 XI3, NAND XNDP1/2 XNDN1/2).
# Drawn flat: every device is a kit gencell placed here, so LVS compares one level. Devices, nets and sizes are
# read from the netlist view loop.spice; the rows below only say where each instance goes.
#
# Floor plan (bottom up; rows are bands of abutted devices, channels C0..C5 between them; the stack of rows on the
# left, the loop capacitor right of it):
#   C0  vdd vc cz ............................................................. vc and cz run on under the array
#   RLP logic pfets XI1P XNDP1 XNDP2 XI3P XI2P; gates up, vdd rail below      +-----------+-----------+
#   C1  en enb vt vtb preb pre, switch inputs vsq vref vmid vc, cz (XSRZ)      |   XCL     |   XCL     |
#   RLN logic nfets XI1N XNDN1 XNDN2 XI3N XI2N, timer reset XRT, pull-down    |           |           |
#       XDV, switches XSA1 XSA2 XSB1 XSB2 XSRZ; gates down, vss rail above;   +-----------+-----------+
#       switch outputs ga gb and nd up                                        |   XCL     |   XCL     |
#   C2  vss nd ga gb                                                          |           |           |
#   RA  analog nfets XNB XNP | XNAa XM1 XNAb | XNBDa XM2a XM2b XNBDb |        +-----------+-----------+
#       XC2a XC1 XC2b; gates up, vss rail below                              |   XCL     |   XCL     |
#   C3  ib pb na nbb cs p1 vc vcm vt vdd                                      |           |           |
#   RM  pfet mirrors XPT XPB | XP2a XP1 XP2b; gates down, vdd rail above     +-----------+-----------+
#   C4  pb ga gb na nbb vdd, preb (XSRS)                                      MiM array of the kit generator
#   RQ  tails and pair XT1a XT2a | XPAa XPB2a XPB2b XPAb | XT2b XT1b, XSRS;  (cap_nx x cap_ny): top plates vc,
#       gates down, vdd rail above; sources sa sb up                          bottom plates cz, each column
#   C5  sa sb cz vt vss vdd                                                   with a metal4 stub of either
#   RR  XRS (folded), XRZ (folded), XCT (MiM vt/vss, lifted); vss rail below  plate down into C0
# The matched devices are common-centroid: the pair ABBA (nf = 1 halves) between the halves of the tails (ABBA
# too), XNBD/XM2 ABBA, XM1 between the halves of XNA, XC1 between the halves of XC2, XP1 between those of XP2.
# Resistors are one device each (flow/pex.tcl counts devices per type).
# Routing: every terminal leaves its device on a metal2 riser (via1 on the strip, gate bar or resistor head) into
# the channel above or below its row, where each net has a metal3 track (nets with disjoint spans share a track;
# a riser from below lands lower than a riser from above at the same x). A net in several channels joins its
# tracks with one metal4 trunk. MiM terminals come down on metal4. Pins are their net's track in its lowest
# channel carried to the left edge on metal3.
# Needs the lay:: helpers of flow/magic_build.tcl; build with `CELL=loop magic ... flow/magic_build.tcl`.

namespace eval loop {
    # seg: longest resistor segment (um), longer ones are folded; pitch: track pitch; chan_min: least inner
    # channel; tap_step: least distance of the rail taps; margin: stack edge to the outermost device; cap_gap:
    # stack edge to the MiM array's metal3; cap_lift: least metal3 track to MiM metal3 (capm.11 is 1.34 um to the
    # capm, which sits 0.2 um inside); cap_nx, cap_ny: the loop capacitor's columns and rows (internal units but
    # seg, cap_nx, cap_ny)
    variable defaults {
        seg      26.0
        pitch    130
        chan_min 300
        tap_step 3000
        margin   300
        cap_gap  400
        cap_lift 300
        cap_nx   2
        cap_ny   3
    }
    variable cap_array {XCL0 XCL1 XCL2 XCL3 XCL4 XCL5}
}

# ---- row contents -------------------------------------------------------------------------------------------
#   {fet INST ?part P? ?fingers K? ?flip 1? ?up NETS? ?down NETS?}: K of the instance's fingers in one cell (two
#        cells of one instance carry parts a and b); strips alternate source, drain from the left (drain first
#        with flip); the strips of NETS leave up or down, the others on the gate side.
#   {res INST}: one device, folded into two or more segments of at most seg um.
#   {cap INST}: one MiM, both terminals down on metal4.
# Rows: name, orient (up: gates up, rail below; down: gates down, rail above), rail net, items.

proc loop::rows {} {
    set rlp {{fet XI1P} {fet XNDP1} {fet XNDP2} {fet XI3P} {fet XI2P}}
    set rln {{fet XI1N} {fet XNDN1 up nd} {fet XNDN2 up nd} {fet XI3N} {fet XI2N} {fet XRT} {fet XDV}
        {fet XSA1 up ga} {fet XSA2 up ga} {fet XSB1 up gb} {fet XSB2 up gb} {fet XSRZ}}
    set ra {{fet XNB} {fet XNP}
        {fet XNA part a fingers 1} {fet XM1} {fet XNA part b fingers 1 flip 1}
        {fet XNBD part a fingers 1} {fet XM2 part a fingers 1} {fet XM2 part b fingers 1 flip 1}
        {fet XNBD part b fingers 1 flip 1}
        {fet XC2 part a fingers 1} {fet XC1} {fet XC2 part b fingers 1 flip 1}}
    set rm {{fet XPT} {fet XPB} {fet XP2 part a fingers 2} {fet XP1} {fet XP2 part b fingers 2}}
    set rq {{fet XT1 part a fingers 1 up sa} {fet XT2 part a fingers 1 up sb}
        {fet XPA part a fingers 1 up sa} {fet XPB2 part a fingers 1 up sb}
        {fet XPB2 part b fingers 1 flip 1 up sb} {fet XPA part b fingers 1 flip 1 up sa}
        {fet XT2 part b fingers 1 flip 1 up sb} {fet XT1 part b fingers 1 flip 1 up sa} {fet XSRS up {sa sb}}}
    set rr {{res XRS} {res XRZ} {cap XCT}}
    return [list [list RLP up vdd $rlp] [list RLN down vss $rln] [list RA up vss $ra] [list RM down vdd $rm] \
                [list RQ down vdd $rq] [list RR up vss $rr]]
}

# ---- generated devices ----------------------------------------------------------------------------------------
# Every generated cell is saved under a short name of its own (loop_<tag>_<crc of its parameters>, the same from
# build to build; lay::short_dev): the build driver writes all cells in one Magic command of at most 2048
# characters.

proc loop::short {dev tag} {
    return [lay::short_dev $dev loop $tag]
}

# A fet or a resistor of a row description with further gencell parameters.
proc loop::gen_dev {d extra} {
    variable cache
    set key [list [dict get $d model] [dict get $d par] $extra]
    if {[info exists cache($key)]} { return $cache($key) }
    set tag [string map {sky130_fd_pr__ "" nfet_01v8 n pfet_01v8 p res_high_po_ r} [dict get $d model]]
    if {[dict get $d kind] eq "res"} {
        # the kit draws the heads of a folded resistor as bare poly contacts: "tall" gives each head's contact
        set dev [lay::snake_res loop [dict get $d model] {*}[dict get $d par] {*}$extra]
    } else {
        set dev [lay::gen [dict get $d model] {*}[dict get $d par] {*}$extra]
    }
    set cache($key) [short $dev $tag]
    return $cache($key)
}

# A MiM cap array (nx x ny, w x l each, kit generator): top plates joined along each column and bottom plates
# likewise, each column with a metal4 stub of either plate below and above the array. Returns the cell as a dict:
# name, bbox (the metal3 extent; the generator's own bbox is the last unit's), and stubs {{plate x y} ...}: plate
# top or bottom, x the stub's centre, y its lower end, for the stubs below the array.
proc loop::cap_array_dev {w l nx ny} {
    set name [lay::make sky130_fd_pr__cap_mim_m3_1 w $w l $l nx $nx ny $ny]
    set shapes [lay::mag_shapes $name]
    set m3 [lay::layer_rects $shapes metal3]
    set x1 [tcl::mathfunc::min {*}[lmap r $m3 {lindex $r 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap r $m3 {lindex $r 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap r $m3 {lindex $r 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap r $m3 {lindex $r 3}]]
    set vias [lay::layer_rects $shapes via3]
    set stubs {}
    foreach r [lay::layer_rects $shapes metal4] {
        lassign $r a b c e
        if {$b >= $y1} continue
        # a stub over a bottom plate's via3 strap is the bottom plate's
        set plate top
        foreach v $vias { if {[lindex $v 0] < $c && [lindex $v 2] > $a} { set plate bottom } }
        lappend stubs [list $plate [expr {($a + $c) / 2}] $b]
    }
    if {[llength $stubs] != 2 * $nx} {
        error "loop: the cap array has [llength $stubs] stubs below, not [expr {2 * $nx}]"
    }
    set dev [dict create name $name bbox [list $x1 $y1 $x2 $y2] tall {} wide {} \
                 stubs [lsort -integer -index 1 $stubs]]
    return [short $dev caparr]
}

# One MiM cap; returns {dev info}: info {xtop ytop xstrap ystrap}, where the top plate and the bottom plate's
# metal4 strap end at the bottom, and m3right, how far its metal3 reaches right of the bbox (cell coordinates).
proc loop::cap_dev {w l} {
    set name [lay::make sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set shapes [lay::mag_shapes $name]
    lassign [lindex [lay::layer_rects $shapes mimcapcontact] end] a b c e
    lassign [lindex [lay::layer_rects $shapes via3] end] f g h k
    set m3 [tcl::mathfunc::max {*}[lmap r [lay::layer_rects $shapes metal3] {lindex $r 2}]]
    set dev [short [dict create name $name bbox [dict get $shapes bbox] tall {} wide {}] cap]
    lassign [dict get $dev bbox] - - bx2
    # the bottom plate's metal4 strap ends 16 below its via3
    return [list $dev [list [expr {($a + $c) / 2}] $b [expr {($f + $h) / 2}] [expr {$g - 16}]] [expr {$m3 - $bx2}]]
}

# ---- one row, in row coordinates (x from 0, y from the row's bottom) ------------------------------------------
# Returns a dict: ops {place inst dev x y} {rect layer x1 y1 x2 y2} {via1 x y m1 m2}, terms {net x y dir kind}
# (kind m2: a via1 is drawn, the metal2 riser starts at x y; m4: a metal4 drop ends there), width, height.

proc loop::row_build {name orient rail items} {
    variable P
    variable N
    variable used
    set gside [expr {$orient eq "up" ? "up" : "down"}]
    set devs {}
    foreach it $items {
        lassign $it kind inst
        set opt [dict merge {part "" fingers 0 flip 0 up {} down {}} [lrange $it 2 end]]
        if {![dict exists $N $inst]} { error "loop: $inst is not in the netlist" }
        set nd [dict get $N $inst]
        set nets [dict get $nd nets]
        set np [dict get $nd par]
        switch -- $kind {
            fet {
                lassign $nets dn gn sn bn
                if {$bn ne $rail} { error "loop: $inst has its body on $bn, row $name its rail on $rail" }
                set nf [expr {[dict exists $np nf] ? [dict get $np nf] : 1}]
                set k [expr {[dict get $opt fingers] ? [dict get $opt fingers] : $nf}]
                dict lappend used $inst $k
                set strips {}
                for {set i 0} {$i <= $k} {incr i} {
                    lappend strips [expr {($i + [dict get $opt flip]) % 2 ? $dn : $sn}]
                }
                set par [list w [format %g [expr {[dict get $np w] / double($nf)}]] l [dict get $np l] nf $k \
                             topc [expr {$gside eq "up"}] botc [expr {$gside eq "down"}]]
                lappend devs [dict create kind fet inst $inst[dict get $opt part] model [dict get $nd model] \
                                  par $par strips $strips gate $gn up [dict get $opt up] down [dict get $opt down]]
            }
            res {
                lassign $nets a z
                if {[lindex $nets 2] ne $rail} { error "loop: $inst has its body off row $name's rail" }
                dict lappend used $inst 1
                set len [dict get $np l]
                # one device folded into n >= 2 segments (kit snake geometry), so that it stays one device for LVS
                # and for the PEX device count and both heads sit at its top, where the row's routing takes them
                # (a straight strip would put one head on the rail below); the bends make it extract 4.29 - 0.13 n
                # um shorter than n times the segment, which must lie on the 0.01 um grid (docs/flow-traps.md)
                set n [expr {max(2, int(ceil($len / [dict get $P seg] - 1e-9)))}]
                set par [list l [format %g [expr {round(($len + 4.29 - 0.13 * $n) / $n * 100) / 100.0}]] \
                             nx $n snake 1]
                lappend devs [dict create kind res inst $inst model [dict get $nd model] par $par nets [list $a $z]]
            }
            cap {
                dict lappend used $inst 1
                lappend devs [dict create kind cap inst $inst w [dict get $np w] l [dict get $np l] nets $nets]
            }
            default { error "loop: unknown item kind $kind" }
        }
    }
    # heights, then side contacts dropped where a taller neighbour abuts (guard columns would only partly overlap)
    set hs [lmap d $devs {
        expr {[dict get $d kind] eq "cap" ? -1 : [lay::height [gen_dev $d {}]]}
    }]
    set H [tcl::mathfunc::max {*}$hs]
    set ops {}
    set terms {}
    set geo {}
    set x 0
    set right 0
    for {set i 0} {$i < [llength $devs]} {incr i} {
        set d [lindex $devs $i]
        set h [lindex $hs $i]
        if {[dict get $d kind] eq "cap"} {
            lassign [cap_dev [dict get $d w] [dict get $d l]] dev info m3right
            if {$i > 0} { incr x 200 }
            # lifted off the row's bottom: the tracks below keep 1.34 um from its capm
            set y [dict get $P cap_lift]
            lappend ops [list place [dict get $d inst] $dev $x $y]
            lappend terms {*}[lay::cap_terms $dev $info [dict get $d nets] $x $y]
            set H [expr {max($H, $y + [lay::height $dev])}]
            incr x [lay::width $dev]
            set right [expr {$x + $m3right}]
            lappend geo {}
            continue
        }
        set dev [gen_dev $d [lay::side_contacts $hs $i]]
        set y [expr {$orient eq "up" ? 0 : $H - $h}]
        lappend ops [list place [dict get $d inst] $dev $x $y]
        lappend geo [lay::placed $dev $x $y]
        incr x [lay::width $dev]
        set right $x
    }
    set railY [expr {$orient eq "up" ? 0 : $H}]
    set tdir [expr {$orient eq "up" ? "down" : "up"}]
    set rx1 ""
    for {set i 0} {$i < [llength $devs]} {incr i} {
        set d [lindex $devs $i]
        set g [lindex $geo $i]
        switch -- [dict get $d kind] {
            fet { lassign [fet_wire $d $g $rail $railY $gside] o t }
            res { lassign [res_heads $d $g] o t }
            default continue
        }
        lappend ops {*}$o
        lappend terms {*}$t
        if {$rx1 eq ""} { set rx1 [lindex [dict get $g bbox] 0] }
        set rx2 [lindex [dict get $g bbox] 2]
    }
    # rail: metal1 over the guard rows on the rail side, one mcon strip over the li of the abutted devices
    lappend ops [list rect mcon [expr {$rx1 + 40}] [expr {$railY - 17}] [expr {$rx2 - 40}] [expr {$railY + 17}]]
    lappend ops [list rect metal1 $rx1 [expr {$railY - 23}] $rx2 [expr {$railY + 23}]]
    # rail taps at device boundaries, clear of the risers that leave on the same side
    lassign [lay::rail_taps $geo $terms $rail $railY $tdir [dict get $P tap_step] $rx2] o t
    lappend ops {*}$o
    lappend terms {*}$t
    if {$rail eq "vdd"} {
        # one well under the whole pfet row
        lappend ops [list rect nwell 0 0 $right $H]
    }
    return [dict create ops $ops terms $terms width $right height $H]
}

# Wire one fet: rail strips onto the rail on metal1, the others and the gate to via1 + riser terminals.
proc loop::fet_wire {d g rail railY gside} {
    set tall [dict get $g tall]
    lassign [lay::strip_terms loop [dict get $d inst] $g [dict get $d strips] $rail $railY $gside $gside \
                 [dict get $d up] [dict get $d down]] ops terms risers
    set pads [lay::gate_pads loop [dict get $d inst] $g $gside]
    # one bar over the pads; its via between the outer strips, 0.42 um clear of the strips' risers on that side
    lassign [lay::gate_via loop [dict get $d inst] $pads [lindex $tall 0 0] [lindex $tall end 0] $risers] o xg yc
    lappend ops {*}$o
    lappend terms [list [dict get $d gate] $xg $yc $gside m2]
    return [list $ops $terms]
}

# Resistor heads: metal1 over the bare poly contacts of a folded device, a via1; the net leaves towards the
# nearer edge of the row.
proc loop::res_heads {d g} {
    set ops {}
    set terms {}
    lassign [dict get $g bbox] - by1 - by2
    foreach h [dict get $g tall] net [dict get $d nets] {
        lassign $h xc y1 y2
        set dir [expr {$y1 + $y2 > $by1 + $by2 ? "up" : "down"}]
        if {[dict exists $d par nx]} {
            lappend ops [list rect mcon [expr {$xc - 17}] [expr {$y1 + 12}] [expr {$xc + 17}] [expr {$y2 - 12}]]
            lappend ops [list rect metal1 [expr {$xc - 23}] $y1 [expr {$xc + 23}] $y2]
        }
        set yv [expr {$dir eq "up" ? $y2 - 36 : $y1 + 36}]
        lappend ops [list via1 $xc $yv v v]
        lappend terms [list $net $xc $yv $dir m2]
    }
    return [list $ops $terms]
}

# ---- channels -------------------------------------------------------------------------------------------------
# Tracks are assigned by lay::assign_tracks (left edge under riser constraints).

# Whether the metal2 risers between row `lo` and row `hi` above it (placed at their x0) can be put on tracks: the
# constraints of lay::assign_tracks form no cycle.
proc loop::orderable {lo hi} {
    set below {}
    set above {}
    foreach t [dict get $lo terms] {
        lassign $t net x - dir kind
        if {$dir eq "up" && $kind eq "m2"} { lappend below [list $net [expr {$x + [dict get $lo x0]}]] }
    }
    foreach t [dict get $hi terms] {
        lassign $t net x - dir kind
        if {$dir eq "down" && $kind eq "m2"} { lappend above [list $net [expr {$x + [dict get $hi x0]}]] }
    }
    set nets [dict create]
    foreach r [concat $below $above] { dict set nets [lindex $r 0] {0 0} }
    expr {![catch {lay::assign_tracks loop $nets $below $above}]}
}

# ---- the cell ---------------------------------------------------------------------------------------------------

proc loop::draw {{params {}}} {
    variable defaults
    variable P
    variable N
    variable used [dict create]
    variable cap_array
    set P [lay::begin loop $defaults $params]
    set N [lay::netlist_devices loop $cap_array]
    set pitch [dict get $P pitch]
    # the pins in the order of the netlist view's .subckt line
    set f [open [file join $::build_top cells loop loop.spice]]
    regexp -line {^\.subckt loop (.*)$} [read $f] -> pins
    close $f
    set pins [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $pins] *=*]

    set rows {}
    foreach r [rows] {
        lassign $r name orient rail items
        set b [row_build $name $orient $rail $items]
        dict set b name $name
        lappend rows $b
    }
    load loop
    # the loop capacitor: every XCL one unit of the array, all alike
    set c0 [dict get $N [lindex $cap_array 0]]
    foreach inst $cap_array {
        set c [dict get $N $inst]
        if {[dict get $c nets] ne [dict get $c0 nets] || [dict get $c par] ne [dict get $c0 par]} {
            error "loop: $inst differs from [lindex $cap_array 0]: the array needs equal units in parallel"
        }
        dict lappend used $inst 1
    }
    set nx [dict get $P cap_nx]
    set ny [dict get $P cap_ny]
    if {$nx * $ny != [llength $cap_array]} { error "loop: a $nx x $ny array is not [llength $cap_array] caps" }
    set arr [cap_array_dev [dict get $c0 par w] [dict get $c0 par l] $nx $ny]
    lassign [dict get $c0 nets] vtop vbot

    # every instance drawn once, split fets with all their fingers
    dict for {inst nd} $N {
        if {![dict exists $used $inst]} { error "loop: $inst of the netlist is not placed" }
        set k [tcl::mathop::+ {*}[dict get $used $inst]]
        set want [expr {[dict exists $nd par nf] ? [dict get $nd par nf] : 1}]
        if {$k != $want} { error "loop: $inst drawn with $k fingers/parts, netlist has $want" }
    }
    set nr [llength $rows]
    # rows centred on the widest, each moved sideways (from the bottom up) until the risers entering the channel
    # below it from both sides can be ordered on tracks; the stack spans xl..xr, the cap array stands right of it
    set wmax 0
    foreach b $rows { set wmax [expr {max($wmax, [dict get $b width])}] }
    for {set i 0} {$i < $nr} {incr i} {
        set b [lindex $rows $i]
        set xc [expr {(($wmax - [dict get $b width]) / 2) / 2 * 2}]
        set found 0
        foreach dx {0 20 -20 40 -40 60 -60 80 -80 100 -100 120 -120 140 -140 160 -160 180 -180 200 -200} {
            dict set b x0 [expr {$xc + $dx}]
            if {$i == 0 || [orderable [lindex $rows [expr {$i - 1}]] $b]} { set found 1; break }
        }
        if {!$found} { error "loop: row [dict get $b name]: no sideways shift orders the risers below it" }
        lset rows $i $b
    }
    set xl [expr {[tcl::mathfunc::min {*}[lmap b $rows {dict get $b x0}]] - [dict get $P margin]}]
    set xr [expr {[tcl::mathfunc::max {*}[lmap b $rows {expr {[dict get $b x0] + [dict get $b width]}}]] \
                  + [dict get $P margin]}]
    lassign [dict get $arr bbox] ax1 ay1 ax2 ay2
    set arr_x [expr {$xr + [dict get $P cap_gap]}]
    set arr_right [expr {$arr_x + $ax2 - $ax1}]
    set arr_stubs {}
    foreach s [dict get $arr stubs] {
        lassign $s plate x yb
        set net [expr {$plate eq "top" ? $vtop : $vbot}]
        lappend arr_stubs [list $net [expr {$x - $ax1 + $arr_x}] [expr {$yb - $ay1}]]
    }

    # risers per channel c (c between rows c-1 and c): {net x yrel kind row}
    set risers [lay::channel_risers $rows $pins [lmap s $arr_stubs {lindex $s 0}]]
    # the array's stubs come down into C0 (row -1: placed apart below)
    foreach s $arr_stubs {
        lassign $s net x yrel
        dict with risers 0 { lappend above [list $net $x $yrel m4 -1] }
    }
    set chans [lay::net_channels $risers]
    foreach n $pins { if {![dict exists $chans $n]} { error "loop: pin $n has no terminal" } }

    # trunks on metal4: one column per net in more than one channel, inside the stack, off the metal4 drops
    set trunk [lay::trunk_columns loop $risers $chans $xl $xr $pitch $xr]

    # pins: in the lowest channel of their net, carried to the left edge
    set pinchan [dict create]
    foreach n $pins { dict set pinchan $n [lindex [dict get $chans $n] 0] }

    # tracks per channel
    set tracks [dict create]
    set ntr [dict create]
    dict for {c rs} $risers {
        set iv [lay::riser_spans $rs]
        set xmax [expr {$c == 0 ? $arr_right : $xr}]
        dict for {n ab} $iv {
            lassign $ab a b
            if {[dict exists $trunk $n]} {
                set a [expr {min($a, [dict get $trunk $n])}]
                set b [expr {max($b, [dict get $trunk $n])}]
            }
            if {[dict exists $pinchan $n] && [dict get $pinchan $n] == $c} { set a $xl }
            set a [expr {max($xl, $a - 45)}]
            set b [expr {min($xmax, max($b + 45, $a + 160))}]
            dict set iv $n [list $a $b]
        }
        set tk [lay::channel_tracks loop $iv $rs]
        dict set tracks $c [dict create iv $iv tk $tk]
        dict set ntr $c [lay::track_count $tk]
    }

    # vertical placement: channel, row, channel, ...
    set y 0
    set ybase [dict create]
    set rowy {}
    for {set c 0} {$c <= $nr} {incr c} {
        set n [dict get $ntr $c]
        set h [expr {$n ? 240 + ($n - 1) * $pitch : 0}]
        if {$c > 0 && $c < $nr && $h < [dict get $P chan_min]} { set h [dict get $P chan_min] }
        dict set ybase $c [expr {$y + 120}]
        incr y $h
        if {$c < $nr} {
            lappend rowy $y
            incr y [dict get [lindex $rows $c] height]
        }
    }
    set ytop $y
    lay::report_rows loop $rows $rowy $ntr

    # rows
    for {set i 0} {$i < $nr} {incr i} {
        set b [lindex $rows $i]
        lay::emit [dict get $b ops] [dict get $b x0] [lindex $rowy $i]
    }

    # the cap array: its metal3 cap_lift above C0's top track, its stubs down onto their tracks
    set ytrk0 [expr {[dict get $ybase 0] + ([dict get $ntr 0] - 1) * $pitch}]
    set arr_y [expr {$ytrk0 + 33 + [dict get $P cap_lift]}]
    lay::place XCL $arr $arr_x $arr_y
    set arr_top [expr {$arr_y + $ay2 - $ay1}]

    # risers and tracks; the via2 landings of one track that come close are painted as one via area; trunks.
    # The array's stubs (row -1) start from the array.
    set rowat [dict create -1 $arr_y]
    for {set i 0} {$i < $nr} {incr i} { dict set rowat $i [lindex $rowy $i] }
    lay::draw_channels $risers $tracks $trunk $chans $ybase $rowat $pitch

    set index 0
    foreach n $pins {
        set c [dict get $pinchan $n]
        set yt [expr {[dict get $ybase $c] + [dict get $tracks $c tk $n] * $pitch}]
        lay::pin $n [incr index] metal3 $xl [expr {$yt - 33}] [expr {$xl + 84}] [expr {$yt + 33}]
    }
    puts [format "loop: stack %.2f x %.2f um, cap array %.2f x %.2f um at x %.2f" [expr {($xr - $xl) / 200.0}] \
              [expr {$ytop / 200.0}] [expr {($ax2 - $ax1) / 200.0}] [expr {($ay2 - $ay1) / 200.0}] \
              [expr {$arr_x / 200.0}]]
}
