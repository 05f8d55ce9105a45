v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {detector: XB bias, XV vga (N = 8), XS squarer_quad, XL loop} -600 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -600 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -560 -570 0 0 {name=p2 lab=t0}
C {devices/ipin.sym} -560 -540 0 0 {name=p3 lab=t1}
C {devices/ipin.sym} -560 -510 0 0 {name=p4 lab=t2}
C {devices/ipin.sym} -560 -480 0 0 {name=p5 lab=t3}
C {devices/ipin.sym} -560 -450 0 0 {name=p6 lab=vip}
C {devices/ipin.sym} -560 -420 0 0 {name=p7 lab=vim}
C {devices/ipin.sym} -560 -390 0 0 {name=p8 lab=vqp}
C {devices/ipin.sym} -560 -360 0 0 {name=p9 lab=vqm}
C {devices/iopin.sym} -560 -330 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -560 -300 0 0 {name=p11 lab=vss}
C {devices/opin.sym} -560 -270 0 0 {name=p12 lab=vcm}
C {devices/opin.sym} -560 -240 0 0 {name=p13 lab=vc}
C {devices/opin.sym} -560 -210 0 0 {name=p14 lab=vref}
C {devices/opin.sym} -560 -180 0 0 {name=p15 lab=vsq}
C {../bias/bias.sym} 0 0 0 0 {name=XB}
N -100 0 -140 0 {lab=vdd}
C {devices/lab_pin.sym} -140 0 0 0 {name=l_1 sig_type=std_logic lab=vdd}
N -100 20 -140 20 {lab=vss}
C {devices/lab_pin.sym} -140 20 0 0 {name=l_2 sig_type=std_logic lab=vss}
N -100 40 -140 40 {lab=en}
C {devices/lab_pin.sym} -140 40 0 0 {name=l_3 sig_type=std_logic lab=en}
N -100 60 -140 60 {lab=t0}
C {devices/lab_pin.sym} -140 60 0 0 {name=l_4 sig_type=std_logic lab=t0}
N -100 80 -140 80 {lab=t1}
C {devices/lab_pin.sym} -140 80 0 0 {name=l_5 sig_type=std_logic lab=t1}
N -100 100 -140 100 {lab=t2}
C {devices/lab_pin.sym} -140 100 0 0 {name=l_6 sig_type=std_logic lab=t2}
N -100 120 -140 120 {lab=t3}
C {devices/lab_pin.sym} -140 120 0 0 {name=l_7 sig_type=std_logic lab=t3}
N 100 0 140 0 {lab=vr0}
C {devices/lab_pin.sym} 140 0 0 1 {name=l_8 sig_type=std_logic lab=vr0}
N 100 20 140 20 {lab=vr1}
C {devices/lab_pin.sym} 140 20 0 1 {name=l_9 sig_type=std_logic lab=vr1}
N 100 40 140 40 {lab=vr2}
C {devices/lab_pin.sym} 140 40 0 1 {name=l_10 sig_type=std_logic lab=vr2}
N 100 60 140 60 {lab=vr3}
C {devices/lab_pin.sym} 140 60 0 1 {name=l_11 sig_type=std_logic lab=vr3}
N 100 80 140 80 {lab=vr4}
C {devices/lab_pin.sym} 140 80 0 1 {name=l_12 sig_type=std_logic lab=vr4}
N 100 100 140 100 {lab=vr5}
C {devices/lab_pin.sym} 140 100 0 1 {name=l_13 sig_type=std_logic lab=vr5}
N 100 120 140 120 {lab=vr6}
C {devices/lab_pin.sym} 140 120 0 1 {name=l_14 sig_type=std_logic lab=vr6}
N 100 140 140 140 {lab=vmid}
C {devices/lab_pin.sym} 140 140 0 1 {name=l_15 sig_type=std_logic lab=vmid}
N 100 160 140 160 {lab=vref}
C {devices/lab_pin.sym} 140 160 0 1 {name=l_16 sig_type=std_logic lab=vref}
N 100 180 140 180 {lab=vcm}
C {devices/lab_pin.sym} 140 180 0 1 {name=l_17 sig_type=std_logic lab=vcm}
N 100 200 140 200 {lab=ib0}
C {devices/lab_pin.sym} 140 200 0 1 {name=l_18 sig_type=std_logic lab=ib0}
N 100 220 140 220 {lab=ib1}
C {devices/lab_pin.sym} 140 220 0 1 {name=l_19 sig_type=std_logic lab=ib1}
N 100 240 140 240 {lab=ib2}
C {devices/lab_pin.sym} 140 240 0 1 {name=l_20 sig_type=std_logic lab=ib2}
N 100 260 140 260 {lab=ib3}
C {devices/lab_pin.sym} 140 260 0 1 {name=l_21 sig_type=std_logic lab=ib3}
C {../vga/vga.sym} 300 0 0 0 {name=XV}
N 200 0 160 0 {lab=vip}
C {devices/lab_pin.sym} 160 0 0 0 {name=l_22 sig_type=std_logic lab=vip}
N 200 20 160 20 {lab=vim}
C {devices/lab_pin.sym} 160 20 0 0 {name=l_23 sig_type=std_logic lab=vim}
N 200 40 160 40 {lab=vqp}
C {devices/lab_pin.sym} 160 40 0 0 {name=l_24 sig_type=std_logic lab=vqp}
N 200 60 160 60 {lab=vqm}
C {devices/lab_pin.sym} 160 60 0 0 {name=l_25 sig_type=std_logic lab=vqm}
N 200 80 160 80 {lab=vc}
C {devices/lab_pin.sym} 160 80 0 0 {name=l_26 sig_type=std_logic lab=vc}
N 200 100 160 100 {lab=vcm}
C {devices/lab_pin.sym} 160 100 0 0 {name=l_27 sig_type=std_logic lab=vcm}
N 200 120 160 120 {lab=ib0}
C {devices/lab_pin.sym} 160 120 0 0 {name=l_28 sig_type=std_logic lab=ib0}
N 200 140 160 140 {lab=ib1}
C {devices/lab_pin.sym} 160 140 0 0 {name=l_29 sig_type=std_logic lab=ib1}
N 200 160 160 160 {lab=vdd}
C {devices/lab_pin.sym} 160 160 0 0 {name=l_30 sig_type=std_logic lab=vdd}
N 200 180 160 180 {lab=vss}
C {devices/lab_pin.sym} 160 180 0 0 {name=l_31 sig_type=std_logic lab=vss}
N 200 200 160 200 {lab=vr0}
C {devices/lab_pin.sym} 160 200 0 0 {name=l_32 sig_type=std_logic lab=vr0}
N 200 220 160 220 {lab=vr1}
C {devices/lab_pin.sym} 160 220 0 0 {name=l_33 sig_type=std_logic lab=vr1}
N 200 240 160 240 {lab=vr2}
C {devices/lab_pin.sym} 160 240 0 0 {name=l_34 sig_type=std_logic lab=vr2}
N 200 260 160 260 {lab=vr3}
C {devices/lab_pin.sym} 160 260 0 0 {name=l_35 sig_type=std_logic lab=vr3}
N 200 280 160 280 {lab=vr4}
C {devices/lab_pin.sym} 160 280 0 0 {name=l_36 sig_type=std_logic lab=vr4}
N 200 300 160 300 {lab=vr5}
C {devices/lab_pin.sym} 160 300 0 0 {name=l_37 sig_type=std_logic lab=vr5}
N 200 320 160 320 {lab=vr6}
C {devices/lab_pin.sym} 160 320 0 0 {name=l_38 sig_type=std_logic lab=vr6}
N 400 0 440 0 {lab=oip}
C {devices/lab_pin.sym} 440 0 0 1 {name=l_39 sig_type=std_logic lab=oip}
N 400 20 440 20 {lab=oim}
C {devices/lab_pin.sym} 440 20 0 1 {name=l_40 sig_type=std_logic lab=oim}
N 400 40 440 40 {lab=oqp}
C {devices/lab_pin.sym} 440 40 0 1 {name=l_41 sig_type=std_logic lab=oqp}
N 400 60 440 60 {lab=oqm}
C {devices/lab_pin.sym} 440 60 0 1 {name=l_42 sig_type=std_logic lab=oqm}
C {../squarer_quad/squarer_quad.sym} 600 0 0 0 {name=XS}
N 500 0 460 0 {lab=oip}
C {devices/lab_pin.sym} 460 0 0 0 {name=l_43 sig_type=std_logic lab=oip}
N 500 20 460 20 {lab=oim}
C {devices/lab_pin.sym} 460 20 0 0 {name=l_44 sig_type=std_logic lab=oim}
N 500 40 460 40 {lab=oqp}
C {devices/lab_pin.sym} 460 40 0 0 {name=l_45 sig_type=std_logic lab=oqp}
N 500 60 460 60 {lab=oqm}
C {devices/lab_pin.sym} 460 60 0 0 {name=l_46 sig_type=std_logic lab=oqm}
N 500 80 460 80 {lab=vcm}
C {devices/lab_pin.sym} 460 80 0 0 {name=l_47 sig_type=std_logic lab=vcm}
N 500 100 460 100 {lab=ib2}
C {devices/lab_pin.sym} 460 100 0 0 {name=l_48 sig_type=std_logic lab=ib2}
N 500 120 460 120 {lab=pre}
C {devices/lab_pin.sym} 460 120 0 0 {name=l_49 sig_type=std_logic lab=pre}
N 500 140 460 140 {lab=preb}
C {devices/lab_pin.sym} 460 140 0 0 {name=l_50 sig_type=std_logic lab=preb}
N 500 160 460 160 {lab=vdd}
C {devices/lab_pin.sym} 460 160 0 0 {name=l_51 sig_type=std_logic lab=vdd}
N 500 180 460 180 {lab=vss}
C {devices/lab_pin.sym} 460 180 0 0 {name=l_52 sig_type=std_logic lab=vss}
N 700 0 740 0 {lab=vsq}
C {devices/lab_pin.sym} 740 0 0 1 {name=l_53 sig_type=std_logic lab=vsq}
C {../loop/loop.sym} 900 0 0 0 {name=XL}
N 800 0 760 0 {lab=en}
C {devices/lab_pin.sym} 760 0 0 0 {name=l_54 sig_type=std_logic lab=en}
N 800 20 760 20 {lab=ib3}
C {devices/lab_pin.sym} 760 20 0 0 {name=l_55 sig_type=std_logic lab=ib3}
N 800 40 760 40 {lab=vsq}
C {devices/lab_pin.sym} 760 40 0 0 {name=l_56 sig_type=std_logic lab=vsq}
N 800 60 760 60 {lab=vref}
C {devices/lab_pin.sym} 760 60 0 0 {name=l_57 sig_type=std_logic lab=vref}
N 800 80 760 80 {lab=vmid}
C {devices/lab_pin.sym} 760 80 0 0 {name=l_58 sig_type=std_logic lab=vmid}
N 800 100 760 100 {lab=vcm}
C {devices/lab_pin.sym} 760 100 0 0 {name=l_59 sig_type=std_logic lab=vcm}
N 800 120 760 120 {lab=vdd}
C {devices/lab_pin.sym} 760 120 0 0 {name=l_60 sig_type=std_logic lab=vdd}
N 800 140 760 140 {lab=vss}
C {devices/lab_pin.sym} 760 140 0 0 {name=l_61 sig_type=std_logic lab=vss}
N 1000 0 1040 0 {lab=vc}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l_62 sig_type=std_logic lab=vc}
N 1000 20 1040 20 {lab=pre}
C {devices/lab_pin.sym} 1040 20 0 1 {name=l_63 sig_type=std_logic lab=pre}
N 1000 40 1040 40 {lab=preb}
C {devices/lab_pin.sym} 1040 40 0 1 {name=l_64 sig_type=std_logic lab=preb}
