# Deliberate test bug: the detector's loop capacitor opened (the six MiM caps' vc plate on a net of its own).
# XCL0..XCL5 join vc to cz, the node R_Z (XRZ) returns to vss; with their vc plate moved to a net of their own, caps
# and R_Z hang off Vc, which keeps only the capacitance of its wiring and of the devices on it: no integrator, the
# loop neither settles nor filters.
fault loop_cap_open {dir} {
    set edits {}
    for {set k 0} {$k < 6} {incr k} {
        lappend edits [list XCL$k {if {[lindex $words 1] ne "vc"} {error "[lindex $words 0] has no plate on vc"}; lreplace $words 1 1 cap_open}]
    }
    faults::netlist_edit [file join $dir netlist detector.spice] loop $edits
    dict create cell detector gates {spec:settle_en spec:ripple}
}
