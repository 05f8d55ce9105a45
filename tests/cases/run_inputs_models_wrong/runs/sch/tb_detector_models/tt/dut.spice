* dut (test case)
.include ../../build/netlist/detector.spice
XDUT en t0 t1 t2 t3 vip vim vqp vqm vdd vss vcm vc vref vsq detector
