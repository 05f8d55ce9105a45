* tb_detector_off: the detector disabled (en low): its supply current at the corner (the spec's idd_off at tt, 27 C;
* det_idd_off_hot at ss_hot, where the junctions leak most). A dc point with en low, then a one-point dc sweep of en
* at 0 V (another analysis of the same point, for the cross-check of the current). Inputs at vcm (0.9 V, that of an
* enabled detector: the disabled detector's own vcm floats).
.lib corner.lib corner
.include dut.spice
.temp @temp@
* The solver by view (tb_detector_enable::solver): KLU on the extracted view, where the default solver reached 1.2 us
* of a transient in the time KLU took for 8 us (docs/detector.md); the default one on the schematic, where KLU lost
* its step at the enable edge of tb_detector_sweep at fs_lh and is slower (9.8 s against 7.7 s for 12 us)
@solver@
Vsup vdd 0 @vdd@
Vss vss 0 0
Ven en 0 0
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
echo RESULT idd_off $&i
dc ven 0 0 1
let i = -i(vsup)
echo RESULT idd_off_dc $&i
echo RESULT done 1
.endc
.end
