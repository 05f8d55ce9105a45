* devices.spice: device figures of the hand analysis at one condition (temp, vdd, kit corner pieces).
* Filled by hand/hand.tcl (@token@ from the condition); each line RESULT name value. Ideal sources only: this
* deck measures devices, it is not a circuit of the tile.
.lib corner.lib corner
.temp @temp@
.param vdd=@vdd@
Vdd vdd 0 @vdd@

* reference candidates: nfet diodes W/L 4/4 at 2 uA, one alone and eight in parallel (weak-inversion dVgs, PTAT)
Xr1 r1 r1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4
Ir1 vdd r1 2u
Xr8 r8 r8 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 m=8
Ir8 vdd r8 2u

* conveyor pair device: pfet W/L 256/0.5 (16 fingers of 8), body tied to its source (own nwell), at I_s/2 = 2.5 uA
* (balance: its gm/Id sets the transition width) and at I_s = 5 uA (the whole tail on one side: the tail node's level)
Xc1 0 0 c1 c1 sky130_fd_pr__pfet_01v8 W=128 L=0.5 nf=16
Ic1 c1 0 -2.5u
Xc2 0 0 c2 c2 sky130_fd_pr__pfet_01v8 W=128 L=0.5 nf=16
Ic2 c2 0 -5u
* same with the body at vdd (shared nwell), to show what the own well buys
Xc3 0 0 c3 vdd sky130_fd_pr__pfet_01v8 W=128 L=0.5 nf=16
Ic3 c3 0 -5u
* conveyor tail source: pfet W/L 8/2 carrying I_s = 5 uA with Vsd 0.3 V (its vdsat is the headroom it needs)
Xt1 t1d t1g vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2
Vt1 t1d 0 '@vdd@-0.3'
Xt1m t1g t1g vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2
It1 t1g 0 5u
* bn diode of a tap: nfet W/L 4/1 at I_s = 5 uA (the level the pfet pair drains sit at)
Xb1 b1 b1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1
Ib1 vdd b1 5u

* segment pair device: nfet W/L 10/0.5 (2 fingers) at 20 uA, source at 0, drain at 0.6 V, gate for 20 uA
Xs1 s1d s1g 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2
Vs1 s1d 0 0.6
Xs1m s1g s1g 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2
Is1 vdd s1g 20u
* segment pair device at half the current (two pairs sharing the tail in a transition)
Xs2 s2d s2g 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2
Vs2 s2d 0 0.6
Xs2m s2g s2g 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2
Is2 vdd s2g 10u
* squarer devices: lower pair nfet W/L 2/4 at 5 uA, upper quad nfet W/L 1/4 at 2.5 uA (strong inversion: wide
* linear range; long for matching); drains at 1.2 V
Xq1 q1d q1g 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4
Vq1 q1d 0 1.2
Xq1m q1g q1g 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4
Iq1 vdd q1g 5u
Xq2 q2d q2g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4
Vq2 q2d 0 1.2
Xq2m q2g q2g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4
Iq2 vdd q2g 2.5u

* passives: one res_high_po_0p69 strip L=10 (the ladder unit) and a 10 x 10 um cap_mim_m3_1
Xres rt 0 0 sky130_fd_pr__res_high_po_0p69 L=10 mult=1
Vres rt 0 0.1
Xcap ct 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
Vcap ct 0 dc 0 ac 1

* off leakage per device: nfet and pfet W=10 L=0.5, gate at the rail that turns them off, Vds = vdd
Xln lnd 0 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2
Vln lnd 0 @vdd@
Xlp lpd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=2
Vlp lpd 0 0

.control
op
echo RESULT vgs_ref1 $&v(r1)
echo RESULT vgs_ref8 $&v(r8)
echo RESULT vsg_conv_half $&v(c1)
echo RESULT vsg_conv_full $&v(c2)
echo RESULT vsg_conv_full_bodyvdd $&v(c3)
echo RESULT gm_conv_half $&@m.xc1.msky130_fd_pr__pfet_01v8[gm]
echo RESULT id_conv_half $&@m.xc1.msky130_fd_pr__pfet_01v8[id]
echo RESULT vdsat_tail $&@m.xt1.msky130_fd_pr__pfet_01v8[vdsat]
echo RESULT vgs_bn $&v(b1)
echo RESULT gm_seg $&@m.xs1.msky130_fd_pr__nfet_01v8[gm]
echo RESULT id_seg $&@m.xs1.msky130_fd_pr__nfet_01v8[id]
echo RESULT gm_seg_half $&@m.xs2.msky130_fd_pr__nfet_01v8[gm]
echo RESULT id_seg_half $&@m.xs2.msky130_fd_pr__nfet_01v8[id]
echo RESULT gm_sq_lower $&@m.xq1.msky130_fd_pr__nfet_01v8[gm]
echo RESULT id_sq_lower $&@m.xq1.msky130_fd_pr__nfet_01v8[id]
echo RESULT gm_sq_upper $&@m.xq2.msky130_fd_pr__nfet_01v8[gm]
echo RESULT id_sq_upper $&@m.xq2.msky130_fd_pr__nfet_01v8[id]
echo RESULT i_res $&i(Vres)
echo RESULT i_leak_n $&i(Vln)
echo RESULT i_leak_p $&i(Vlp)
ac lin 1 1e6 1e6
let ccap = abs(imag(i(Vcap)))/(2*pi*1e6)
echo RESULT c_mim_100um2 $&ccap
echo RESULT done 1
.endc
.end
