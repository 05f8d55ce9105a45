# Deliberate test bug: a wrong ladder ratio in lvga_n2's netlist (the first section's series strip 30 % long).
# XU0 is moved onto its own copy of ladder_unit whose series strip XRs is drawn at L x 1.3; XU1 (the terminator)
# keeps the good cell, so only the t0/t1 ratio moves: with the strip's whole resistance scaled, t1 = vin/2.3 instead
# of vin/2, +1.2 dB of step (the strip's heads do not scale with L, so a little less). Spec row lvga_step must catch
# it.
variable tap_ratio_scale 1.3
fault tap_ratio {dir} {
    variable tap_ratio_scale
    faults::netlist_variant [file join $dir netlist lvga_n2.spice] lvga_n2 XU0 ladder_unit ladder_unit_tap_ratio \
        [list [list XRs "faults::scale_param \$words L $tap_ratio_scale"]]
    dict create cell lvga_n2 gates spec:lvga_step
}
