* tb_detector_op: one operating point of the detector enabled, no tone (inputs at vcm, trim at the mid code), on the
* DUT's view and, in a second circuit of the same run, on the schematic (beside.spice, written by the driver): their
* supply currents compared. The smoke test of the extracted detector (its benches come with the next issue).
* Without a tone the loop's transconductor drives Vc to its clamp: the point is a static one.
* KLU: the extracted detector's point took 60 s with it; the default solver had not finished after 10 min.
.lib corner.lib corner
.include dut.spice
.temp @temp@
.option klu
Vsup vdd 0 @vdd@
Vss vss 0 0
Ven en 0 @vdd@
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 @vdd@
Vip vip 0 @vcm@
Vim vim 0 @vcm@
Vqp vqp 0 @vcm@
Vqm vqm 0 @vcm@
Co1 vcm 0 @c_det_out@
Co2 vc 0 @c_det_out@
Co3 vref 0 @c_det_out@
Co4 vsq 0 @c_det_out@
.control
op
let i = -i(vsup)
echo RESULT idd $&i
let a = v(vc)
echo RESULT vc $&a
let a = v(vref)
echo RESULT vref $&a
let a = v(vcm)
echo RESULT vcm $&a
* the same circuit around the schematic (the first circuit's vectors are gone after this)
circbyline * tb_detector_op: the schematic beside the DUT
circbyline .lib corner.lib corner
circbyline .include @beside_netlist@
circbyline .temp @temp@
circbyline .option klu
circbyline Vsup vdd 0 @vdd@
circbyline Vss vss 0 0
circbyline Ven en 0 @vdd@
circbyline Vt0 t0 0 0
circbyline Vt1 t1 0 0
circbyline Vt2 t2 0 0
circbyline Vt3 t3 0 @vdd@
circbyline Vip vip 0 @vcm@
circbyline Vim vim 0 @vcm@
circbyline Vqp vqp 0 @vcm@
circbyline Vqm vqm 0 @vcm@
circbyline Co1 vcm 0 @c_det_out@
circbyline Co2 vc 0 @c_det_out@
circbyline Co3 vref 0 @c_det_out@
circbyline Co4 vsq 0 @c_det_out@
circbyline XSCH en t0 t1 t2 t3 vip vim vqp vqm vdd vss vcm vc vref vsq @beside_cell@
circbyline .end
op
let i = -i(vsup)
echo RESULT idd_sch $&i
let a = v(vc)
echo RESULT vc_sch $&a
let a = v(vref)
echo RESULT vref_sch $&a
let a = v(vcm)
echo RESULT vcm_sch $&a
echo RESULT done 1
.endc
.end
