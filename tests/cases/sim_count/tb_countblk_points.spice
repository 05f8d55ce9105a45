* tb_countblk_points: a transient of about 400000 time points (1 ps steps over 400 ns), past the flow's count of 200000
* points an analysis may take (flow/ngspice.tcl): the run must fail with ngspice's time-point limit and leave no
* result (tests/test_sim_counts.tcl). Its twin tb_countblk_points_twin takes 100 ns and passes.
.include dut.spice
.temp @temp@
Vin a 0 pulse(0 1 0 1n 1n 10n 20n)
Vss vss 0 0
Rload b vss 1meg
.control
tran 1p 400n 0 1p
let n = length(time)
echo RESULT npts $&n
echo RESULT done 1
.endc
.end
