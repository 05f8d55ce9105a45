Closed-loop RSSI power detector tile (SKY130) after reference 000. This release signs off the log-VGA input stage
`lvga` at N = 2.
