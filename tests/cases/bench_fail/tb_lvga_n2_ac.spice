* Case (tests/test_bench_fail.tcl): the tb_lvga_n2_ac deck up to its first Vc state, then ngspice quits with an
* error, as a deck that breaks half-way would. Put in place of the real deck in a scratch copy of the flow, it must
* leave no result file, and make must run it (and fail) again on the next call.
.lib corner.lib corner
.include dut.spice
.temp @temp@
Vsup vdd 0 @vdd@
Vss vss 0 0
Vcm vcm 0 @vcm@
Vin vin 0 dc @vcm@ ac 1
Vfb fb 0 @vcm@
Vc vc 0 @vc_lo@
Vr0 vr0 0 @vr0@
Ibias vbp 0 @ibias@
Cload out 0 @cload@
.control
alter vc @vc_lo@
op
let idd = -i(vsup)
echo RESULT idd_lo $&idd
echo RESULT vout_lo $&v(out)
ac dec 50 1e3 1e10
meas ac gain find vdb(out) at=10e3
let g3 = gain - 3
meas ac bw when vdb(out)=$&g3 fall=1
echo RESULT gain_lo $&gain
echo RESULT bw_lo $&bw

echo RESULT case quitting with an error
quit 1
.endc
.end
