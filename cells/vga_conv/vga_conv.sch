v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vga_conv: N = 8 taps, 7 stages XS0..XS6 (vr0..vr6) linked by XM0..XM5, input XI} -600 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -600 0 0 {name=p1 lab=vc}
C {devices/ipin.sym} -560 -570 0 0 {name=p2 lab=ib}
C {devices/ipin.sym} -560 -540 0 0 {name=p3 lab=nb2}
C {devices/iopin.sym} -560 -510 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -560 -480 0 0 {name=p5 lab=vss}
C {devices/ipin.sym} -560 -450 0 0 {name=p6 lab=vr0}
C {devices/ipin.sym} -560 -420 0 0 {name=p7 lab=vr1}
C {devices/ipin.sym} -560 -390 0 0 {name=p8 lab=vr2}
C {devices/ipin.sym} -560 -360 0 0 {name=p9 lab=vr3}
C {devices/ipin.sym} -560 -330 0 0 {name=p10 lab=vr4}
C {devices/ipin.sym} -560 -300 0 0 {name=p11 lab=vr5}
C {devices/ipin.sym} -560 -270 0 0 {name=p12 lab=vr6}
C {devices/iopin.sym} -560 -240 0 0 {name=p13 lab=bn0}
C {devices/iopin.sym} -560 -210 0 0 {name=p14 lab=bn1}
C {devices/iopin.sym} -560 -180 0 0 {name=p15 lab=bn2}
C {devices/iopin.sym} -560 -150 0 0 {name=p16 lab=bn3}
C {devices/iopin.sym} -560 -120 0 0 {name=p17 lab=bn4}
C {devices/iopin.sym} -560 -90 0 0 {name=p18 lab=bn5}
C {devices/iopin.sym} -560 -60 0 0 {name=p19 lab=bn6}
C {devices/iopin.sym} -560 -30 0 0 {name=p20 lab=bn7}
C {../vconv_in/vconv_in.sym} 0 0 0 0 {name=XI}
N -100 0 -140 0 {lab=ib}
C {devices/lab_pin.sym} -140 0 0 0 {name=l_1 sig_type=std_logic lab=ib}
N -100 20 -140 20 {lab=nb2}
C {devices/lab_pin.sym} -140 20 0 0 {name=l_2 sig_type=std_logic lab=nb2}
N -100 40 -140 40 {lab=vdd}
C {devices/lab_pin.sym} -140 40 0 0 {name=l_3 sig_type=std_logic lab=vdd}
N -100 60 -140 60 {lab=vss}
C {devices/lab_pin.sym} -140 60 0 0 {name=l_4 sig_type=std_logic lab=vss}
N 100 0 140 0 {lab=pb0}
C {devices/lab_pin.sym} 140 0 0 1 {name=l_5 sig_type=std_logic lab=pb0}
C {../vconv_stage/vconv_stage.sym} 300 0 0 0 {name=XS0}
N 200 0 160 0 {lab=vc}
C {devices/lab_pin.sym} 160 0 0 0 {name=l_6 sig_type=std_logic lab=vc}
N 200 20 160 20 {lab=vr0}
C {devices/lab_pin.sym} 160 20 0 0 {name=l_7 sig_type=std_logic lab=vr0}
N 200 40 160 40 {lab=pb0}
C {devices/lab_pin.sym} 160 40 0 0 {name=l_8 sig_type=std_logic lab=pb0}
N 200 60 160 60 {lab=vdd}
C {devices/lab_pin.sym} 160 60 0 0 {name=l_9 sig_type=std_logic lab=vdd}
N 400 0 440 0 {lab=ps0}
C {devices/lab_pin.sym} 440 0 0 1 {name=l_10 sig_type=std_logic lab=ps0}
N 400 20 440 20 {lab=bn7}
C {devices/lab_pin.sym} 440 20 0 1 {name=l_11 sig_type=std_logic lab=bn7}
C {../vconv_mirror/vconv_mirror.sym} 600 0 0 0 {name=XM0}
N 500 0 460 0 {lab=ps0}
C {devices/lab_pin.sym} 460 0 0 0 {name=l_12 sig_type=std_logic lab=ps0}
N 500 20 460 20 {lab=vdd}
C {devices/lab_pin.sym} 460 20 0 0 {name=l_13 sig_type=std_logic lab=vdd}
N 500 40 460 40 {lab=vss}
C {devices/lab_pin.sym} 460 40 0 0 {name=l_14 sig_type=std_logic lab=vss}
N 700 0 740 0 {lab=pb1}
C {devices/lab_pin.sym} 740 0 0 1 {name=l_15 sig_type=std_logic lab=pb1}
C {../vconv_stage/vconv_stage.sym} 900 0 0 0 {name=XS1}
N 800 0 760 0 {lab=vc}
C {devices/lab_pin.sym} 760 0 0 0 {name=l_16 sig_type=std_logic lab=vc}
N 800 20 760 20 {lab=vr1}
C {devices/lab_pin.sym} 760 20 0 0 {name=l_17 sig_type=std_logic lab=vr1}
N 800 40 760 40 {lab=pb1}
C {devices/lab_pin.sym} 760 40 0 0 {name=l_18 sig_type=std_logic lab=pb1}
N 800 60 760 60 {lab=vdd}
C {devices/lab_pin.sym} 760 60 0 0 {name=l_19 sig_type=std_logic lab=vdd}
N 1000 0 1040 0 {lab=ps1}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l_20 sig_type=std_logic lab=ps1}
N 1000 20 1040 20 {lab=bn6}
C {devices/lab_pin.sym} 1040 20 0 1 {name=l_21 sig_type=std_logic lab=bn6}
C {../vconv_mirror/vconv_mirror.sym} 1200 0 0 0 {name=XM1}
N 1100 0 1060 0 {lab=ps1}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l_22 sig_type=std_logic lab=ps1}
N 1100 20 1060 20 {lab=vdd}
C {devices/lab_pin.sym} 1060 20 0 0 {name=l_23 sig_type=std_logic lab=vdd}
N 1100 40 1060 40 {lab=vss}
C {devices/lab_pin.sym} 1060 40 0 0 {name=l_24 sig_type=std_logic lab=vss}
N 1300 0 1340 0 {lab=pb2}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l_25 sig_type=std_logic lab=pb2}
C {../vconv_stage/vconv_stage.sym} 1500 0 0 0 {name=XS2}
N 1400 0 1360 0 {lab=vc}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l_26 sig_type=std_logic lab=vc}
N 1400 20 1360 20 {lab=vr2}
C {devices/lab_pin.sym} 1360 20 0 0 {name=l_27 sig_type=std_logic lab=vr2}
N 1400 40 1360 40 {lab=pb2}
C {devices/lab_pin.sym} 1360 40 0 0 {name=l_28 sig_type=std_logic lab=pb2}
N 1400 60 1360 60 {lab=vdd}
C {devices/lab_pin.sym} 1360 60 0 0 {name=l_29 sig_type=std_logic lab=vdd}
N 1600 0 1640 0 {lab=ps2}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l_30 sig_type=std_logic lab=ps2}
N 1600 20 1640 20 {lab=bn5}
C {devices/lab_pin.sym} 1640 20 0 1 {name=l_31 sig_type=std_logic lab=bn5}
C {../vconv_mirror/vconv_mirror.sym} 1800 0 0 0 {name=XM2}
N 1700 0 1660 0 {lab=ps2}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l_32 sig_type=std_logic lab=ps2}
N 1700 20 1660 20 {lab=vdd}
C {devices/lab_pin.sym} 1660 20 0 0 {name=l_33 sig_type=std_logic lab=vdd}
N 1700 40 1660 40 {lab=vss}
C {devices/lab_pin.sym} 1660 40 0 0 {name=l_34 sig_type=std_logic lab=vss}
N 1900 0 1940 0 {lab=pb3}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l_35 sig_type=std_logic lab=pb3}
C {../vconv_stage/vconv_stage.sym} 2100 0 0 0 {name=XS3}
N 2000 0 1960 0 {lab=vc}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l_36 sig_type=std_logic lab=vc}
N 2000 20 1960 20 {lab=vr3}
C {devices/lab_pin.sym} 1960 20 0 0 {name=l_37 sig_type=std_logic lab=vr3}
N 2000 40 1960 40 {lab=pb3}
C {devices/lab_pin.sym} 1960 40 0 0 {name=l_38 sig_type=std_logic lab=pb3}
N 2000 60 1960 60 {lab=vdd}
C {devices/lab_pin.sym} 1960 60 0 0 {name=l_39 sig_type=std_logic lab=vdd}
N 2200 0 2240 0 {lab=ps3}
C {devices/lab_pin.sym} 2240 0 0 1 {name=l_40 sig_type=std_logic lab=ps3}
N 2200 20 2240 20 {lab=bn4}
C {devices/lab_pin.sym} 2240 20 0 1 {name=l_41 sig_type=std_logic lab=bn4}
C {../vconv_mirror/vconv_mirror.sym} 2400 0 0 0 {name=XM3}
N 2300 0 2260 0 {lab=ps3}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l_42 sig_type=std_logic lab=ps3}
N 2300 20 2260 20 {lab=vdd}
C {devices/lab_pin.sym} 2260 20 0 0 {name=l_43 sig_type=std_logic lab=vdd}
N 2300 40 2260 40 {lab=vss}
C {devices/lab_pin.sym} 2260 40 0 0 {name=l_44 sig_type=std_logic lab=vss}
N 2500 0 2540 0 {lab=pb4}
C {devices/lab_pin.sym} 2540 0 0 1 {name=l_45 sig_type=std_logic lab=pb4}
C {../vconv_stage/vconv_stage.sym} 2700 0 0 0 {name=XS4}
N 2600 0 2560 0 {lab=vc}
C {devices/lab_pin.sym} 2560 0 0 0 {name=l_46 sig_type=std_logic lab=vc}
N 2600 20 2560 20 {lab=vr4}
C {devices/lab_pin.sym} 2560 20 0 0 {name=l_47 sig_type=std_logic lab=vr4}
N 2600 40 2560 40 {lab=pb4}
C {devices/lab_pin.sym} 2560 40 0 0 {name=l_48 sig_type=std_logic lab=pb4}
N 2600 60 2560 60 {lab=vdd}
C {devices/lab_pin.sym} 2560 60 0 0 {name=l_49 sig_type=std_logic lab=vdd}
N 2800 0 2840 0 {lab=ps4}
C {devices/lab_pin.sym} 2840 0 0 1 {name=l_50 sig_type=std_logic lab=ps4}
N 2800 20 2840 20 {lab=bn3}
C {devices/lab_pin.sym} 2840 20 0 1 {name=l_51 sig_type=std_logic lab=bn3}
C {../vconv_mirror/vconv_mirror.sym} 0 300 0 0 {name=XM4}
N -100 300 -140 300 {lab=ps4}
C {devices/lab_pin.sym} -140 300 0 0 {name=l_52 sig_type=std_logic lab=ps4}
N -100 320 -140 320 {lab=vdd}
C {devices/lab_pin.sym} -140 320 0 0 {name=l_53 sig_type=std_logic lab=vdd}
N -100 340 -140 340 {lab=vss}
C {devices/lab_pin.sym} -140 340 0 0 {name=l_54 sig_type=std_logic lab=vss}
N 100 300 140 300 {lab=pb5}
C {devices/lab_pin.sym} 140 300 0 1 {name=l_55 sig_type=std_logic lab=pb5}
C {../vconv_stage/vconv_stage.sym} 300 300 0 0 {name=XS5}
N 200 300 160 300 {lab=vc}
C {devices/lab_pin.sym} 160 300 0 0 {name=l_56 sig_type=std_logic lab=vc}
N 200 320 160 320 {lab=vr5}
C {devices/lab_pin.sym} 160 320 0 0 {name=l_57 sig_type=std_logic lab=vr5}
N 200 340 160 340 {lab=pb5}
C {devices/lab_pin.sym} 160 340 0 0 {name=l_58 sig_type=std_logic lab=pb5}
N 200 360 160 360 {lab=vdd}
C {devices/lab_pin.sym} 160 360 0 0 {name=l_59 sig_type=std_logic lab=vdd}
N 400 300 440 300 {lab=ps5}
C {devices/lab_pin.sym} 440 300 0 1 {name=l_60 sig_type=std_logic lab=ps5}
N 400 320 440 320 {lab=bn2}
C {devices/lab_pin.sym} 440 320 0 1 {name=l_61 sig_type=std_logic lab=bn2}
C {../vconv_mirror/vconv_mirror.sym} 600 300 0 0 {name=XM5}
N 500 300 460 300 {lab=ps5}
C {devices/lab_pin.sym} 460 300 0 0 {name=l_62 sig_type=std_logic lab=ps5}
N 500 320 460 320 {lab=vdd}
C {devices/lab_pin.sym} 460 320 0 0 {name=l_63 sig_type=std_logic lab=vdd}
N 500 340 460 340 {lab=vss}
C {devices/lab_pin.sym} 460 340 0 0 {name=l_64 sig_type=std_logic lab=vss}
N 700 300 740 300 {lab=pb6}
C {devices/lab_pin.sym} 740 300 0 1 {name=l_65 sig_type=std_logic lab=pb6}
C {../vconv_stage/vconv_stage.sym} 900 300 0 0 {name=XS6}
N 800 300 760 300 {lab=vc}
C {devices/lab_pin.sym} 760 300 0 0 {name=l_66 sig_type=std_logic lab=vc}
N 800 320 760 320 {lab=vr6}
C {devices/lab_pin.sym} 760 320 0 0 {name=l_67 sig_type=std_logic lab=vr6}
N 800 340 760 340 {lab=pb6}
C {devices/lab_pin.sym} 760 340 0 0 {name=l_68 sig_type=std_logic lab=pb6}
N 800 360 760 360 {lab=vdd}
C {devices/lab_pin.sym} 760 360 0 0 {name=l_69 sig_type=std_logic lab=vdd}
N 1000 300 1040 300 {lab=bn0}
C {devices/lab_pin.sym} 1040 300 0 1 {name=l_70 sig_type=std_logic lab=bn0}
N 1000 320 1040 320 {lab=bn1}
C {devices/lab_pin.sym} 1040 320 0 1 {name=l_71 sig_type=std_logic lab=bn1}
