# Deliberate test bug: two neighbouring references swapped at the VGA's conveyor (stage 2 on vr3, stage 3 on vr2).
# In the copy's netlist of vga, vga_conv's stage XS2 compares vc with vr3 and XS3 with vr2. Stage 3 then receives its
# tail only above vr3 and passes it on at once: two taps (12 dB) change over at vr3 and none at vr2, a kink in the
# middle of the law: the range within +-1 dB of the best line falls from 33.6 to 29.8 dB at tt (schematic), and the
# law departs from that line by more than the conformance limit inside the central 30 dB (1.77 dB against 0.75).
fault vga_ref_swap {dir} {
    faults::netlist_edit [file join $dir netlist vga.spice] vga_conv {{XS2 {lreplace $words 2 2 vr3}} {XS3 {lreplace $words 2 2 vr2}}}
    dict create cell vga gates {spec:vga_range spec:vga_conformance}
}
