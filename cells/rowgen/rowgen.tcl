# rowgen: a flat cell drawn as rows of abutted kit gencells with metal3 routing channels between them, metal4
# trunks joining a net's channels, and pins on the left and right edges. A library, not a cell (no schematic): a
# block's generator (cells/bias/bias.tcl, cells/mux/mux.tcl) gives its rows, pins and defaults and calls
# rowgen::draw. Needs the lay:: helpers of flow/magic_build.tcl.
#
# The cell is flat: every device is a kit gencell placed in the cell itself, so LVS compares one level. Devices,
# nets and sizes come from the cell's netlist view (lay::netlist_devices); the rows only say where each instance
# goes, and every instance of the netlist must be drawn exactly once (all its fingers).
#
# Rows, bottom up, each a dict:
#   name    the row's name (reports, pin_below)
#   orient  up: gates up, rail below; down: gates down, rail above
#   rail    the net of the row's rail (metal1 on the guard rows of the rail side), or ""
#   ring    1: the first row inside the P+ substrate ring (lay::ring), 2: the last, 3: the one row inside; 0: none
#   well    none; row: one nwell under the whole row (a pfet row); first: an nwell over the first device only
#           (a pfet in a well of its own, its well on the row's rail, beside devices that need none)
#   lift    extra space (internal units) under the row: MiM caps keep 1.34 um from metal3 of other nets (capm.11)
#   items   the devices, left to right:
#     {fet INST ?part P? ?fingers K? ?flip 1? ?sdir up|down? ?up NETS? ?down NETS?}: K of the instance's fingers in
#          one cell (two cells of one instance carry parts a and b); strips alternate source, drain from the left
#          (drain first with flip); sdir: where the non-rail strips leave (default: the gate side); the strips of
#          NETS leave up or down whatever sdir says (a series fet with both strips off the rail: one strip away
#          from the gate side leaves its gate via room between the strips).
#     {res INST}: split into equal strips of at most seg um in series, oriented so that neighbours share a head;
#          longer than seg: one folded (snake) device.
#     {cap INST}: a MiM cap; both plates reach down on metal4, and no trunk crosses it.
#
# Routing: every terminal leaves its device on a metal2 riser (via1 on the strip, gate bar or resistor head) into
# the channel above or below its row, where each net has a metal3 track (nets with disjoint spans share a track; a
# riser from below lands lower than a riser from above at the same x). A net in several channels joins its tracks
# with one metal4 trunk. A pin is its net's track carried to the left or right edge on metal3, in the lowest channel
# of the net (or, for a net of pin_below, in the channel under the named row).
#
# Generated device cells are saved as <cell>_<tag>_<crc> (lay::short_dev), tag n p r r0p35 ... cap.

namespace eval rowgen {
    # seg: longest resistor strip (um); pitch: track pitch; ring_gap: ring centre line to the devices inside;
    # chan_min: least inner channel; tap_step: least distance of the rail taps; pin_below: pin net -> row name;
    # port_order: the pins in the order of their port indices (the symbol's), when not pins_left then pins_right
    # (internal units but seg)
    variable defaults {
        seg      24.0
        pitch    130
        ring_gap 120
        chan_min 300
        tap_step 3000
        pin_below {}
        port_order {}
    }
    # the defaults of a row dict
    variable row_defaults {rail "" ring 0 well none lift 0}
    # of the cell being drawn: its name, parameters, netlist devices, and instance -> fingers drawn
    variable cell
    variable P
    variable N
    variable used
}

# ---- one row, in row coordinates (x from 0, y from the row's bottom) ------------------------------------------
# Collects drawing ops {place inst dev x y} {rect layer x1 y1 x2 y2} {via1 x y m1 m2} and terminals
# {net x y dir kind}: kind m2 (a via1 is drawn, the riser starts at x y) or m4 (a metal4 stub starts there).
# Returns dict ops terms width height caps (caps: the x extent {x1 x2} of each MiM cap in the row).

