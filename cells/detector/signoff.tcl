# signoff.tcl of detector: its guard units and the planted faults its checks must catch (flow/cells.tcl reads them;
# the commands are described there). Each fault is planted by flow/faults.tcl in a copy of the built views under
# $dir and returns what must catch it. The netlist faults edit the copy's schematic netlist of the detector
# (build/netlist/detector.spice, which holds every subcircuit) by instance name and fail loudly when the line they
# expect is not there; a bench gate is the spec row's bench at the row's first corner (tt) on that netlist.

# In the flattened detector: the squarer's six Gilbert leaves in their closed P+ ring, each of the four ladders of
# the VGA in its own, and the bias's VR string in its own.
guard {sq_cell ladder_unit bias_r0p69_bb398b}

# The pex view of the detector leaves out the resistor networks of its supply nets (their capacitance kept): with
# them (13725 resistors on vss, most of them Magic's mesh of the p-substrate and the wells between the taps, 1877 on
# vdd, of 21666) a transient of the extracted detector took about five times as long as without. The full extraction
# stays beside it (build/pex/detector.full.spice), and tb_detector_reduce holds the one against the other
# (det_reduce_*_xcheck, docs/detector.md).
pex_lumped {vdd vss}

proc edit {dir cell edits} { faults::netlist_edit [file join $dir netlist detector.spice] $cell $edits }

# ---- layout faults: the detector's layout in the copy (both DRC decks, LVS, guard) ----------------------------

# Deliberate test bug: a spacing cut in one segment pair of the detector. The first segment pair (XP0) of the VGA's
# I half XHIP is moved onto a copy of vga_seg whose top metal1 bar has a bar of metal1 0.10 um above it (met1.2
# asks 0.14 um); the other 63 pairs keep the good cell. Both decks must flag it in the detector.
fault det_seg_spacing {dir} {
    faults::mag_variant $dir vga XHIP det_half
    faults::mag_variant $dir det_half XP0 det_seg
    faults::magic_edit $dir det_seg [faults::bar_above_top $dir det_seg] detector
    dict create cell detector gates {drc_magic drc_klayout}
}

# The longest metal3 rectangle of the detector's own routing whose middle lies within 0.1 um of y.
proc track_at {dir y} {
    set best {}
    foreach r [faults::mag_rects [file join $dir mag detector.mag] metal3] {
        lassign $r x0 y0 x1 y1
        if {abs(($y0 + $y1) / 2 - $y) > 20} continue
        if {![llength $best] || $x1 - $x0 > [lindex $best 2] - [lindex $best 0]} { set best $r }
    }
    if {![llength $best]} { error "detector: no metal3 track at y = [expr {$y * 0.005}] um" }
    return $best
}

# Deliberate test bug: vref and vmid shorted in the DC bundle. vref's track (its pin at the east edge) and the track
# one pitch (0.8 um) below it, vmid's, joined by a metal3 box 0.5 um wide in the middle of the span they share.
# LVS must see the loop's two references as one net.
fault det_route_short {dir} {
    lassign [dict get [faults::mag_labels [file join $dir mag detector.mag]] vref] layer x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2}]
    lassign [track_at $dir $y] ax0 ay0 ax1 ay1
    lassign [track_at $dir [expr {$y - 160}]] bx0 by0 bx1 by1
    set x [expr {(max($ax0, $bx0) + min($ax1, $bx1)) / 2}]
    faults::magic_edit $dir detector "[faults::box [expr {$x - 50}] $by0 [expr {$x + 50}] $ay1]\npaint metal3"
    dict create cell detector gates lvs
}

# Deliberate test bug: Vc opened on its way back to the conveyor. The longest piece of vc's track in the DC bundle
# (its pin at the east edge) cut across in its middle: the loop still drives the pin, the conveyor no longer sees
# Vc. LVS must see the open.
fault det_route_open {dir} {
    lassign [dict get [faults::mag_labels [file join $dir mag detector.mag]] vc] layer x0 y0 x1 y1
    lassign [track_at $dir [expr {($y0 + $y1) / 2}]] ax0 ay0 ax1 ay1
    set x [expr {($ax0 + $ax1) / 2}]
    faults::magic_edit $dir detector "[faults::box [expr {$x - 30}] [expr {$ay0 - 40}] [expr {$x + 30}] [expr {$ay1 + 40}]]
erase metal3"
    dict create cell detector gates lvs
}

