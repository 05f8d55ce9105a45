# Deliberate test bug: a ladder tap resistor of the detector's VGA at the wrong ratio: the series strip of the fourth section (XU3) of every half at twice its length.
# The fourth section (XU3) of every VGA half is moved onto its own copy of ladder_unit whose series strip XRs (t3 to
# t4) is drawn at L x 2 (20 um for 10); all four halves share vga_half, so I and Q stay alike and only the law moves.
# The strip's heads do not scale with L: its resistance is x 1.900 (9945.2 against 5235.4 Ohm at tt, by an op of one
# strip in hand/tap_study.tcl). What the law showed at tt on the schematic (2 dB steps; hand/tap_study.tcl, its
# variant series_double_XU3, the same edit, at commit a8e15ce; conformance over the fixed window re-read from the same
# waveforms at commit aabdebd), untouched -> planted: conformance over the fixed window 0.56 -> 0.50 dB (over the
# central 30 dB of the range 0.57 -> 0.50 dB), range 36.1 -> 36.6 dB, slope 13.83 -> 12.67 mV/dB, its variation
# 3.2 -> 11.3 %: slope_var (10 %) sees it; log_conformance and log_range do not (listed misses in spec/unbuilt.tsv).
# On CI's 6 dB grid (CI=1 hand/tap_study.tcl, commit aa71003) the variation reads 3.6 -> 7.9 %: slope_var does not see
# it there either (a listed miss too).
fault det_tap_series_double {dir} {
    faults::netlist_variant [file join $dir netlist detector.spice] vga_half XU3 ladder_unit ladder_unit_det_tap_series_double \
        {{XRs {faults::scale_param $words L 2}}}
    dict create cell detector gates {spec:log_conformance spec:log_range spec:slope_var}
}
