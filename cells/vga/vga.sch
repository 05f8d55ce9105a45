v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vga: N = 8 taps; halves XHIP XHIM XHQP XHQM on the conveyor XC} -600 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -600 0 0 {name=p1 lab=vip}
C {devices/ipin.sym} -560 -570 0 0 {name=p2 lab=vim}
C {devices/ipin.sym} -560 -540 0 0 {name=p3 lab=vqp}
C {devices/ipin.sym} -560 -510 0 0 {name=p4 lab=vqm}
C {devices/ipin.sym} -560 -480 0 0 {name=p5 lab=vc}
C {devices/ipin.sym} -560 -450 0 0 {name=p6 lab=vcm}
C {devices/ipin.sym} -560 -420 0 0 {name=p7 lab=ib}
C {devices/ipin.sym} -560 -390 0 0 {name=p8 lab=nb2}
C {devices/iopin.sym} -560 -360 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -560 -330 0 0 {name=p10 lab=vss}
C {devices/ipin.sym} -560 -300 0 0 {name=p11 lab=vr0}
C {devices/ipin.sym} -560 -270 0 0 {name=p12 lab=vr1}
C {devices/ipin.sym} -560 -240 0 0 {name=p13 lab=vr2}
C {devices/ipin.sym} -560 -210 0 0 {name=p14 lab=vr3}
C {devices/ipin.sym} -560 -180 0 0 {name=p15 lab=vr4}
C {devices/ipin.sym} -560 -150 0 0 {name=p16 lab=vr5}
C {devices/ipin.sym} -560 -120 0 0 {name=p17 lab=vr6}
C {devices/opin.sym} -560 -90 0 0 {name=p18 lab=oip}
C {devices/opin.sym} -560 -60 0 0 {name=p19 lab=oim}
C {devices/opin.sym} -560 -30 0 0 {name=p20 lab=oqp}
C {devices/opin.sym} -560 0 0 0 {name=p21 lab=oqm}
C {../vga_conv/vga_conv.sym} 0 0 0 0 {name=XC}
N -100 0 -140 0 {lab=vc}
C {devices/lab_pin.sym} -140 0 0 0 {name=l_1 sig_type=std_logic lab=vc}
N -100 20 -140 20 {lab=ib}
C {devices/lab_pin.sym} -140 20 0 0 {name=l_2 sig_type=std_logic lab=ib}
N -100 40 -140 40 {lab=nb2}
C {devices/lab_pin.sym} -140 40 0 0 {name=l_3 sig_type=std_logic lab=nb2}
N -100 60 -140 60 {lab=vdd}
C {devices/lab_pin.sym} -140 60 0 0 {name=l_4 sig_type=std_logic lab=vdd}
N -100 80 -140 80 {lab=vss}
C {devices/lab_pin.sym} -140 80 0 0 {name=l_5 sig_type=std_logic lab=vss}
N -100 100 -140 100 {lab=vr0}
C {devices/lab_pin.sym} -140 100 0 0 {name=l_6 sig_type=std_logic lab=vr0}
N -100 120 -140 120 {lab=vr1}
C {devices/lab_pin.sym} -140 120 0 0 {name=l_7 sig_type=std_logic lab=vr1}
N -100 140 -140 140 {lab=vr2}
C {devices/lab_pin.sym} -140 140 0 0 {name=l_8 sig_type=std_logic lab=vr2}
N -100 160 -140 160 {lab=vr3}
C {devices/lab_pin.sym} -140 160 0 0 {name=l_9 sig_type=std_logic lab=vr3}
N -100 180 -140 180 {lab=vr4}
C {devices/lab_pin.sym} -140 180 0 0 {name=l_10 sig_type=std_logic lab=vr4}
N -100 200 -140 200 {lab=vr5}
C {devices/lab_pin.sym} -140 200 0 0 {name=l_11 sig_type=std_logic lab=vr5}
N -100 220 -140 220 {lab=vr6}
C {devices/lab_pin.sym} -140 220 0 0 {name=l_12 sig_type=std_logic lab=vr6}
N 100 0 140 0 {lab=bn0}
C {devices/lab_pin.sym} 140 0 0 1 {name=l_13 sig_type=std_logic lab=bn0}
N 100 20 140 20 {lab=bn1}
C {devices/lab_pin.sym} 140 20 0 1 {name=l_14 sig_type=std_logic lab=bn1}
N 100 40 140 40 {lab=bn2}
C {devices/lab_pin.sym} 140 40 0 1 {name=l_15 sig_type=std_logic lab=bn2}
N 100 60 140 60 {lab=bn3}
C {devices/lab_pin.sym} 140 60 0 1 {name=l_16 sig_type=std_logic lab=bn3}
N 100 80 140 80 {lab=bn4}
C {devices/lab_pin.sym} 140 80 0 1 {name=l_17 sig_type=std_logic lab=bn4}
N 100 100 140 100 {lab=bn5}
C {devices/lab_pin.sym} 140 100 0 1 {name=l_18 sig_type=std_logic lab=bn5}
N 100 120 140 120 {lab=bn6}
C {devices/lab_pin.sym} 140 120 0 1 {name=l_19 sig_type=std_logic lab=bn6}
N 100 140 140 140 {lab=bn7}
C {devices/lab_pin.sym} 140 140 0 1 {name=l_20 sig_type=std_logic lab=bn7}
C {../vga_half/vga_half.sym} 300 0 0 0 {name=XHIP}
N 200 0 160 0 {lab=vip}
C {devices/lab_pin.sym} 160 0 0 0 {name=l_21 sig_type=std_logic lab=vip}
N 200 20 160 20 {lab=vcm}
C {devices/lab_pin.sym} 160 20 0 0 {name=l_22 sig_type=std_logic lab=vcm}
N 200 40 160 40 {lab=nb2}
C {devices/lab_pin.sym} 160 40 0 0 {name=l_23 sig_type=std_logic lab=nb2}
N 200 60 160 60 {lab=vdd}
C {devices/lab_pin.sym} 160 60 0 0 {name=l_24 sig_type=std_logic lab=vdd}
N 200 80 160 80 {lab=vss}
C {devices/lab_pin.sym} 160 80 0 0 {name=l_25 sig_type=std_logic lab=vss}
N 400 0 440 0 {lab=oip}
C {devices/lab_pin.sym} 440 0 0 1 {name=l_26 sig_type=std_logic lab=oip}
N 400 20 440 20 {lab=bn0}
C {devices/lab_pin.sym} 440 20 0 1 {name=l_27 sig_type=std_logic lab=bn0}
N 400 40 440 40 {lab=bn1}
C {devices/lab_pin.sym} 440 40 0 1 {name=l_28 sig_type=std_logic lab=bn1}
N 400 60 440 60 {lab=bn2}
C {devices/lab_pin.sym} 440 60 0 1 {name=l_29 sig_type=std_logic lab=bn2}
N 400 80 440 80 {lab=bn3}
C {devices/lab_pin.sym} 440 80 0 1 {name=l_30 sig_type=std_logic lab=bn3}
N 400 100 440 100 {lab=bn4}
C {devices/lab_pin.sym} 440 100 0 1 {name=l_31 sig_type=std_logic lab=bn4}
N 400 120 440 120 {lab=bn5}
C {devices/lab_pin.sym} 440 120 0 1 {name=l_32 sig_type=std_logic lab=bn5}
N 400 140 440 140 {lab=bn6}
C {devices/lab_pin.sym} 440 140 0 1 {name=l_33 sig_type=std_logic lab=bn6}
N 400 160 440 160 {lab=bn7}
C {devices/lab_pin.sym} 440 160 0 1 {name=l_34 sig_type=std_logic lab=bn7}
C {../vga_half/vga_half.sym} 600 0 0 0 {name=XHIM}
N 500 0 460 0 {lab=vim}
C {devices/lab_pin.sym} 460 0 0 0 {name=l_35 sig_type=std_logic lab=vim}
N 500 20 460 20 {lab=vcm}
C {devices/lab_pin.sym} 460 20 0 0 {name=l_36 sig_type=std_logic lab=vcm}
N 500 40 460 40 {lab=nb2}
C {devices/lab_pin.sym} 460 40 0 0 {name=l_37 sig_type=std_logic lab=nb2}
N 500 60 460 60 {lab=vdd}
C {devices/lab_pin.sym} 460 60 0 0 {name=l_38 sig_type=std_logic lab=vdd}
N 500 80 460 80 {lab=vss}
C {devices/lab_pin.sym} 460 80 0 0 {name=l_39 sig_type=std_logic lab=vss}
N 700 0 740 0 {lab=oim}
C {devices/lab_pin.sym} 740 0 0 1 {name=l_40 sig_type=std_logic lab=oim}
N 700 20 740 20 {lab=bn0}
C {devices/lab_pin.sym} 740 20 0 1 {name=l_41 sig_type=std_logic lab=bn0}
N 700 40 740 40 {lab=bn1}
C {devices/lab_pin.sym} 740 40 0 1 {name=l_42 sig_type=std_logic lab=bn1}
N 700 60 740 60 {lab=bn2}
C {devices/lab_pin.sym} 740 60 0 1 {name=l_43 sig_type=std_logic lab=bn2}
N 700 80 740 80 {lab=bn3}
C {devices/lab_pin.sym} 740 80 0 1 {name=l_44 sig_type=std_logic lab=bn3}
N 700 100 740 100 {lab=bn4}
C {devices/lab_pin.sym} 740 100 0 1 {name=l_45 sig_type=std_logic lab=bn4}
N 700 120 740 120 {lab=bn5}
C {devices/lab_pin.sym} 740 120 0 1 {name=l_46 sig_type=std_logic lab=bn5}
N 700 140 740 140 {lab=bn6}
C {devices/lab_pin.sym} 740 140 0 1 {name=l_47 sig_type=std_logic lab=bn6}
N 700 160 740 160 {lab=bn7}
C {devices/lab_pin.sym} 740 160 0 1 {name=l_48 sig_type=std_logic lab=bn7}
C {../vga_half/vga_half.sym} 900 0 0 0 {name=XHQP}
N 800 0 760 0 {lab=vqp}
C {devices/lab_pin.sym} 760 0 0 0 {name=l_49 sig_type=std_logic lab=vqp}
N 800 20 760 20 {lab=vcm}
C {devices/lab_pin.sym} 760 20 0 0 {name=l_50 sig_type=std_logic lab=vcm}
N 800 40 760 40 {lab=nb2}
C {devices/lab_pin.sym} 760 40 0 0 {name=l_51 sig_type=std_logic lab=nb2}
N 800 60 760 60 {lab=vdd}
C {devices/lab_pin.sym} 760 60 0 0 {name=l_52 sig_type=std_logic lab=vdd}
N 800 80 760 80 {lab=vss}
C {devices/lab_pin.sym} 760 80 0 0 {name=l_53 sig_type=std_logic lab=vss}
N 1000 0 1040 0 {lab=oqp}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l_54 sig_type=std_logic lab=oqp}
N 1000 20 1040 20 {lab=bn0}
C {devices/lab_pin.sym} 1040 20 0 1 {name=l_55 sig_type=std_logic lab=bn0}
N 1000 40 1040 40 {lab=bn1}
C {devices/lab_pin.sym} 1040 40 0 1 {name=l_56 sig_type=std_logic lab=bn1}
N 1000 60 1040 60 {lab=bn2}
C {devices/lab_pin.sym} 1040 60 0 1 {name=l_57 sig_type=std_logic lab=bn2}
N 1000 80 1040 80 {lab=bn3}
C {devices/lab_pin.sym} 1040 80 0 1 {name=l_58 sig_type=std_logic lab=bn3}
N 1000 100 1040 100 {lab=bn4}
C {devices/lab_pin.sym} 1040 100 0 1 {name=l_59 sig_type=std_logic lab=bn4}
N 1000 120 1040 120 {lab=bn5}
C {devices/lab_pin.sym} 1040 120 0 1 {name=l_60 sig_type=std_logic lab=bn5}
N 1000 140 1040 140 {lab=bn6}
C {devices/lab_pin.sym} 1040 140 0 1 {name=l_61 sig_type=std_logic lab=bn6}
N 1000 160 1040 160 {lab=bn7}
C {devices/lab_pin.sym} 1040 160 0 1 {name=l_62 sig_type=std_logic lab=bn7}
C {../vga_half/vga_half.sym} 1200 0 0 0 {name=XHQM}
N 1100 0 1060 0 {lab=vqm}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l_63 sig_type=std_logic lab=vqm}
N 1100 20 1060 20 {lab=vcm}
C {devices/lab_pin.sym} 1060 20 0 0 {name=l_64 sig_type=std_logic lab=vcm}
N 1100 40 1060 40 {lab=nb2}
C {devices/lab_pin.sym} 1060 40 0 0 {name=l_65 sig_type=std_logic lab=nb2}
N 1100 60 1060 60 {lab=vdd}
C {devices/lab_pin.sym} 1060 60 0 0 {name=l_66 sig_type=std_logic lab=vdd}
N 1100 80 1060 80 {lab=vss}
C {devices/lab_pin.sym} 1060 80 0 0 {name=l_67 sig_type=std_logic lab=vss}
N 1300 0 1340 0 {lab=oqm}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l_68 sig_type=std_logic lab=oqm}
N 1300 20 1340 20 {lab=bn0}
C {devices/lab_pin.sym} 1340 20 0 1 {name=l_69 sig_type=std_logic lab=bn0}
N 1300 40 1340 40 {lab=bn1}
C {devices/lab_pin.sym} 1340 40 0 1 {name=l_70 sig_type=std_logic lab=bn1}
N 1300 60 1340 60 {lab=bn2}
C {devices/lab_pin.sym} 1340 60 0 1 {name=l_71 sig_type=std_logic lab=bn2}
N 1300 80 1340 80 {lab=bn3}
C {devices/lab_pin.sym} 1340 80 0 1 {name=l_72 sig_type=std_logic lab=bn3}
N 1300 100 1340 100 {lab=bn4}
C {devices/lab_pin.sym} 1340 100 0 1 {name=l_73 sig_type=std_logic lab=bn4}
N 1300 120 1340 120 {lab=bn5}
C {devices/lab_pin.sym} 1340 120 0 1 {name=l_74 sig_type=std_logic lab=bn5}
N 1300 140 1340 140 {lab=bn6}
C {devices/lab_pin.sym} 1340 140 0 1 {name=l_75 sig_type=std_logic lab=bn6}
N 1300 160 1340 160 {lab=bn7}
C {devices/lab_pin.sym} 1340 160 0 1 {name=l_76 sig_type=std_logic lab=bn7}
