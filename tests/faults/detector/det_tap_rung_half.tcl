# Deliberate test bug: a ladder tap resistor of the detector's VGA at the wrong ratio: the rung of the fourth section (XU3) of every half with both its strips at half their length.
# The fourth section (XU3) of every VGA half is moved onto its own copy of ladder_unit whose rung (XRp1 and XRp2 in
# series, t4 to vcm) has both strips drawn at L x 0.5 (5 um for 10); all four halves share vga_half, so I and Q stay
# alike and only the law moves. The strips' heads do not scale with L: the rung is x 0.550 (2880.6 against 5235.4 Ohm
# a strip at tt, by an op of one strip in hand/tap_study.tcl), where det_tap_ratio takes one strip away (x 0.5
# exactly). What the law showed at tt on the schematic (2 dB steps; hand/tap_study.tcl, its variant rung_half_XU3,
# the same edit, at commit a8e15ce; conformance over the fixed window re-read from the same waveforms at commit
# aabdebd), untouched -> planted: conformance over the fixed window 0.56 -> 0.56 dB (over the central 30 dB of the
# range 0.57 -> 0.52 dB), range 36.1 -> 35.8 dB, slope 13.83 -> 12.62 mV/dB, its variation 3.2 -> 11.6 %: slope_var
# (10 %) sees it; log_conformance and log_range do not (listed misses in spec/unbuilt.tsv).
fault det_tap_rung_half {dir} {
    faults::netlist_variant [file join $dir netlist detector.spice] vga_half XU3 ladder_unit ladder_unit_det_tap_rung_half \
        {{XRp1 {faults::scale_param $words L 0.5}} {XRp2 {faults::scale_param $words L 0.5}}}
    dict create cell detector gates {spec:log_conformance spec:log_range spec:slope_var}
}
