* tb_countblk_iter: an operating point Newton cannot find (a cube-root current law on a node of its own, whose
* iterations run away from the root): ngspice's iteration counts run out in each stepping it tries (gmin, source),
* and the transient op it tries last stops at its step floor, as the node holds no capacitance: the run must fail
* with the iteration limit and leave no result (tests/test_sim_counts.tcl). Its twin tb_countblk_iter_twin has a
* linear law and passes.
.include dut.spice
.temp @temp@
Vin a 0 dc 0
Vss vss 0 0
Rload b vss 1meg
B1 c vss I = (v(c) - 1) >= 0 ? pow(v(c) - 1, 0.3333) : -pow(1 - v(c), 0.3333)
Rc c vss 1e12
.control
op
echo RESULT vb $&v(c)
echo RESULT done 1
.endc
.end
