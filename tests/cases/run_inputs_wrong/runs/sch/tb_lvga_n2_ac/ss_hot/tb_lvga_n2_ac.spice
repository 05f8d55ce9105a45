* deck (test case)
.lib corner.lib corner
.include dut.spice
.temp 27
Vsup vdd 0 1.80
.end