proc rowgen::row_build {row} {
    variable P
    variable N
    variable used
    variable cell
    set orient [dict get $row orient]
    set rail [dict get $row rail]
    set seg [dict get $P seg]
    # expand: resistors into strips, gates/strips per fet; gencell parameters without side contacts first
    set devs {}
    set prevb ""
    set prevt ""
    foreach it [dict get $row items] {
        set kind [lindex $it 0]
        set inst [lindex $it 1]
        set opt [dict merge {part "" fingers 0 flip 0 sdir "" up {} down {}} [lrange $it 2 end]]
        if {![dict exists $N $inst]} { error "$cell: $inst is not in the netlist" }
        set nd [dict get $N $inst]
        set nets [dict get $nd nets]
        set np [dict get $nd par]
        switch -- $kind {
            fet {
                lassign $nets dn gn sn
                set nf [dict get $np nf]
                set k [expr {[dict get $opt fingers] ? [dict get $opt fingers] : $nf}]
                set w [expr {[dict get $np w] / double($nf)}]
                dict lappend used $inst $k
                set strips {}
                for {set i 0} {$i <= $k} {incr i} {
                    lappend strips [expr {($i + [dict get $opt flip]) % 2 ? $dn : $sn}]
                }
                set gside [expr {$orient eq "up" ? "up" : "down"}]
                set sdir [dict get $opt sdir]
                if {$sdir eq ""} { set sdir $gside }
                set par [list w [format %g $w] l [dict get $np l] nf $k]
                set par [dict merge $par [expr {$gside eq "up" ? {topc 1 botc 0} : {topc 0 botc 1}}]]
                lappend devs [dict create kind fet inst $inst[dict get $opt part] gen [dict get $nd model] \
                                  par $par strips $strips gates $gn sdir $sdir gside $gside \
                                  up [dict get $opt up] down [dict get $opt down]]
            }
            res {
                lassign $nets a z
                dict lappend used $inst 1
                set len [dict get $np l]
                set n [expr {int(ceil($len / $seg - 1e-9))}]
                if {$n == 1} {
                    # a plain strip: the head shared with the left neighbour on the same side as the neighbour's
                    if {$a eq $prevt || $z eq $prevb} { set pair [list $z $a] } else { set pair [list $a $z] }
                    set par [list l [format %g $len]]
                    lassign $pair prevb prevt
                } else {
                    # one device folded into n segments (kit snake geometry), so that it stays one device for
                    # LVS and for the PEX device count; the bends make it extract 4.29 - 0.13 n um shorter than
                    # n times the segment (measured on res_high_po_0p35, n = 2..4)
                    set lseg [expr {round(($len + 4.29 - 0.13 * $n) / $n * 200) / 200.0}]
                    set par [list l [format %g $lseg] nx $n snake 1]
                    if {$z eq $prevt || $z eq $prevb} { set pair [list $z $a] } else { set pair [list $a $z] }
                    # the right head is at the bottom for an even n
                    if {$n % 2} { set prevb [lindex $pair 0]; set prevt [lindex $pair 1] } else {
                        set prevb [lindex $pair 1]; set prevt [lindex $pair 0] }
                }
                lappend devs [dict create kind res inst $inst gen [dict get $nd model] par $par nets $pair \
                                  snake [expr {$n > 1}]]
            }
            cap {
                dict lappend used $inst 1
                lappend devs [dict create kind cap inst $inst w [dict get $np w] l [dict get $np l] nets $nets]
            }
            default { error "$cell: row [dict get $row name]: unknown item kind '$kind' ($it)" }
        }
    }
    # heights, then side contacts dropped where a taller neighbour abuts (their guard columns would only
    # partly overlap)
    set hs {}
    foreach d $devs {
        if {[dict get $d kind] eq "cap"} { lappend hs -1; continue }
        lappend hs [lay::height [gen_dev $d {}]]
    }
    set ops {}
    set terms {}
    set caps {}
    set x 0
    set H [tcl::mathfunc::max {*}$hs]
    set geo {}
    for {set i 0} {$i < [llength $devs]} {incr i} {
        set d [lindex $devs $i]
        set h [lindex $hs $i]
        if {[dict get $d kind] eq "cap"} {
            lassign [cap_dev $d] dev capinfo
            set bw [lay::width $dev]
            # a cap's metal3 reaches 1.46 um past its bbox on the right: 1.34 um from the next capm (capm.11)
            if {$i > 0} { incr x 600 }
            lappend ops [list place [dict get $d inst] $dev $x 0]
            lappend terms {*}[lay::cap_terms $dev $capinfo [dict get $d nets] $x 0]
            lappend caps [list $x [expr {$x + $bw}]]
            set H [expr {max($H, [lay::height $dev])}]
            incr x $bw
            lappend geo {}
            continue
        }
        set dev [gen_dev $d [lay::side_contacts $hs $i]]
        set y [expr {$orient eq "up" ? 0 : $H - $h}]
        lappend ops [list place [dict get $d inst] $dev $x $y]
        lappend geo [lay::placed $dev $x $y]
        incr x [lay::width $dev]
    }
    set width $x

    # rail: metal1 on the guard rows of the rail side, mcon over the li of the abutted devices
    set railY [expr {$orient eq "up" ? 0 : $H}]
    for {set i 0} {$i < [llength $devs]} {incr i} {
        set d [lindex $devs $i]
        set g [lindex $geo $i]
        switch -- [dict get $d kind] {
            fet { lassign [fet_wire $d $g $rail $railY] o t }
            res { lassign [res_heads $d $g] o t }
            default { set o {}; set t {} }
        }
        lappend ops {*}$o
        lappend terms {*}$t
    }
    # resistor heads of one net side by side at one height: joined on metal1, one terminal left
    lassign [join_heads $terms] o terms
    lappend ops {*}$o
    if {$rail ne ""} {
        # the rail spans the row's fets and resistors (a cap has no geometry entry)
        set drawn [lsearch -all -inline -not -exact $geo {}]
        set x1 [lindex [dict get [lindex $drawn 0] bbox] 0]
        set x2 [lindex [dict get [lindex $drawn end] bbox] 2]
        lappend ops [list rect mcon [expr {$x1 + 40}] [expr {$railY - 17}] [expr {$x2 - 40}] [expr {$railY + 17}]]
        lappend ops [list rect metal1 $x1 [expr {$railY - 23}] $x2 [expr {$railY + 23}]]
        # rail taps at device boundaries clear of the risers leaving on the same side
        set tdir [expr {$orient eq "up" ? "down" : "up"}]
        lassign [lay::rail_taps $drawn $terms $rail $railY $tdir [dict get $P tap_step] $x2] o t
        lappend ops {*}$o
        lappend terms {*}$t
    }
    switch -- [dict get $row well] {
        row {
            lappend ops [list rect nwell 0 0 $width $H]
        }
        first {
            lassign [dict get [lindex $geo 0] bbox] a b c e
            lappend ops [list rect nwell $a $b $c $e]
        }
        none {}
        default { error "$cell: row [dict get $row name]: unknown well mode '[dict get $row well]'" }
    }
    return [dict create ops $ops terms $terms width $width height $H caps $caps]
}

