v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {lvga_n2: N=2 half VGA. XU0/XU1 ladder (t1 = vin/2), XP0 on t0=vin, XP1 on t1, XC0 steers the tail current (vc > vr0 -> XP0), XL the pfet load} -320 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=vin}
C {devices/ipin.sym} -300 -210 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -300 -180 0 0 {name=p5 lab=fb}
C {devices/ipin.sym} -300 -150 0 0 {name=p6 lab=vc}
C {devices/ipin.sym} -300 -120 0 0 {name=p7 lab=vr0}
C {devices/iopin.sym} -300 -90 0 0 {name=p8 lab=vbp}
C {devices/opin.sym} -300 -60 0 0 {name=p9 lab=out}
C {../ladder_unit/ladder_unit.sym} 0 0 0 0 {name=XU0}
N -100 0 -140 0 {lab=vin}
C {devices/lab_pin.sym} -140 0 0 0 {name=l_50 sig_type=std_logic lab=vin}
N 100 0 140 0 {lab=t1}
C {devices/lab_pin.sym} 140 0 0 1 {name=l_51 sig_type=std_logic lab=t1}
N -100 20 -140 20 {lab=vcm}
C {devices/lab_pin.sym} -140 20 0 0 {name=l_52 sig_type=std_logic lab=vcm}
N 100 20 140 20 {lab=vss}
C {devices/lab_pin.sym} 140 20 0 1 {name=l_53 sig_type=std_logic lab=vss}
C {../ladder_unit/ladder_unit.sym} 0 200 0 0 {name=XU1}
N -100 200 -140 200 {lab=t1}
C {devices/lab_pin.sym} -140 200 0 0 {name=l_54 sig_type=std_logic lab=t1}
N 100 200 140 200 {lab=t1}
C {devices/lab_pin.sym} 140 200 0 1 {name=l_55 sig_type=std_logic lab=t1}
N -100 220 -140 220 {lab=vcm}
C {devices/lab_pin.sym} -140 220 0 0 {name=l_56 sig_type=std_logic lab=vcm}
N 100 220 140 220 {lab=vss}
C {devices/lab_pin.sym} 140 220 0 1 {name=l_57 sig_type=std_logic lab=vss}
C {../seg_pair/seg_pair.sym} 500 0 0 0 {name=XP0}
N 400 0 360 0 {lab=vin}
C {devices/lab_pin.sym} 360 0 0 0 {name=l_58 sig_type=std_logic lab=vin}
N 400 20 360 20 {lab=fb}
C {devices/lab_pin.sym} 360 20 0 0 {name=l_59 sig_type=std_logic lab=fb}
N 600 0 640 0 {lab=d1}
C {devices/lab_pin.sym} 640 0 0 1 {name=l_60 sig_type=std_logic lab=d1}
N 600 20 640 20 {lab=out}
C {devices/lab_pin.sym} 640 20 0 1 {name=l_61 sig_type=std_logic lab=out}
N 400 40 360 40 {lab=bn0}
C {devices/lab_pin.sym} 360 40 0 0 {name=l_62 sig_type=std_logic lab=bn0}
N 600 40 640 40 {lab=vss}
C {devices/lab_pin.sym} 640 40 0 1 {name=l_63 sig_type=std_logic lab=vss}
C {../seg_pair/seg_pair.sym} 500 200 0 0 {name=XP1}
N 400 200 360 200 {lab=t1}
C {devices/lab_pin.sym} 360 200 0 0 {name=l_64 sig_type=std_logic lab=t1}
N 400 220 360 220 {lab=fb}
C {devices/lab_pin.sym} 360 220 0 0 {name=l_65 sig_type=std_logic lab=fb}
N 600 200 640 200 {lab=d1}
C {devices/lab_pin.sym} 640 200 0 1 {name=l_66 sig_type=std_logic lab=d1}
N 600 220 640 220 {lab=out}
C {devices/lab_pin.sym} 640 220 0 1 {name=l_67 sig_type=std_logic lab=out}
N 400 240 360 240 {lab=bn1}
C {devices/lab_pin.sym} 360 240 0 0 {name=l_68 sig_type=std_logic lab=bn1}
N 600 240 640 240 {lab=vss}
C {devices/lab_pin.sym} 640 240 0 1 {name=l_69 sig_type=std_logic lab=vss}
C {../conv_stage/conv_stage.sym} 1000 0 0 0 {name=XC0}
N 900 0 860 0 {lab=vc}
C {devices/lab_pin.sym} 860 0 0 0 {name=l_70 sig_type=std_logic lab=vc}
N 900 20 860 20 {lab=vr0}
C {devices/lab_pin.sym} 860 20 0 0 {name=l_71 sig_type=std_logic lab=vr0}
N 1100 0 1140 0 {lab=bn0}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l_72 sig_type=std_logic lab=bn0}
N 1100 20 1140 20 {lab=bn1}
C {devices/lab_pin.sym} 1140 20 0 1 {name=l_73 sig_type=std_logic lab=bn1}
N 900 40 860 40 {lab=vbp}
C {devices/lab_pin.sym} 860 40 0 0 {name=l_74 sig_type=std_logic lab=vbp}
N 1100 40 1140 40 {lab=vdd}
C {devices/lab_pin.sym} 1140 40 0 1 {name=l_75 sig_type=std_logic lab=vdd}
C {../fs_load/fs_load.sym} 1000 200 0 0 {name=XL}
N 900 200 860 200 {lab=d1}
C {devices/lab_pin.sym} 860 200 0 0 {name=l_76 sig_type=std_logic lab=d1}
N 1100 200 1140 200 {lab=out}
C {devices/lab_pin.sym} 1140 200 0 1 {name=l_77 sig_type=std_logic lab=out}
N 900 220 860 220 {lab=vbp}
C {devices/lab_pin.sym} 860 220 0 0 {name=l_78 sig_type=std_logic lab=vbp}
N 1100 220 1140 220 {lab=vdd}
C {devices/lab_pin.sym} 1140 220 0 1 {name=l_79 sig_type=std_logic lab=vdd}
