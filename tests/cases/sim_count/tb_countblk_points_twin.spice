* tb_countblk_points_twin: the twin of tb_countblk_points, about 100000 time points (1 ps steps over 100 ns), inside
* the flow's count of 200000 points an analysis may take (flow/ngspice.tcl): it must pass
* (tests/test_sim_counts.tcl).
.include dut.spice
.temp @temp@
Vin a 0 pulse(0 1 0 1n 1n 10n 20n)
Vss vss 0 0
Rload b vss 1meg
.control
tran 1p 100n 0 1p
let n = length(time)
echo RESULT npts $&n
echo RESULT done 1
.endc
.end
