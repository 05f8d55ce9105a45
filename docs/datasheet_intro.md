Closed-loop RSSI power detector tile (SKY130) after the wide range power detector of Lee, Song and Nam, "A Fast RSSI
using Novel Logarithmic Gain Amplifiers" (2009), section III.1. Signed off so far: the log-VGA input stage `lvga`
at N = 2, the bias block (reference current, conveyor references, Vref trim DAC, vcm, start-up, enable;
docs/bias.md), the trim register (digital, sky130_fd_sc_hd), the log VGA at N = 8 (docs/vga.md), the quadrature
squarer (docs/squarer.md) and the loop filter (docs/loop.md). The detector (bias + VGA + squarer + loop,
docs/detector.md) is laid out whole and measured on its schematic and on its extracted layout (the reduced
extraction, held against the full one by det_reduce_*_xcheck): the spec's binding rows have both figures at every
spec corner below, beside their limits. The analog test mux with its pad buffer (docs/mux.md) is laid out and
measured on both views; the detector is also simulated with it on Vc, Vref and vsq (det_mux_shift). The tile (the
pads, the tile top) is not built yet.
