* tb_countblk_iter_twin: the twin of tb_countblk_iter with a linear current law (1 S from c towards 1 V): its
* operating point converges at once and the run passes (tests/test_sim_counts.tcl).
.include dut.spice
.temp @temp@
Vin a 0 dc 0
Vss vss 0 0
Rload b vss 1meg
B1 c vss I = v(c) - 1
Rc c vss 1e12
.control
op
echo RESULT vb $&v(c)
echo RESULT done 1
.endc
.end
