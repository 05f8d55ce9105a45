Closed-loop RSSI power detector tile (SKY130) after reference 000. Signed off so far: the log-VGA input stage `lvga`
at N = 2, the bias block (reference current, conveyor references, Vref trim DAC, vcm, start-up, enable; docs/bias.md)
and the trim register (digital, sky130_fd_sc_hd).
