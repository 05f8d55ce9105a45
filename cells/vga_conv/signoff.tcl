# signoff.tcl of vga_conv: the netlist faults of the VGA's log law, planted in the copy's netlist of vga (flow/cells.tcl
# reads the declarations, flow/faults.tcl plants them; the gates run vga's benches on the planted netlist).

# Two neighbouring references swapped at the conveyor: stage 2 compares vc with vr3 and stage 3 with vr2. Stage 3
# then receives its tail only above vr3 and passes it on at once: two taps (12 dB) change over at vr3 and none at
# vr2, a kink in the middle of the law: the range within +-1 dB of the best line falls from 33.6 to 29.8 dB at tt,
# and the law departs from that line by more than the conformance limit inside the central 30 dB.
fault vga_ref_swap {dir} {
    faults::netlist_edit [file join $dir netlist vga.spice] vga_conv {{XS2 {lreplace $words 2 2 vr3}} {XS3 {lreplace $words 2 2 vr2}}}
    dict create cell vga gates {spec:vga_range spec:vga_conformance}
}

# A ladder tap resistor at the wrong ratio: the middle section XU3 of every half on its own copy of ladder_unit
# whose series strip is twice as long, so t4 = t3 / 3 instead of t3 / 2: a 3.5 dB extra step in the middle of the
# law. The best line takes most of it up as slope (12.8 mV/dB against 14.2; the conformance only moves from 0.31 to
# 0.63 dB), so the slope rows catch it: the law's slope and its variation.
fault vga_tap_ratio {dir} {
    faults::netlist_variant [file join $dir netlist vga.spice] vga_half XU3 ladder_unit ladder_unit_tap_ratio \
        {{XRs {faults::scale_param $words L 2}}}
    dict create cell vga gates {spec:vga_slope spec:vga_slope_var}
}
