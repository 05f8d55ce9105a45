* dut (test case)
.include ../../build/netlist/lvga_n2.spice
XDUT vdd vss vin vcm fb vc vr0 vbp out lvga_n2
