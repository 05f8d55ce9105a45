# Deliberate test bug: a ladder tap resistor of the detector's VGA at the wrong ratio: the series strip of the fourth section (XU3) of every half at half its length.
# The fourth section (XU3) of every VGA half is moved onto its own copy of ladder_unit whose series strip XRs (t3 to
# t4) is drawn at L x 0.5 (5 um for 10); all four halves share vga_half, so I and Q stay alike and only the law moves.
# The strip's heads do not scale with L: its resistance is x 0.550 (2880.6 against 5235.4 Ohm at tt, by an op of one
# strip in hand/tap_study.tcl). What the law showed at tt on the schematic (2 dB steps; hand/tap_study.tcl, its
# variant series_half_XU3, the same edit, at commit a8e15ce; conformance over the fixed window re-read from the same
# waveforms at commit aabdebd), untouched -> planted: conformance over the fixed window 0.56 -> 0.80 dB (over the
# central 30 dB of the range 0.57 -> 0.86 dB), range 36.1 -> 36.0 dB, slope 13.83 -> 14.75 mV/dB, its variation
# 3.2 -> 3.3 %: none of the three gates sees it (listed misses in spec/unbuilt.tsv).
fault det_tap_series_half {dir} {
    faults::netlist_variant [file join $dir netlist detector.spice] vga_half XU3 ladder_unit ladder_unit_det_tap_series_half \
        {{XRs {faults::scale_param $words L 0.5}}}
    dict create cell detector gates {spec:log_conformance spec:log_range spec:slope_var}
}
