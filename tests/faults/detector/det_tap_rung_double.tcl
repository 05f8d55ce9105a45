# Deliberate test bug: a ladder tap resistor of the detector's VGA at the wrong ratio: the rung of the fourth section (XU3) of every half with both its strips at twice their length.
# The fourth section (XU3) of every VGA half is moved onto its own copy of ladder_unit whose rung (XRp1 and XRp2 in
# series, t4 to vcm) has both strips drawn at L x 2 (20 um for 10); all four halves share vga_half, so I and Q stay
# alike and only the law moves. The strips' heads do not scale with L: the rung is x 1.900 (9945.2 against 5235.4 Ohm
# a strip at tt, by an op of one strip in hand/tap_study.tcl). What the law showed at tt on the schematic (2 dB
# steps; hand/tap_study.tcl, its variant rung_double_XU3, the same edit, at commit a8e15ce; conformance over the
# fixed window re-read from the same waveforms at commit aabdebd), untouched -> planted: conformance over the fixed
# window 0.56 -> 0.61 dB (over the central 30 dB of the range 0.57 -> 0.51 dB), range 36.1 -> 35.5 dB, slope
# 13.83 -> 14.55 mV/dB, its variation 3.2 -> 1.9 %: none of the three gates sees it (listed misses in
# spec/unbuilt.tsv).
fault det_tap_rung_double {dir} {
    faults::netlist_variant [file join $dir netlist detector.spice] vga_half XU3 ladder_unit ladder_unit_det_tap_rung_double \
        {{XRp1 {faults::scale_param $words L 2}} {XRp2 {faults::scale_param $words L 2}}}
    dict create cell detector gates {spec:log_conformance spec:log_range spec:slope_var}
}