# Generate a device (fet or resistor strip) with the extra gencell parameters.
# The generated cells get short names of their own (rename_dev).
proc rowgen::gen_dev {d extra} {
    if {[dict exists $d snake] && [dict get $d snake]} { return [snake_dev $d $extra] }
    set dev [lay::gen [dict get $d gen] {*}[dict get $d par] {*}$extra]
    return [rename_dev $dev [string map {sky130_fd_pr__ "" nfet_01v8 n pfet_01v8 p res_high_po_ r} [dict get $d gen]]]
}

# A generated cell under its short name <cell>_<tag>_<crc> (lay::short_dev).
proc rowgen::rename_dev {dev tag} {
    variable cell
    return [lay::short_dev $dev $cell $tag]
}

# A folded high-po resistor. The kit draws its heads as bare poly contacts (no mcon, no metal1): their metal1
# comes from res_heads; "tall" gives each head's metal1 strip as for the plain strips.
proc rowgen::snake_dev {d extra} {
    variable cell
    variable snakecache
    set key [list $cell [dict get $d gen] [dict get $d par] $extra]
    if {[info exists snakecache($key)]} { return $snakecache($key) }
    set dev [lay::snake_res $cell [dict get $d gen] {*}[dict get $d par] {*}$extra]
    set snakecache($key) [rename_dev $dev r]
    return $snakecache($key)
}

