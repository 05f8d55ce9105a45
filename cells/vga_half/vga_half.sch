v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vga_half: N = 8 taps: ladder XU0..XU7 (the last one terminates t7), pairs XP0..XP7 on bn0..bn7, load and second stage XL, feedback XF (1 + R2/R1 = 16)} -600 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -600 0 0 {name=p1 lab=vin}
C {devices/ipin.sym} -560 -570 0 0 {name=p2 lab=vcm}
C {devices/ipin.sym} -560 -540 0 0 {name=p3 lab=nb2}
C {devices/opin.sym} -560 -510 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -560 -480 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -560 -450 0 0 {name=p6 lab=vss}
C {devices/iopin.sym} -560 -420 0 0 {name=p7 lab=bn0}
C {devices/iopin.sym} -560 -390 0 0 {name=p8 lab=bn1}
C {devices/iopin.sym} -560 -360 0 0 {name=p9 lab=bn2}
C {devices/iopin.sym} -560 -330 0 0 {name=p10 lab=bn3}
C {devices/iopin.sym} -560 -300 0 0 {name=p11 lab=bn4}
C {devices/iopin.sym} -560 -270 0 0 {name=p12 lab=bn5}
C {devices/iopin.sym} -560 -240 0 0 {name=p13 lab=bn6}
C {devices/iopin.sym} -560 -210 0 0 {name=p14 lab=bn7}
C {../ladder_unit/ladder_unit.sym} 0 0 0 0 {name=XU0}
N -100 0 -140 0 {lab=vin}
C {devices/lab_pin.sym} -140 0 0 0 {name=l_1 sig_type=std_logic lab=vin}
N 100 0 140 0 {lab=t1}
C {devices/lab_pin.sym} 140 0 0 1 {name=l_2 sig_type=std_logic lab=t1}
N -100 20 -140 20 {lab=vcm}
C {devices/lab_pin.sym} -140 20 0 0 {name=l_3 sig_type=std_logic lab=vcm}
N 100 20 140 20 {lab=vss}
C {devices/lab_pin.sym} 140 20 0 1 {name=l_4 sig_type=std_logic lab=vss}
C {../ladder_unit/ladder_unit.sym} 300 0 0 0 {name=XU1}
N 200 0 160 0 {lab=t1}
C {devices/lab_pin.sym} 160 0 0 0 {name=l_5 sig_type=std_logic lab=t1}
N 400 0 440 0 {lab=t2}
C {devices/lab_pin.sym} 440 0 0 1 {name=l_6 sig_type=std_logic lab=t2}
N 200 20 160 20 {lab=vcm}
C {devices/lab_pin.sym} 160 20 0 0 {name=l_7 sig_type=std_logic lab=vcm}
N 400 20 440 20 {lab=vss}
C {devices/lab_pin.sym} 440 20 0 1 {name=l_8 sig_type=std_logic lab=vss}
C {../ladder_unit/ladder_unit.sym} 600 0 0 0 {name=XU2}
N 500 0 460 0 {lab=t2}
C {devices/lab_pin.sym} 460 0 0 0 {name=l_9 sig_type=std_logic lab=t2}
N 700 0 740 0 {lab=t3}
C {devices/lab_pin.sym} 740 0 0 1 {name=l_10 sig_type=std_logic lab=t3}
N 500 20 460 20 {lab=vcm}
C {devices/lab_pin.sym} 460 20 0 0 {name=l_11 sig_type=std_logic lab=vcm}
N 700 20 740 20 {lab=vss}
C {devices/lab_pin.sym} 740 20 0 1 {name=l_12 sig_type=std_logic lab=vss}
C {../ladder_unit/ladder_unit.sym} 900 0 0 0 {name=XU3}
N 800 0 760 0 {lab=t3}
C {devices/lab_pin.sym} 760 0 0 0 {name=l_13 sig_type=std_logic lab=t3}
N 1000 0 1040 0 {lab=t4}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l_14 sig_type=std_logic lab=t4}
N 800 20 760 20 {lab=vcm}
C {devices/lab_pin.sym} 760 20 0 0 {name=l_15 sig_type=std_logic lab=vcm}
N 1000 20 1040 20 {lab=vss}
C {devices/lab_pin.sym} 1040 20 0 1 {name=l_16 sig_type=std_logic lab=vss}
C {../ladder_unit/ladder_unit.sym} 1200 0 0 0 {name=XU4}
N 1100 0 1060 0 {lab=t4}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l_17 sig_type=std_logic lab=t4}
N 1300 0 1340 0 {lab=t5}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l_18 sig_type=std_logic lab=t5}
N 1100 20 1060 20 {lab=vcm}
C {devices/lab_pin.sym} 1060 20 0 0 {name=l_19 sig_type=std_logic lab=vcm}
N 1300 20 1340 20 {lab=vss}
C {devices/lab_pin.sym} 1340 20 0 1 {name=l_20 sig_type=std_logic lab=vss}
C {../ladder_unit/ladder_unit.sym} 1500 0 0 0 {name=XU5}
N 1400 0 1360 0 {lab=t5}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l_21 sig_type=std_logic lab=t5}
N 1600 0 1640 0 {lab=t6}
C {devices/lab_pin.sym} 1640 0 0 1 {name=l_22 sig_type=std_logic lab=t6}
N 1400 20 1360 20 {lab=vcm}
C {devices/lab_pin.sym} 1360 20 0 0 {name=l_23 sig_type=std_logic lab=vcm}
N 1600 20 1640 20 {lab=vss}
C {devices/lab_pin.sym} 1640 20 0 1 {name=l_24 sig_type=std_logic lab=vss}
C {../ladder_unit/ladder_unit.sym} 1800 0 0 0 {name=XU6}
N 1700 0 1660 0 {lab=t6}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l_25 sig_type=std_logic lab=t6}
N 1900 0 1940 0 {lab=t7}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l_26 sig_type=std_logic lab=t7}
N 1700 20 1660 20 {lab=vcm}
C {devices/lab_pin.sym} 1660 20 0 0 {name=l_27 sig_type=std_logic lab=vcm}
N 1900 20 1940 20 {lab=vss}
C {devices/lab_pin.sym} 1940 20 0 1 {name=l_28 sig_type=std_logic lab=vss}
C {../ladder_unit/ladder_unit.sym} 2100 0 0 0 {name=XU7}
N 2000 0 1960 0 {lab=t7}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l_29 sig_type=std_logic lab=t7}
N 2200 0 2240 0 {lab=t7}
C {devices/lab_pin.sym} 2240 0 0 1 {name=l_30 sig_type=std_logic lab=t7}
N 2000 20 1960 20 {lab=vcm}
C {devices/lab_pin.sym} 1960 20 0 0 {name=l_31 sig_type=std_logic lab=vcm}
N 2200 20 2240 20 {lab=vss}
C {devices/lab_pin.sym} 2240 20 0 1 {name=l_32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 0 0 0 {name=DL
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 2400 -30 2400 -60 {lab=vcm}
C {devices/lab_pin.sym} 2400 -60 0 1 {name=l_33 sig_type=std_logic lab=vcm}
N 2400 30 2400 60 {lab=vcm}
C {devices/lab_pin.sym} 2400 60 0 1 {name=l_34 sig_type=std_logic lab=vcm}
N 2380 0 2340 0 {lab=vss}
C {devices/lab_pin.sym} 2340 0 0 0 {name=l_35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2700 0 0 0 {name=DR
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 2700 -30 2700 -60 {lab=vcm}
C {devices/lab_pin.sym} 2700 -60 0 1 {name=l_36 sig_type=std_logic lab=vcm}
N 2700 30 2700 60 {lab=vcm}
C {devices/lab_pin.sym} 2700 60 0 1 {name=l_37 sig_type=std_logic lab=vcm}
N 2680 0 2640 0 {lab=vss}
C {devices/lab_pin.sym} 2640 0 0 0 {name=l_38 sig_type=std_logic lab=vss}
C {../vga_seg/vga_seg.sym} 0 300 0 0 {name=XP0}
N -100 300 -140 300 {lab=vin}
C {devices/lab_pin.sym} -140 300 0 0 {name=l_39 sig_type=std_logic lab=vin}
N -100 320 -140 320 {lab=fb}
C {devices/lab_pin.sym} -140 320 0 0 {name=l_40 sig_type=std_logic lab=fb}
N -100 340 -140 340 {lab=vss}
C {devices/lab_pin.sym} -140 340 0 0 {name=l_41 sig_type=std_logic lab=vss}
N 100 300 140 300 {lab=d1}
C {devices/lab_pin.sym} 140 300 0 1 {name=l_42 sig_type=std_logic lab=d1}
N 100 320 140 320 {lab=d2}
C {devices/lab_pin.sym} 140 320 0 1 {name=l_43 sig_type=std_logic lab=d2}
N 100 340 140 340 {lab=bn0}
C {devices/lab_pin.sym} 140 340 0 1 {name=l_44 sig_type=std_logic lab=bn0}
C {../vga_seg/vga_seg.sym} 300 300 0 0 {name=XP1}
N 200 300 160 300 {lab=t1}
C {devices/lab_pin.sym} 160 300 0 0 {name=l_45 sig_type=std_logic lab=t1}
N 200 320 160 320 {lab=fb}
C {devices/lab_pin.sym} 160 320 0 0 {name=l_46 sig_type=std_logic lab=fb}
N 200 340 160 340 {lab=vss}
C {devices/lab_pin.sym} 160 340 0 0 {name=l_47 sig_type=std_logic lab=vss}
N 400 300 440 300 {lab=d1}
C {devices/lab_pin.sym} 440 300 0 1 {name=l_48 sig_type=std_logic lab=d1}
N 400 320 440 320 {lab=d2}
C {devices/lab_pin.sym} 440 320 0 1 {name=l_49 sig_type=std_logic lab=d2}
N 400 340 440 340 {lab=bn1}
C {devices/lab_pin.sym} 440 340 0 1 {name=l_50 sig_type=std_logic lab=bn1}
C {../vga_seg/vga_seg.sym} 600 300 0 0 {name=XP2}
N 500 300 460 300 {lab=t2}
C {devices/lab_pin.sym} 460 300 0 0 {name=l_51 sig_type=std_logic lab=t2}
N 500 320 460 320 {lab=fb}
C {devices/lab_pin.sym} 460 320 0 0 {name=l_52 sig_type=std_logic lab=fb}
N 500 340 460 340 {lab=vss}
C {devices/lab_pin.sym} 460 340 0 0 {name=l_53 sig_type=std_logic lab=vss}
N 700 300 740 300 {lab=d1}
C {devices/lab_pin.sym} 740 300 0 1 {name=l_54 sig_type=std_logic lab=d1}
N 700 320 740 320 {lab=d2}
C {devices/lab_pin.sym} 740 320 0 1 {name=l_55 sig_type=std_logic lab=d2}
N 700 340 740 340 {lab=bn2}
C {devices/lab_pin.sym} 740 340 0 1 {name=l_56 sig_type=std_logic lab=bn2}
C {../vga_seg/vga_seg.sym} 900 300 0 0 {name=XP3}
N 800 300 760 300 {lab=t3}
C {devices/lab_pin.sym} 760 300 0 0 {name=l_57 sig_type=std_logic lab=t3}
N 800 320 760 320 {lab=fb}
C {devices/lab_pin.sym} 760 320 0 0 {name=l_58 sig_type=std_logic lab=fb}
N 800 340 760 340 {lab=vss}
C {devices/lab_pin.sym} 760 340 0 0 {name=l_59 sig_type=std_logic lab=vss}
N 1000 300 1040 300 {lab=d1}
C {devices/lab_pin.sym} 1040 300 0 1 {name=l_60 sig_type=std_logic lab=d1}
N 1000 320 1040 320 {lab=d2}
C {devices/lab_pin.sym} 1040 320 0 1 {name=l_61 sig_type=std_logic lab=d2}
N 1000 340 1040 340 {lab=bn3}
C {devices/lab_pin.sym} 1040 340 0 1 {name=l_62 sig_type=std_logic lab=bn3}
C {../vga_seg/vga_seg.sym} 1200 300 0 0 {name=XP4}
N 1100 300 1060 300 {lab=t4}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l_63 sig_type=std_logic lab=t4}
N 1100 320 1060 320 {lab=fb}
C {devices/lab_pin.sym} 1060 320 0 0 {name=l_64 sig_type=std_logic lab=fb}
N 1100 340 1060 340 {lab=vss}
C {devices/lab_pin.sym} 1060 340 0 0 {name=l_65 sig_type=std_logic lab=vss}
N 1300 300 1340 300 {lab=d1}
C {devices/lab_pin.sym} 1340 300 0 1 {name=l_66 sig_type=std_logic lab=d1}
N 1300 320 1340 320 {lab=d2}
C {devices/lab_pin.sym} 1340 320 0 1 {name=l_67 sig_type=std_logic lab=d2}
N 1300 340 1340 340 {lab=bn4}
C {devices/lab_pin.sym} 1340 340 0 1 {name=l_68 sig_type=std_logic lab=bn4}
C {../vga_seg/vga_seg.sym} 1500 300 0 0 {name=XP5}
N 1400 300 1360 300 {lab=t5}
C {devices/lab_pin.sym} 1360 300 0 0 {name=l_69 sig_type=std_logic lab=t5}
N 1400 320 1360 320 {lab=fb}
C {devices/lab_pin.sym} 1360 320 0 0 {name=l_70 sig_type=std_logic lab=fb}
N 1400 340 1360 340 {lab=vss}
C {devices/lab_pin.sym} 1360 340 0 0 {name=l_71 sig_type=std_logic lab=vss}
N 1600 300 1640 300 {lab=d1}
C {devices/lab_pin.sym} 1640 300 0 1 {name=l_72 sig_type=std_logic lab=d1}
N 1600 320 1640 320 {lab=d2}
C {devices/lab_pin.sym} 1640 320 0 1 {name=l_73 sig_type=std_logic lab=d2}
N 1600 340 1640 340 {lab=bn5}
C {devices/lab_pin.sym} 1640 340 0 1 {name=l_74 sig_type=std_logic lab=bn5}
C {../vga_seg/vga_seg.sym} 1800 300 0 0 {name=XP6}
N 1700 300 1660 300 {lab=t6}
C {devices/lab_pin.sym} 1660 300 0 0 {name=l_75 sig_type=std_logic lab=t6}
N 1700 320 1660 320 {lab=fb}
C {devices/lab_pin.sym} 1660 320 0 0 {name=l_76 sig_type=std_logic lab=fb}
N 1700 340 1660 340 {lab=vss}
C {devices/lab_pin.sym} 1660 340 0 0 {name=l_77 sig_type=std_logic lab=vss}
N 1900 300 1940 300 {lab=d1}
C {devices/lab_pin.sym} 1940 300 0 1 {name=l_78 sig_type=std_logic lab=d1}
N 1900 320 1940 320 {lab=d2}
C {devices/lab_pin.sym} 1940 320 0 1 {name=l_79 sig_type=std_logic lab=d2}
N 1900 340 1940 340 {lab=bn6}
C {devices/lab_pin.sym} 1940 340 0 1 {name=l_80 sig_type=std_logic lab=bn6}
C {../vga_seg/vga_seg.sym} 2100 300 0 0 {name=XP7}
N 2000 300 1960 300 {lab=t7}
C {devices/lab_pin.sym} 1960 300 0 0 {name=l_81 sig_type=std_logic lab=t7}
N 2000 320 1960 320 {lab=fb}
C {devices/lab_pin.sym} 1960 320 0 0 {name=l_82 sig_type=std_logic lab=fb}
N 2000 340 1960 340 {lab=vss}
C {devices/lab_pin.sym} 1960 340 0 0 {name=l_83 sig_type=std_logic lab=vss}
N 2200 300 2240 300 {lab=d1}
C {devices/lab_pin.sym} 2240 300 0 1 {name=l_84 sig_type=std_logic lab=d1}
N 2200 320 2240 320 {lab=d2}
C {devices/lab_pin.sym} 2240 320 0 1 {name=l_85 sig_type=std_logic lab=d2}
N 2200 340 2240 340 {lab=bn7}
C {devices/lab_pin.sym} 2240 340 0 1 {name=l_86 sig_type=std_logic lab=bn7}
C {../vga_load/vga_load.sym} 2400 300 0 0 {name=XL}
N 2300 300 2260 300 {lab=nb2}
C {devices/lab_pin.sym} 2260 300 0 0 {name=l_87 sig_type=std_logic lab=nb2}
N 2300 320 2260 320 {lab=vdd}
C {devices/lab_pin.sym} 2260 320 0 0 {name=l_88 sig_type=std_logic lab=vdd}
N 2300 340 2260 340 {lab=vss}
C {devices/lab_pin.sym} 2260 340 0 0 {name=l_89 sig_type=std_logic lab=vss}
N 2500 300 2540 300 {lab=d1}
C {devices/lab_pin.sym} 2540 300 0 1 {name=l_90 sig_type=std_logic lab=d1}
N 2500 320 2540 320 {lab=d2}
C {devices/lab_pin.sym} 2540 320 0 1 {name=l_91 sig_type=std_logic lab=d2}
N 2500 340 2540 340 {lab=out}
C {devices/lab_pin.sym} 2540 340 0 1 {name=l_92 sig_type=std_logic lab=out}
C {../vga_fb/vga_fb.sym} 2700 300 0 0 {name=XF}
N 2600 300 2560 300 {lab=vss}
C {devices/lab_pin.sym} 2560 300 0 0 {name=l_93 sig_type=std_logic lab=vss}
N 2800 300 2840 300 {lab=out}
C {devices/lab_pin.sym} 2840 300 0 1 {name=l_94 sig_type=std_logic lab=out}
N 2800 320 2840 320 {lab=fb}
C {devices/lab_pin.sym} 2840 320 0 1 {name=l_95 sig_type=std_logic lab=fb}
N 2800 340 2840 340 {lab=vcm}
C {devices/lab_pin.sym} 2840 340 0 1 {name=l_96 sig_type=std_logic lab=vcm}
