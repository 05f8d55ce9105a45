# Deliberate test bug: vga_half's out track cut 0.5 um east of its pin at the west edge.
# The second stage's output no longer reaches the pin: LVS must see the open.
fault vga_half_open {dir} { faults::pin_open $dir vga_half out }
