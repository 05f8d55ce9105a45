# bias: reference V_x, VR string, Vref DAC with its switch tree, vcm buffer, start-up and enable
# (cells/bias/bias.sch). Drawn flat: every device is a kit gencell placed here, so LVS compares one level.
#
# Floor plan (bottom up; rows are full-width bands of abutted devices, channels between them):
#   C0  vdd
#   RP  digital pfets: inverters t0..t3 / en, enable pull-ups, start-up XMS2      gates up, vdd rail below
#   C1  t0..t3 t0b..t3b en enb su ...                                              (pins en t0..t3 left)
#   RN  DAC switch tree (pairs XS*_ka/kb share one nf=2 diffusion, in tree order), inverter nfets, XME2 XME4
#       XMS1; gates down, vss rail above, switch nodes up
#   C2  d0..d15, s*_*, vref (pin right), vss
#   +-- P+ substrate ring (vss) ------------------------------------------------------------------+
#   RD  res_high_po_0p35: XRD17_3..0 XRD16 .. XRD1 XRD0 | XR1 XR3 XRZ2 XRZ, heads shared in a serpentine;
#       resistors longer than seg um are one folded (snake) device each
#       then the summing network of V_x (issue 18): XRA_0..14 (vx0 to vm) XRB_5..0 (vm to q) XRG_0..6 (vm to vss)
#   C3  DAC top heads, VR bottom heads
#   RV  res_high_po_0p69 VR string XRV0..XRV22, identical strips abutted (no dummies: a dummy strip would
#       extract as a device the schematic does not have)
#   +---------------------------------------------------------------------------------------------+
#   C4  vr0..vr6 (pins right), ng vx0 vm ns ...
#   RA  analog nfets: XMB7 XMB1 | XMB2/3 ABBA | XMN2a XMN1 XMN2b (1:8 common centroid) | XMS3 |
#       XMA1/2 ABBA | XMT1; gates up, vss rail below
#   C5
#   RQ  analog pfets: XMB4 XMB5 XMB6 | XML1 XML2 | XMPA/B ABBA XMPX XMPQ | XMP(3) XMO0..3 XMP(3); gates up, vdd
#       rail below
#   C6  ib0..ib3 (pins right), pp top b2 cz bz
#   RC  the pfet diode XMPD of V_x in a well of its own (source and well at q, the row's rail; gate up), then the
#       MiM caps XCB XCC; both plates reach down on metal4; nothing is drawn under them
#
# Routing: every terminal leaves its device on a metal2 riser (via1 on the strip, gate bar or resistor head) into
# the channel above or below its row, where each net has a metal3 track (nets with disjoint spans share a track;
# a riser from below lands lower than a riser from above at the same x). A net in several channels joins its
# tracks with one metal4 trunk. Pins are their net's track carried to the left (supplies, digital) or right
# (analog outputs) edge on metal3, in the lowest channel of the net; vss in the channel under RA (pin_below): the
# core's nfets (RA), its resistors (RD) and the VR string (RV) then sit at even drops along vss (within 0.2 mV at
# tt in the detector's full extraction, against 0.7 mV with vss in the lowest channel), which V_x and the
# references would otherwise carry (det_reduce_vc_xcheck).
# A schematic nf=2 pair is drawn as two nf=1 cells where the layout interleaves it (netgen adds parallel
# fingers). Devices, nets and sizes are read from the netlist view bias.spice.
# The rows, channels, trunks and pins are drawn by the library cells/rowgen (rowgen::draw); this file says what goes
# in each row. Needs the lay:: helpers of flow/magic_build.tcl; build with `CELL=bias magic ... flow/magic_build.tcl`.

source [file join [file dirname [file normalize [info script]]] .. rowgen rowgen.tcl]

namespace eval bias {
    variable defaults {
        seg      24.0
        pitch    130
        ring_gap 120
        chan_min 300
        tap_step 3000
        pin_below {vss RA}
    }
    # pins: left edge (supplies, digital inputs) and right edge (analog outputs), in the symbol's port order
    variable pins_left  {vdd vss en t0 t1 t2 t3}
    variable pins_right {vr0 vr1 vr2 vr3 vr4 vr5 vr6 vmid vref vcm ib0 ib1 ib2 ib3}
}