# A MiM cap; returns the cell geometry and {x y} where the top plate and the bottom plate's metal4 strap end
# at the bottom (cell coordinates).
proc rowgen::cap_dev {d} {
    variable cell
    variable capcache
    set key [list $cell [dict get $d w] [dict get $d l]]
    if {[info exists capcache($key)]} { return $capcache($key) }
    set name [lay::make sky130_fd_pr__cap_mim_m3_1 w [dict get $d w] l [dict get $d l]]
    set shapes [lay::mag_shapes $name]
    lassign [lindex [lay::layer_rects $shapes mimcapcontact] end] a b c e
    lassign [lindex [lay::layer_rects $shapes via3] end] f g h k
    # the bottom plate's metal4 strap ends 16 below its via3
    set info [list [expr {($a + $c) / 2}] $b [expr {($f + $h) / 2}] [expr {$g - 16}]]
    set dev [rename_dev [dict create name $name bbox [dict get $shapes bbox] tall {} wide {}] cap]
    set capcache($key) [list $dev $info]
    return $capcache($key)
}

# Wire one fet: rail strips onto the rail on metal1, the others and the gates to via1 + riser terminals.
proc rowgen::fet_wire {d g rail railY} {
    variable cell
    set tall [dict get $g tall]
    set gside [dict get $d gside]
    lassign [lay::strip_terms $cell [dict get $d inst] $g [dict get $d strips] $rail $railY [dict get $d sdir] $gside \
                 [dict get $d up] [dict get $d down]] ops terms risers
    set pads [lay::gate_pads $cell [dict get $d inst] $g $gside]
    set gates [dict get $d gates]
    set xs0 [lindex $tall 0 0]
    set xs1 [lindex $tall end 0]
    if {[llength $gates] == 1} {
        # one bar over the pads; its via where no riser of a strip passes
        lassign [lay::gate_via $cell [dict get $d inst] $pads $xs0 $xs1 $risers] o xg yc
        lappend ops {*}$o
        lappend terms [list $gates $xg $yc $gside m2]
    } else {
        # one via per finger, moved 0.05 um off the strips so its metal1 keeps clear of them
        if {[llength $gates] != [llength $pads]} { error "$cell: [dict get $d inst] gates vs pads" }
        foreach p $pads net $gates {
            lassign $p a b c e
            set xc [expr {($a + $b) / 2}]
            set yc [expr {($c + $e) / 2 + ($gside eq "up" ? 10 : -10)}]
            lappend ops [list via1 $xc $yc v v]
            lappend terms [list $net $xc $yc $gside m2]
        }
    }
    return [list $ops $terms]
}

# Resistor strip heads: the bottom head's net leaves downwards, the top head's upwards.
proc rowgen::res_heads {d g} {
    set terms {}
    lassign [dict get $g bbox] - by1 - by2
    if {[dict get $d snake]} {
        # folded: nets on the heads left to right
        set heads [lsort -integer -index 0 [dict get $g tall]]
    } else {
        set heads [lsort -integer -index 1 [dict get $g tall]]
    }
    set ops {}
    foreach h $heads net [dict get $d nets] {
        lassign $h xc y1 y2
        set yc [expr {($y1 + $y2) / 2}]
        if {[dict get $d snake]} {
            # mcon strip inside the poly contact, metal1 over it
            lappend ops [list rect mcon [expr {$xc - 17}] [expr {$y1 + 12}] [expr {$xc + 17}] [expr {$y2 - 12}]]
            lappend ops [list rect metal1 [expr {$xc - 23}] $y1 [expr {$xc + 23}] $y2]
        }
        set dir [expr {2 * $yc > $by1 + $by2 ? "up" : "down"}]
        lappend terms [list $net $xc $yc $dir head [list $y1 $y2]]
    }
    return [list $ops $terms]
}

