# Deliberate test bug: lvga_n2's pins vc and vr0 shorted (neighbours on the east edge, joined by their own layer).
# Vc tied to VR0: LVS must see one net where the schematic has two.
fault lvs_short {dir} { faults::pin_short $dir lvga_n2 vc vr0 }
