# signoff.tcl of vga_conv: the netlist faults of the VGA's log law, planted in the copy's netlist of vga (flow/cells.tcl
# reads the declarations, flow/faults.tcl plants them; the gates run vga's benches on the planted netlist).

# Two neighbouring references swapped at the conveyor: stage 2 compares vc with vr3 and stage 3 with vr2. Stage 3
# then receives its tail only above vr3 and passes it on at once: two taps (12 dB) change over at vr3 and none at
# vr2, a kink the conformance row must catch.
fault vga_ref_swap {dir} {
    faults::netlist_edit [file join $dir netlist vga.spice] vga_conv {{XS2 {lreplace $words 2 2 vr3}} {XS3 {lreplace $words 2 2 vr2}}}
    dict create cell vga gates spec:vga_conformance
}

# A ladder tap resistor at the wrong ratio: the first section XU0 of every half on its own copy of ladder_unit whose
# series strip is 30 % long, so t1 and every tap after it sit 1.2 dB low while t0 does not: the law's first step
# (at the top of the range) grows, which the conformance row must catch.
fault vga_tap_ratio {dir} {
    faults::netlist_variant [file join $dir netlist vga.spice] vga_half XU0 ladder_unit ladder_unit_tap_ratio \
        {{XRs {faults::scale_param $words L 1.3}}}
    dict create cell vga gates spec:vga_conformance
}
