# Deliberate test bug: the loop's tail fet XT1 in the detector's reference netlist 1.05 % wider than drawn.
# The reference netlist (the copy's build/netlist/detector.spice) gives XT1 W = 7 x 1.0105 where the layout draws 7:
# netgen allows 1 % of the two values' mean and reads 1.04 %. The layout is untouched, so only LVS can see it, as a
# property error.
fault det_lvs_width {dir} {
    faults::netlist_edit [file join $dir netlist detector.spice] loop {{XT1 {faults::scale_param $words W 1.0105}}}
    dict create cell detector gates lvs match {propert}
}