# ---- row contents -------------------------------------------------------------------------------------------
# Devices, nets and sizes come from the netlist view cells/bias/bias.spice, so the layout follows the schematic;
# the rows below only say where each instance goes (the items {fet ...} {res ...} {cap ...} of cells/rowgen).
# Every instance of the netlist must be drawn exactly once.

proc bias::netlist {} {
    return [lay::netlist_devices bias]
}

proc bias::rows {} {
    set rp {}
    foreach inst {XT0p XT1p XT2p XT3p XI1p XME1 XME3 XME5 XMS2} { lappend rp [list fet $inst] }

    # switch tree in order, each node between its two children (position p: level = trailing zeros of p);
    # the a and b switches of a node side by side, their common node in the middle
    set rn {}
    for {set pos 1} {$pos < 16} {incr pos} {
        set level 0
        while {!(($pos >> $level) & 1)} { incr level }
        set k [expr {$pos >> ($level + 1)}]
        lappend rn [list fet XS${level}_${k}a sdir up] [list fet XS${level}_${k}b flip 1 sdir up]
    }
    foreach inst {XT0n XT1n XT2n XT3n XI1n} { lappend rn [list fet $inst sdir down] }
    lappend rn {fet XME2 sdir up} {fet XME4 sdir down} {fet XMS1 sdir up}

    # DAC string from its top down, then the other high-po resistors
    set rd {}
    foreach inst {XRD17_3 XRD17_2 XRD17_1 XRD17_0 XRD16 XRD15} { lappend rd [list res $inst] }
    for {set k 14} {$k >= 0} {incr k -1} { lappend rd [list res XRD$k] }
    foreach inst {XR1 XR3 XRZ2 XRZ} { lappend rd [list res $inst] }
    # the summing network of V_x (issue 18), each chain in order so that neighbours share their heads: R_a from vx0
    # up to vm, R_b from vm down to q, then R_g from vm to vss
    for {set k 0} {$k <= 14} {incr k} { lappend rd [list res XRA_$k] }
    for {set k 5} {$k >= 0} {incr k -1} { lappend rd [list res XRB_$k] }
    for {set k 0} {$k <= 6} {incr k} { lappend rd [list res XRG_$k] }
    set rv {}
    for {set k 0} {$k <= 22} {incr k} { lappend rv [list res XRV$k] }

    set ra {{fet XMB7} {fet XMB1}
        {fet XMB2 part a fingers 1} {fet XMB3 part a fingers 1} {fet XMB3 part b fingers 1 flip 1}
        {fet XMB2 part b fingers 1 flip 1}
        {fet XMN2 part a fingers 4} {fet XMN1} {fet XMN2 part b fingers 4} {fet XMS3}
        {fet XMA1 part a fingers 1} {fet XMA2 part a fingers 1} {fet XMA2 part b fingers 1 flip 1}
        {fet XMA1 part b fingers 1 flip 1} {fet XMT1}}
    set rq {{fet XMB4} {fet XMB5} {fet XMB6} {fet XML1} {fet XML2}
        {fet XMPA part a fingers 1} {fet XMPB part a fingers 1} {fet XMPB part b fingers 1 flip 1}
        {fet XMPA part b fingers 1 flip 1} {fet XMPX} {fet XMPQ}
        {fet XMP part a fingers 3} {fet XMO0} {fet XMO1} {fet XMO2} {fet XMO3} {fet XMP part b fingers 3 flip 1}}
    # the pfet diode of V_x (source and well at q, a well of its own, q its rail) beside the caps
    set rc {{fet XMPD} {cap XCB} {cap XCC}}

    # bottom up (rowgen's row dicts); the pfet rows in one well each; XMPD's well over its own cell, on q; the MiM
    # row lifted 1.5 um clear of the metal3 below (capm.11)
    return [list \
        [dict create name RP orient up rail vdd well row items $rp] \
        [dict create name RN orient down rail vss items $rn] \
        [dict create name RD orient up rail vss ring 1 items $rd] \
        [dict create name RV orient up rail vss ring 2 items $rv] \
        [dict create name RA orient up rail vss items $ra] \
        [dict create name RQ orient up rail vdd well row items $rq] \
        [dict create name RC orient up rail q well first lift 300 items $rc]]
}

# ---- the cell ---------------------------------------------------------------------------------------------------

proc bias::draw {{params {}}} {
    variable defaults
    variable pins_left
    variable pins_right
    rowgen::draw bias $defaults $params [rows] $pins_left $pins_right [netlist]
}