# Heads of one net next to each other at one height: a metal1 bar; the group keeps one terminal.
proc rowgen::join_heads {terms} {
    set ops {}
    set out {}
    set heads {}
    foreach t $terms {
        if {[lindex $t 4] eq "head"} { lappend heads $t } else { lappend out $t }
    }
    set heads [lsort -integer -index 1 $heads]
    for {set i 0} {$i < [llength $heads]} {incr i} {
        lassign [lindex $heads $i] net xc yc dir - yr
        # the next head to the right on the same side
        set u {}
        for {set j [expr {$i + 1}]} {$j < [llength $heads]} {incr j} {
            if {[lindex $heads $j 3] eq $dir} { set u [lindex $heads $j]; break }
        }
        if {$u ne "" && [lindex $u 0] eq $net && [lindex $u 5] eq $yr} {
            # joined: the right head carries the group's terminal
            lappend ops [list rect metal1 $xc [lindex $yr 0] [lindex $u 1] [lindex $yr 1]]
            continue
        }
        lappend ops [list via1 $xc $yc v v]
        lappend out [list $net $xc $yc $dir m2]
    }
    return [list $ops $out]
}

# The rows the resistor ring encloses: {first last} (the rows marked ring 1 and ring 2, or the one marked 3), -1
# where none is marked.
proc rowgen::ring_rows {rows} {
    set r1 -1
    set r2 -1
    set i 0
    foreach row $rows {
        set k [dict get $row ring]
        if {$k in {1 3}} { set r1 $i }
        if {$k in {2 3}} { set r2 $i }
        incr i
    }
    return [list $r1 $r2]
}

