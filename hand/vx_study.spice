* vx_study.spice: single devices of bias's reference V_x at one condition (issue 18: the reference over the skewed corners)
* Filled by hand/vx_study.tcl (@token@ from the condition); tables written by wrdata, figures as RESULT name value.
* Ideal sources only around single devices: this deck measures the kit's devices, it is not a circuit of the tile.
.lib corner.lib corner
.temp @temp@
Vdd vdd 0 @vdd@
.include @devices@
.control
op
echo RESULT i_r40 $&i(Vr40)
echo RESULT i_r91 $&i(Vr91)
echo RESULT vgs_mn1_2u $&v(n1)
echo RESULT vsg_q1_2u $&v(q1)
dc In1 0.1u 10u 0.02u
wrdata mn1.txt v(n1)
dc Ipb 0.1u 10u 0.02u
wrdata mpb.txt v(pb)
dc Vpa 0 2.0 0.01
wrdata mpa.txt i(Vpa)
dc Vf1 0 2.0 0.01
wrdata f1.txt i(Vf1)
dc Vf2 0 2.0 0.01
wrdata f2.txt i(Vf2)
dc Vf3 0 2.0 0.01
wrdata f3.txt i(Vf3)
dc Vf4 0 2.0 0.01
wrdata f4.txt i(Vf4)
dc Vf5 0 2.0 0.01
wrdata f5.txt i(Vf5)
dc Vf6 0 2.0 0.01
wrdata f6.txt i(Vf6)
dc Iq1 0.1u 10u 0.02u
wrdata q1.txt v(q1)
dc Iq2 0.1u 10u 0.02u
wrdata q2.txt v(q2)
dc Iq3 0.1u 10u 0.02u
wrdata q3.txt v(q3)
alter Vd2 dc = 0.5
dc Vg2 0.2 1.0 0.002 Vs2 0 0.2 0.01
wrdata mn2_d05.txt i(Vs2) v(n2s)
alter Vd2 dc = 1.1
dc Vg2 0.2 1.0 0.002 Vs2 0 0.2 0.01
wrdata mn2_d11.txt i(Vs2) v(n2s)
echo RESULT done 1
.endc
.end
