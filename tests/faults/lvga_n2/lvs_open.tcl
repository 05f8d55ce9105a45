# Deliberate test bug: lvga_n2's pin fb left floating (its wire cut 0.5 um inside the pin).
# The cut goes across the wire on the pin's own layer: LVS must see the open.
fault lvs_open {dir} { faults::pin_open $dir lvga_n2 fb }
