# signoff.tcl of detector: the planted faults its benches must catch (flow/cells.tcl reads them; the commands are
# described there). Each edits the copy's schematic netlist of the detector (build/netlist/detector.spice, which holds
# every subcircuit) by instance name and fails loudly when the line it expects is not there; the gate is the spec row's
# bench at the row's first corner (tt) on that netlist.

proc edit {dir cell edits} { faults::netlist_edit [file join $dir netlist detector.spice] $cell $edits }

# I and Q shorted at the squarer: its Q inputs take the I channel's outputs. I^2 + I^2 is no constant for a
# quadrature tone: vsq carries a 2f line as large as its mean, and Vc ripples far beyond the ripple row.
fault iq_short {dir} {
    edit $dir detector {{XS {lreplace $words 3 4 oip oim}}}
    dict create cell detector gates {spec:ripple}
}

# The loop capacitor opened: the six MiM caps of the loop filter left hanging on a node of their own. Vc is then
# held by nothing but the transconductor's output through R_Z: no integrator, the loop neither settles nor filters.
fault loop_cap_open {dir} {
    set edits {}
    for {set k 0} {$k < 6} {incr k} { lappend edits [list XCL$k {lreplace $words 1 1 cap_open}] }
    edit $dir loop $edits
    dict create cell detector gates {spec:settle_en spec:ripple}
}

# The transconductor's inputs swapped (vsq on the Vref side and back): the loop runs the wrong way, Vc goes to a
# rail and the detector never settles.
fault gm_swap {dir} {
    edit $dir loop {{XPA {lreplace $words 2 2 gb}} {XPB2 {lreplace $words 2 2 ga}}}
    dict create cell detector gates {spec:settle_en}
}
