# Deliberate test bug: two nets of the squarer's instance swapped in the detector's reference netlist (vcm and ib2).
# The squarer's line XS in the detector's subcircuit takes ib2 on its common-mode input vcm and vcm on its bias
# input ib. The layout is untouched; LVS must fail.
fault det_lvs_ports {dir} {
    faults::netlist_edit [file join $dir netlist detector.spice] detector {
        {XS {if {[lrange $words 5 6] ne {vcm ib2}} {error "XS does not have vcm ib2 as its 5th and 6th nets"}
             lreplace $words 5 6 [lindex $words 6] [lindex $words 5]}}
    }
    dict create cell detector gates lvs
}
