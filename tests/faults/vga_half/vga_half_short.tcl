# Deliberate test bug: vga_half's pins vin and vcm shorted (neighbouring tracks at the west edge, joined).
# The input tied to the ladder's return: LVS must see the short.
fault vga_half_short {dir} { faults::pin_short $dir vga_half vin vcm }