# Deliberate test bug: the loop's tail fet XT1 drawn 1.05 % wider than the reference netlist says (netgen allows
# 1 % of the two values' mean: it reads 1.04 %). The layout is untouched, so only LVS can see it.
fault det_lvs_width {dir} {
    edit $dir loop {{XT1 {faults::scale_param $words W 1.0105}}}
    dict create cell detector gates lvs match {propert}
}

# Deliberate test bug: two ports of the squarer's subcircuit line in the detector's reference netlist swapped (vcm
# and ib2: the squarer's bias current on its common-mode input and back). The layout is untouched; LVS must fail.
fault det_lvs_ports {dir} {
    edit $dir detector {{XS {lreplace $words 5 6 [lindex $words 6] [lindex $words 5]}}}
    dict create cell detector gates lvs
}

# Deliberate test bug: the squarer's guard ring cut inside the detector: squarer_quad's own fault
# (squarer_guard_open) planted in the copy, and the detector's GDS written anew from it. The guard check of the
# flattened detector must find the sq_cell ring open.
fault det_squarer_guard_open {dir} {
    ::block::squarer_quad::plant_squarer_guard_open $dir
    faults::gds_rewrite $dir detector
    dict create cell detector gates guard match {sq_cell|open|no closed}
}

# Deliberate test bug: I and Q shorted at the squarer: its Q inputs take the I channel's outputs. I^2 + I^2 is no
# constant for a quadrature tone: vsq carries a 2f line as large as its mean, and Vc ripples far beyond the ripple
# row.
fault iq_short {dir} {
    edit $dir detector {{XS {lreplace $words 3 4 oip oim}}}
    dict create cell detector gates {spec:ripple}
}

# Deliberate test bug: the loop capacitor opened: the six MiM caps of the loop filter left hanging on a node of
# their own. Vc is then held by nothing but the transconductor's output through R_Z: no integrator, the loop
# neither settles nor filters.
fault loop_cap_open {dir} {
    set edits {}
    for {set k 0} {$k < 6} {incr k} { lappend edits [list XCL$k {lreplace $words 1 1 cap_open}] }
    edit $dir loop $edits
    dict create cell detector gates {spec:settle_en spec:ripple}
}

# Deliberate test bug: the transconductor's inputs swapped (vsq on the Vref side and back): the loop runs the wrong
# way, Vc goes to a rail and the detector never settles.
fault gm_swap {dir} {
    edit $dir loop {{XPA {lreplace $words 2 2 gb}} {XPB2 {lreplace $words 2 2 ga}}}
    dict create cell detector gates {spec:settle_en}
}

# Deliberate test bug: a ladder rung at the wrong ratio. The shunt rung of the fourth section (XU3) of every VGA half,
# drawn as two unit strips in series (2R), reduced to one (R): XRp1 ends on vcm, XRp2 hangs from it alone. Node t4
# then sees R || 2R = 2R/3 instead of R, so t4 = 0.4 t3 instead of 0.5 t3 (1.9 dB) and every later tap with it: a
# step in the log law where the conveyor hands the tail from t3 to t4. All four halves share vga_half, so I and Q
# stay alike and only the law moves. The best line of the +-1.5 dB range takes the step up as slope: at tt on the
# schematic (make faults, 2 dB steps) conformance 0.50 -> 0.48 dB (log_conformance 1.5 dB does not see it: a listed
# miss in spec/unbuilt.tsv), slope 13.62 -> 12.41 mV/dB (det_slope, 12.9 .. 15.7) and its variation 4.6 -> 13.1 %
# (slope_var, 10 %): the slope rows catch it.
fault det_tap_ratio {dir} {
    faults::netlist_variant [file join $dir netlist detector.spice] vga_half XU3 ladder_unit ladder_unit_det_tap_ratio \
        {{XRp1 {lreplace $words 2 2 vcm}}}
    dict create cell detector gates {spec:log_conformance spec:slope_var spec:det_slope}
}
