* vx_devices.inc: the single devices of bias's reference V_x (issue 18), element lines only, included by
* hand/vx_study.spice, the deck that sweeps them (run by hand/vx_study.tcl at the design note's conditions, and by
* cells/bias/tb_bias_vx.tcl at a spec corner). The including deck supplies .lib corner.lib corner, .temp and the
* supply on node vdd. Not a deck of its own: its analyses are the including deck's, where the counts reach them.
* Ideal sources only around single devices: this file measures the kit's devices, it is not a circuit of the tile.

* MN1 (and MS3): nfet W/L 8/2, diode, source and body at 0; In1 swept
Xn1 n1 n1 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1
In1 vdd n1 2u
* MN2: nfet W/L 64/2 nf 8, body at 0; gate, source (the top of R1) and drain (pg) held by sources, Id read
Xn2 n2d n2g n2s 0 sky130_fd_pr__nfet_01v8 W=64 L=2 nf=8
Vg2 n2g 0 0.5
Vs2 n2s 0 0
Vd2 n2d 0 0.5
* MPB: pfet W/L 16/4 nf 2, diode from vdd, body at vdd (its source); Ipb swept
Xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=2
Ipb pb 0 2u
* MPA: the same pfet, gate on MPB's at 2 uA, drain held by Vpa (swept): the mirror's ratio against its Vsd
Xpa pad pb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=2
Vpa pad 0 0.8
* the candidates' feeds: pfets (L 4 but f6) with their gate on MPB's (2 uA), each drain held by its own source (swept)
Xf1 f1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=4 nf=4
Vf1 f1 0 0.8
Xf2 f2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=2
Vf2 f2 0 0.8
Xf3 f3 pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1
Vf3 f3 0 0.8
Xf4 f4 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1
Vf4 f4 0 0.8
Xf5 f5 pb vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=4 nf=1
Vf5 f5 0 0.8
* the feed of q as drawn since issue 18 (L 2: a quarter of 16/4 nf 2's gate area on pg, for the start-up)
Xf6 f6 pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
Vf6 f6 0 0.8
* candidate pfet diodes, referred to ground: gate and drain at 0, source and body (a well of its own) at q
Xq1 q1 0 0 q1 sky130_fd_pr__pfet_01v8 W=16 L=4 nf=2
Iq1 vdd q1 2u
Xq2 q2 0 0 q2 sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1
Iq2 vdd q2 2u
Xq3 q3 0 0 q3 sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1
Iq3 vdd q3 2u
* res_high_po_0p35 at L 40 (R1) and 91 (R3), 0.1 V across: the sheet and the heads
Xr40 r40 0 0 sky130_fd_pr__res_high_po_0p35 L=40 mult=1
Vr40 r40 0 0.1
Xr91 r91 0 0 sky130_fd_pr__res_high_po_0p35 L=91 mult=1
Vr91 r91 0 0.1
