# Deliberate test bug: a VGA ladder's series strip at twice its length (the middle section of every half).
# In the copy's netlist of vga, the middle section XU3 of every half is moved onto its own copy of ladder_unit whose
# series strip is twice as long, so t4 = t3 / 3 instead of t3 / 2: a 3.5 dB extra step in the middle of the law.
# The best line takes most of it up as slope (12.8 mV/dB against 14.2 at tt, schematic; the conformance only moves
# from 0.31 to 0.63 dB), so the slope rows catch it: the law's slope and its variation.
fault vga_tap_ratio {dir} {
    faults::netlist_variant [file join $dir netlist vga.spice] vga_half XU3 ladder_unit ladder_unit_tap_ratio \
        {{XRs {faults::scale_param $words L 2}}}
    dict create cell vga gates {spec:vga_slope spec:vga_slope_var}
}