# ---- the cell ---------------------------------------------------------------------------------------------------
# Draw cell `name` from its rows (bottom up, the row dicts above) with pins_left / pins_right (in the symbol's port
# order, left first) on the edges; parameters: rowgen's defaults, then the cell's defaults, then params. devices:
# the cell's netlist devices (lay::netlist_devices), read from its netlist view when not given. Returns a dict of
# the drawing: rows (the built rows with x0 y), ybase, tracks (channel -> {iv tk}), trunk, chans, pinchan,
# xl xr (the edges), so that a generator can add to the cell (labels, straps) where the library put things.
proc rowgen::draw {name cell_defaults params rows pins_left pins_right {devices ""}} {
    variable defaults
    variable row_defaults
    variable cell $name
    variable P
    variable N
    variable used [dict create]
    set P [lay::begin $cell [dict merge $defaults $cell_defaults] $params]
    set N [expr {$devices eq "" ? [lay::netlist_devices $cell] : $devices}]
    set pitch [dict get $P pitch]
    set rg [dict get $P ring_gap]

    set built {}
    foreach r $rows {
        set r [dict merge $row_defaults $r]
        set b [row_build $r]
        dict set b name [dict get $r name]
        dict set b ring [dict get $r ring]
        dict set b lift [dict get $r lift]
        lappend built $b
    }
    set rows $built
    # every instance drawn once, split fets with all their fingers
    dict for {inst nd} $N {
        if {![dict exists $used $inst]} { error "$cell: $inst of the netlist is not placed" }
        set k [tcl::mathop::+ {*}[dict get $used $inst]]
        set want [expr {[dict exists $nd par nf] ? [dict get $nd par nf] : 1}]
        if {$k != $want} { error "$cell: $inst drawn with $k fingers/parts, netlist has $want" }
    }
    load $cell
    set nr [llength $rows]
    # rows centred on the widest; ring rows leave room for the ring and its margins
    set wmax 0
    foreach b $rows { set wmax [expr {max($wmax, [dict get $b width])}] }
    set xl [expr {-$rg - 300}]
    set xr [expr {$wmax + $rg + 300}]
    for {set i 0} {$i < $nr} {incr i} {
        set b [lindex $rows $i]
        dict set b x0 [expr {(($wmax - [dict get $b width]) / 2) / 2 * 2}]
        lset rows $i $b
    }

    # net -> channels; risers per channel
    set pin_side [dict create]
    foreach n $pins_left { dict set pin_side $n left }
    foreach n $pins_right { dict set pin_side $n right }
    set risers [lay::channel_risers $rows [dict keys $pin_side]]
    # channels of each net
    set chans [lay::net_channels $risers]

    # trunks on metal4: one column per net that uses more than one channel, off the cap stubs;
    # no trunk crosses the caps (their top plates are on metal4)
    set keepout {}
    for {set i 0} {$i < $nr} {incr i} {
        set b [lindex $rows $i]
        foreach cx [dict get $b caps] {
            lassign $cx c1 c2
            lappend keepout [list [expr {[dict get $b x0] + $c1}] [expr {[dict get $b x0] + $c2}] $i]
        }
    }
    set trunk [lay::trunk_columns $cell $risers $chans $xl $xr $pitch "" $keepout]

    # pins: in the lowest channel of their net
    set pinchan [dict create]
    dict for {n side} $pin_side {
        if {![dict exists $chans $n]} { error "$cell: pin $n has no terminal" }
        dict set pinchan $n [lindex [dict get $chans $n] 0]
        # a pin named in pin_below leaves from the channel under that row instead
        if {[dict exists $P pin_below $n]} {
            set want [lsearch -exact [lmap b $rows {dict get $b name}] [dict get $P pin_below $n]]
            if {$want < 0 || $want ni [dict get $chans $n]} {
                error "$cell: pin $n has no track under row [dict get $P pin_below $n]"
            }
            dict set pinchan $n $want
        }
    }

    # tracks per channel
    set tracks [dict create]
    set ntr [dict create]
    dict for {c rs} $risers {
        set iv [lay::riser_spans $rs]
        dict for {n ab} $iv {
            lassign $ab a b
            if {[dict exists $trunk $n]} {
                set a [expr {min($a, [dict get $trunk $n])}]
                set b [expr {max($b, [dict get $trunk $n])}]
            }
            if {[dict exists $pinchan $n] && [dict get $pinchan $n] == $c} {
                if {[dict get $pin_side $n] eq "left"} { set a $xl } else { set b $xr }
            }
            set a [expr {$a - 45}]
            set b [expr {max($b + 45, $a + 160)}]
            if {$a < $xl} { set a $xl }
            if {$b > $xr} { set b $xr; set a [expr {min($a, $b - 160)}] }
            dict set iv $n [list $a $b]
        }
        set tk [lay::channel_tracks $cell $iv $rs]
        dict set tracks $c [dict create iv $iv tk $tk]
        dict set ntr $c [lay::track_count $tk]
    }

    # vertical placement
    set y 0
    set ybase [dict create]
    set rowy {}
    for {set c 0} {$c <= $nr} {incr c} {
        set n [dict get $ntr $c]
        set inner [expr {$c > 0 && $c < $nr}]
        set h [expr {$n ? 240 + ($n - 1) * $pitch : 0}]
        if {$inner && $h < [dict get $P chan_min]} { set h [dict get $P chan_min] }
        # ring sides sit in the channel: keep them clear of the tracks
        set below_ring [expr {$c > 0 && [dict get [lindex $rows [expr {$c - 1}]] ring] in {2 3}}]
        set above_ring [expr {$c < $nr && [dict get [lindex $rows $c] ring] in {1 3}}]
        if {$below_ring} { incr y [expr {$rg + 200}] }
        dict set ybase $c [expr {$y + 120}]
        incr y $h
        if {$above_ring} { incr y [expr {$rg + 200}] }
        if {$c < $nr} {
            incr y [dict get [lindex $rows $c] lift]
            lappend rowy $y
            incr y [dict get [lindex $rows $c] height]
        }
    }

    lay::report_rows $cell $rows $rowy $ntr
    # draw rows
    for {set i 0} {$i < $nr} {incr i} {
        set b [lindex $rows $i]
        lay::emit [dict get $b ops] [dict get $b x0] [lindex $rowy $i]
    }
    # ring around the resistor rows (ring 1: first row inside, 2: last)
    lassign [ring_rows $rows] r1 r2
    if {$r1 >= 0} {
        set bx1 1000000
        set bx2 -1000000
        for {set i $r1} {$i <= $r2} {incr i} {
            set b [lindex $rows $i]
            set bx1 [expr {min($bx1, [dict get $b x0])}]
            set bx2 [expr {max($bx2, [dict get $b x0] + [dict get $b width])}]
        }
        set rx1 [expr {$bx1 - $rg}]
        set rx2 [expr {$bx2 + $rg}]
        set ry1 [expr {[lindex $rowy $r1] - $rg}]
        set ry2 [expr {[lindex $rowy $r2] + [dict get [lindex $rows $r2] height] + $rg}]
        lay::ring $rx1 $ry1 $rx2 $ry2
        # the rails of the rows inside run out onto the ring's left side
        for {set i $r1} {$i <= $r2} {incr i} {
            set yr [lindex $rowy $i]
            lay::rect metal1 $rx1 [expr {$yr - 23}] [expr {[dict get [lindex $rows $i] x0] + 40}] [expr {$yr + 23}]
        }
    }

    # risers and tracks; the via2 landings of one track that come close are painted as one via area; trunks
    set rowat [dict create]
    for {set i 0} {$i < $nr} {incr i} { dict set rowat $i [lindex $rowy $i] }
    lay::draw_channels $risers $tracks $trunk $chans $ybase $rowat $pitch

    # port indices in the symbol's order, so that an extracted .subckt lists the pins as the schematic does
    set order [concat $pins_left $pins_right]
    if {[llength [dict get $P port_order]]} {
        if {[lsort [dict get $P port_order]] ne [lsort $order]} {
            error "$cell: port_order {[dict get $P port_order]} is not the pins {$order}"
        }
        set order [dict get $P port_order]
    }
    foreach n [concat $pins_left $pins_right] {
        set index [expr {[lsearch -exact $order $n] + 1}]
        set c [dict get $pinchan $n]
        set yt [expr {[dict get $ybase $c] + [dict get $tracks $c tk $n] * $pitch}]
        if {[dict get $pin_side $n] eq "left"} {
            lay::pin $n $index metal3 $xl [expr {$yt - 33}] [expr {$xl + 84}] [expr {$yt + 33}]
        } else {
            lay::pin $n $index metal3 [expr {$xr - 84}] [expr {$yt - 33}] $xr [expr {$yt + 33}]
        }
    }
    for {set i 0} {$i < $nr} {incr i} {
        set b [lindex $rows $i]
        dict set b y [lindex $rowy $i]
        lset rows $i $b
    }
    return [dict create rows $rows ybase $ybase tracks $tracks trunk $trunk chans $chans pinchan $pinchan \
                xl $xl xr $xr pitch $pitch]
}

# A plain label (no port) on net's metal3 track in its lowest channel (info: rowgen::draw's result), so that the
# extracted views keep the net's name for an internal node a bench reaches by name. The label sits at the middle
# of the track's span.
proc rowgen::label_net {info net} {
    variable cell
    if {![dict exists $info chans $net]} { error "$cell: no track of $net to label" }
    set c [lindex [dict get $info chans $net] 0]
    set yt [expr {[dict get $info ybase $c] + [dict get $info tracks $c tk $net] * [dict get $info pitch]}]
    lassign [dict get $info tracks $c iv $net] a b
    set xm [expr {($a + $b) / 2}]
    box values [expr {$xm - 33}] [expr {$yt - 33}] [expr {$xm + 33}] [expr {$yt + 33}]
    label $net c metal3
}
