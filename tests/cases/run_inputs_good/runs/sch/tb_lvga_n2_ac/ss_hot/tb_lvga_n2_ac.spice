* deck (test case)
.lib corner.lib corner
.include dut.spice
.temp 125
Vsup vdd 0 1.62
.end
