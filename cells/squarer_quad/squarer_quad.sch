v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {squarer_quad: cells XCI XCQ XCS1 XCS2 XCD1 XCD2, AC coupling to hu and hl, output vsq = R_L (i(op) - i(om))} -600 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -600 0 0 {name=p1 lab=oip}
C {devices/ipin.sym} -560 -570 0 0 {name=p2 lab=oim}
C {devices/ipin.sym} -560 -540 0 0 {name=p3 lab=oqp}
C {devices/ipin.sym} -560 -510 0 0 {name=p4 lab=oqm}
C {devices/ipin.sym} -560 -480 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -560 -450 0 0 {name=p6 lab=ib}
C {devices/ipin.sym} -560 -420 0 0 {name=p7 lab=pre}
C {devices/ipin.sym} -560 -390 0 0 {name=p8 lab=preb}
C {devices/iopin.sym} -560 -360 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -560 -330 0 0 {name=p10 lab=vss}
C {devices/opin.sym} -560 -300 0 0 {name=p11 lab=vsq}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=NB
L=2
W=6.4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 -30 60 -30 {lab=ib}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l_1 sig_type=std_logic lab=ib}
N -20 0 -60 0 {lab=ib}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_2 sig_type=std_logic lab=ib}
N 20 30 60 30 {lab=vss}
C {devices/lab_pin.sym} 60 30 0 1 {name=l_3 sig_type=std_logic lab=vss}
N 20 0 60 0 {lab=vss}
C {devices/lab_pin.sym} 60 0 0 1 {name=l_4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=NP
L=2
W=6.4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 -30 360 -30 {lab=pb}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l_5 sig_type=std_logic lab=pb}
N 280 0 240 0 {lab=ib}
C {devices/lab_pin.sym} 240 0 0 0 {name=l_6 sig_type=std_logic lab=ib}
N 320 30 360 30 {lab=vss}
C {devices/lab_pin.sym} 360 30 0 1 {name=l_7 sig_type=std_logic lab=vss}
N 320 0 360 0 {lab=vss}
C {devices/lab_pin.sym} 360 0 0 1 {name=l_8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=PB
L=2
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 30 660 30 {lab=pb}
C {devices/lab_pin.sym} 660 30 0 1 {name=l_9 sig_type=std_logic lab=pb}
N 580 0 540 0 {lab=pb}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_10 sig_type=std_logic lab=pb}
N 620 -30 660 -30 {lab=vdd}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l_11 sig_type=std_logic lab=vdd}
N 620 0 660 0 {lab=vdd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l_12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=PC
L=2
W=10
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 920 30 960 30 {lab=hu}
C {devices/lab_pin.sym} 960 30 0 1 {name=l_13 sig_type=std_logic lab=hu}
N 880 0 840 0 {lab=pb}
C {devices/lab_pin.sym} 840 0 0 0 {name=l_14 sig_type=std_logic lab=pb}
N 920 -30 960 -30 {lab=vdd}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l_15 sig_type=std_logic lab=vdd}
N 920 0 960 0 {lab=vdd}
C {devices/lab_pin.sym} 960 0 0 1 {name=l_16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=R2
L=76
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1200 -30 1200 -60 {lab=hu}
C {devices/lab_pin.sym} 1200 -60 0 1 {name=l_17 sig_type=std_logic lab=hu}
N 1200 30 1200 60 {lab=vcm}
C {devices/lab_pin.sym} 1200 60 0 1 {name=l_18 sig_type=std_logic lab=vcm}
N 1180 0 1140 0 {lab=vss}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l_19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=NC
L=2
W=16
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1520 -30 1560 -30 {lab=vcm}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l_20 sig_type=std_logic lab=vcm}
N 1480 0 1440 0 {lab=ib}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l_21 sig_type=std_logic lab=ib}
N 1520 30 1560 30 {lab=vss}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l_22 sig_type=std_logic lab=vss}
N 1520 0 1560 0 {lab=vss}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l_23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CIPU
W=22
L=22
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 1800 -30 1800 -60 {lab=oip}
C {devices/lab_pin.sym} 1800 -60 0 1 {name=l_24 sig_type=std_logic lab=oip}
N 1800 30 1800 60 {lab=ipu}
C {devices/lab_pin.sym} 1800 60 0 1 {name=l_25 sig_type=std_logic lab=ipu}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 0 0 0 {name=RIPU
L=846
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 2100 -30 2100 -60 {lab=ipu}
C {devices/lab_pin.sym} 2100 -60 0 1 {name=l_26 sig_type=std_logic lab=ipu}
N 2100 30 2100 60 {lab=hu}
C {devices/lab_pin.sym} 2100 60 0 1 {name=l_27 sig_type=std_logic lab=hu}
N 2080 0 2040 0 {lab=vss}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l_28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CIPL
W=22
L=22
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 2400 -30 2400 -60 {lab=oip}
C {devices/lab_pin.sym} 2400 -60 0 1 {name=l_29 sig_type=std_logic lab=oip}
N 2400 30 2400 60 {lab=ipl}
C {devices/lab_pin.sym} 2400 60 0 1 {name=l_30 sig_type=std_logic lab=ipl}
C {sky130_fd_pr/res_high_po_0p69.sym} 2700 0 0 0 {name=RIPL
L=846
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 2700 -30 2700 -60 {lab=ipl}
C {devices/lab_pin.sym} 2700 -60 0 1 {name=l_31 sig_type=std_logic lab=ipl}
N 2700 30 2700 60 {lab=vcm}
C {devices/lab_pin.sym} 2700 60 0 1 {name=l_32 sig_type=std_logic lab=vcm}
N 2680 0 2640 0 {lab=vss}
C {devices/lab_pin.sym} 2640 0 0 0 {name=l_33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=SIPU
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 330 60 330 {lab=ipu}
C {devices/lab_pin.sym} 60 330 0 1 {name=l_34 sig_type=std_logic lab=ipu}
N -20 300 -60 300 {lab=preb}
C {devices/lab_pin.sym} -60 300 0 0 {name=l_35 sig_type=std_logic lab=preb}
N 20 270 60 270 {lab=hu}
C {devices/lab_pin.sym} 60 270 0 1 {name=l_36 sig_type=std_logic lab=hu}
N 20 300 60 300 {lab=vdd}
C {devices/lab_pin.sym} 60 300 0 1 {name=l_37 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=SIPL
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 270 360 270 {lab=ipl}
C {devices/lab_pin.sym} 360 270 0 1 {name=l_38 sig_type=std_logic lab=ipl}
N 280 300 240 300 {lab=pre}
C {devices/lab_pin.sym} 240 300 0 0 {name=l_39 sig_type=std_logic lab=pre}
N 320 330 360 330 {lab=vcm}
C {devices/lab_pin.sym} 360 330 0 1 {name=l_40 sig_type=std_logic lab=vcm}
N 320 300 360 300 {lab=vss}
C {devices/lab_pin.sym} 360 300 0 1 {name=l_41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=CIMU
W=22
L=22
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 600 270 600 240 {lab=oim}
C {devices/lab_pin.sym} 600 240 0 1 {name=l_42 sig_type=std_logic lab=oim}
N 600 330 600 360 {lab=imu}
C {devices/lab_pin.sym} 600 360 0 1 {name=l_43 sig_type=std_logic lab=imu}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 300 0 0 {name=RIMU
L=846
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 900 270 900 240 {lab=imu}
C {devices/lab_pin.sym} 900 240 0 1 {name=l_44 sig_type=std_logic lab=imu}
N 900 330 900 360 {lab=hu}
C {devices/lab_pin.sym} 900 360 0 1 {name=l_45 sig_type=std_logic lab=hu}
N 880 300 840 300 {lab=vss}
C {devices/lab_pin.sym} 840 300 0 0 {name=l_46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CIML
W=22
L=22
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 1200 270 1200 240 {lab=oim}
C {devices/lab_pin.sym} 1200 240 0 1 {name=l_47 sig_type=std_logic lab=oim}
N 1200 330 1200 360 {lab=iml}
C {devices/lab_pin.sym} 1200 360 0 1 {name=l_48 sig_type=std_logic lab=iml}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 300 0 0 {name=RIML
L=846
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 1500 270 1500 240 {lab=iml}
C {devices/lab_pin.sym} 1500 240 0 1 {name=l_49 sig_type=std_logic lab=iml}
N 1500 330 1500 360 {lab=vcm}
C {devices/lab_pin.sym} 1500 360 0 1 {name=l_50 sig_type=std_logic lab=vcm}
N 1480 300 1440 300 {lab=vss}
C {devices/lab_pin.sym} 1440 300 0 0 {name=l_51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=SIMU
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1820 330 1860 330 {lab=imu}
C {devices/lab_pin.sym} 1860 330 0 1 {name=l_52 sig_type=std_logic lab=imu}
N 1780 300 1740 300 {lab=preb}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l_53 sig_type=std_logic lab=preb}
N 1820 270 1860 270 {lab=hu}
C {devices/lab_pin.sym} 1860 270 0 1 {name=l_54 sig_type=std_logic lab=hu}
N 1820 300 1860 300 {lab=vdd}
C {devices/lab_pin.sym} 1860 300 0 1 {name=l_55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=SIML
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2120 270 2160 270 {lab=iml}
C {devices/lab_pin.sym} 2160 270 0 1 {name=l_56 sig_type=std_logic lab=iml}
N 2080 300 2040 300 {lab=pre}
C {devices/lab_pin.sym} 2040 300 0 0 {name=l_57 sig_type=std_logic lab=pre}
N 2120 330 2160 330 {lab=vcm}
C {devices/lab_pin.sym} 2160 330 0 1 {name=l_58 sig_type=std_logic lab=vcm}
N 2120 300 2160 300 {lab=vss}
C {devices/lab_pin.sym} 2160 300 0 1 {name=l_59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 0 0 {name=CQPU
W=22
L=22
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 2400 270 2400 240 {lab=oqp}
C {devices/lab_pin.sym} 2400 240 0 1 {name=l_60 sig_type=std_logic lab=oqp}
N 2400 330 2400 360 {lab=qpu}
C {devices/lab_pin.sym} 2400 360 0 1 {name=l_61 sig_type=std_logic lab=qpu}
C {sky130_fd_pr/res_high_po_0p69.sym} 2700 300 0 0 {name=RQPU
L=846
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 2700 270 2700 240 {lab=qpu}
C {devices/lab_pin.sym} 2700 240 0 1 {name=l_62 sig_type=std_logic lab=qpu}
N 2700 330 2700 360 {lab=hu}
C {devices/lab_pin.sym} 2700 360 0 1 {name=l_63 sig_type=std_logic lab=hu}
N 2680 300 2640 300 {lab=vss}
C {devices/lab_pin.sym} 2640 300 0 0 {name=l_64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CQPL
W=22
L=22
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 0 570 0 540 {lab=oqp}
C {devices/lab_pin.sym} 0 540 0 1 {name=l_65 sig_type=std_logic lab=oqp}
N 0 630 0 660 {lab=qpl}
C {devices/lab_pin.sym} 0 660 0 1 {name=l_66 sig_type=std_logic lab=qpl}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 600 0 0 {name=RQPL
L=846
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 300 570 300 540 {lab=qpl}
C {devices/lab_pin.sym} 300 540 0 1 {name=l_67 sig_type=std_logic lab=qpl}
N 300 630 300 660 {lab=vcm}
C {devices/lab_pin.sym} 300 660 0 1 {name=l_68 sig_type=std_logic lab=vcm}
N 280 600 240 600 {lab=vss}
C {devices/lab_pin.sym} 240 600 0 0 {name=l_69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=SQPU
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 630 660 630 {lab=qpu}
C {devices/lab_pin.sym} 660 630 0 1 {name=l_70 sig_type=std_logic lab=qpu}
N 580 600 540 600 {lab=preb}
C {devices/lab_pin.sym} 540 600 0 0 {name=l_71 sig_type=std_logic lab=preb}
N 620 570 660 570 {lab=hu}
C {devices/lab_pin.sym} 660 570 0 1 {name=l_72 sig_type=std_logic lab=hu}
N 620 600 660 600 {lab=vdd}
C {devices/lab_pin.sym} 660 600 0 1 {name=l_73 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=SQPL
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 570 960 570 {lab=qpl}
C {devices/lab_pin.sym} 960 570 0 1 {name=l_74 sig_type=std_logic lab=qpl}
N 880 600 840 600 {lab=pre}
C {devices/lab_pin.sym} 840 600 0 0 {name=l_75 sig_type=std_logic lab=pre}
N 920 630 960 630 {lab=vcm}
C {devices/lab_pin.sym} 960 630 0 1 {name=l_76 sig_type=std_logic lab=vcm}
N 920 600 960 600 {lab=vss}
C {devices/lab_pin.sym} 960 600 0 1 {name=l_77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CQMU
W=22
L=22
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 1200 570 1200 540 {lab=oqm}
C {devices/lab_pin.sym} 1200 540 0 1 {name=l_78 sig_type=std_logic lab=oqm}
N 1200 630 1200 660 {lab=qmu}
C {devices/lab_pin.sym} 1200 660 0 1 {name=l_79 sig_type=std_logic lab=qmu}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 600 0 0 {name=RQMU
L=846
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 1500 570 1500 540 {lab=qmu}
C {devices/lab_pin.sym} 1500 540 0 1 {name=l_80 sig_type=std_logic lab=qmu}
N 1500 630 1500 660 {lab=hu}
C {devices/lab_pin.sym} 1500 660 0 1 {name=l_81 sig_type=std_logic lab=hu}
N 1480 600 1440 600 {lab=vss}
C {devices/lab_pin.sym} 1440 600 0 0 {name=l_82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=CQML
W=22
L=22
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 1800 570 1800 540 {lab=oqm}
C {devices/lab_pin.sym} 1800 540 0 1 {name=l_83 sig_type=std_logic lab=oqm}
N 1800 630 1800 660 {lab=qml}
C {devices/lab_pin.sym} 1800 660 0 1 {name=l_84 sig_type=std_logic lab=qml}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 600 0 0 {name=RQML
L=846
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 2100 570 2100 540 {lab=qml}
C {devices/lab_pin.sym} 2100 540 0 1 {name=l_85 sig_type=std_logic lab=qml}
N 2100 630 2100 660 {lab=vcm}
C {devices/lab_pin.sym} 2100 660 0 1 {name=l_86 sig_type=std_logic lab=vcm}
N 2080 600 2040 600 {lab=vss}
C {devices/lab_pin.sym} 2040 600 0 0 {name=l_87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=SQMU
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2420 630 2460 630 {lab=qmu}
C {devices/lab_pin.sym} 2460 630 0 1 {name=l_88 sig_type=std_logic lab=qmu}
N 2380 600 2340 600 {lab=preb}
C {devices/lab_pin.sym} 2340 600 0 0 {name=l_89 sig_type=std_logic lab=preb}
N 2420 570 2460 570 {lab=hu}
C {devices/lab_pin.sym} 2460 570 0 1 {name=l_90 sig_type=std_logic lab=hu}
N 2420 600 2460 600 {lab=vdd}
C {devices/lab_pin.sym} 2460 600 0 1 {name=l_91 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=SQML
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2720 570 2760 570 {lab=qml}
C {devices/lab_pin.sym} 2760 570 0 1 {name=l_92 sig_type=std_logic lab=qml}
N 2680 600 2640 600 {lab=pre}
C {devices/lab_pin.sym} 2640 600 0 0 {name=l_93 sig_type=std_logic lab=pre}
N 2720 630 2760 630 {lab=vcm}
C {devices/lab_pin.sym} 2760 630 0 1 {name=l_94 sig_type=std_logic lab=vcm}
N 2720 600 2760 600 {lab=vss}
C {devices/lab_pin.sym} 2760 600 0 1 {name=l_95 sig_type=std_logic lab=vss}
C {../sq_cell/sq_cell.sym} 0 900 0 0 {name=XCI}
N -100 900 -140 900 {lab=ipu}
C {devices/lab_pin.sym} -140 900 0 0 {name=l_96 sig_type=std_logic lab=ipu}
N -100 920 -140 920 {lab=imu}
C {devices/lab_pin.sym} -140 920 0 0 {name=l_97 sig_type=std_logic lab=imu}
N -100 940 -140 940 {lab=ipl}
C {devices/lab_pin.sym} -140 940 0 0 {name=l_98 sig_type=std_logic lab=ipl}
N -100 960 -140 960 {lab=iml}
C {devices/lab_pin.sym} -140 960 0 0 {name=l_99 sig_type=std_logic lab=iml}
N -100 980 -140 980 {lab=ib}
C {devices/lab_pin.sym} -140 980 0 0 {name=l_100 sig_type=std_logic lab=ib}
N -100 1000 -140 1000 {lab=vss}
C {devices/lab_pin.sym} -140 1000 0 0 {name=l_101 sig_type=std_logic lab=vss}
N 100 900 140 900 {lab=op}
C {devices/lab_pin.sym} 140 900 0 1 {name=l_102 sig_type=std_logic lab=op}
N 100 920 140 920 {lab=om}
C {devices/lab_pin.sym} 140 920 0 1 {name=l_103 sig_type=std_logic lab=om}
C {../sq_cell/sq_cell.sym} 300 900 0 0 {name=XCQ}
N 200 900 160 900 {lab=qpu}
C {devices/lab_pin.sym} 160 900 0 0 {name=l_104 sig_type=std_logic lab=qpu}
N 200 920 160 920 {lab=qmu}
C {devices/lab_pin.sym} 160 920 0 0 {name=l_105 sig_type=std_logic lab=qmu}
N 200 940 160 940 {lab=qpl}
C {devices/lab_pin.sym} 160 940 0 0 {name=l_106 sig_type=std_logic lab=qpl}
N 200 960 160 960 {lab=qml}
C {devices/lab_pin.sym} 160 960 0 0 {name=l_107 sig_type=std_logic lab=qml}
N 200 980 160 980 {lab=ib}
C {devices/lab_pin.sym} 160 980 0 0 {name=l_108 sig_type=std_logic lab=ib}
N 200 1000 160 1000 {lab=vss}
C {devices/lab_pin.sym} 160 1000 0 0 {name=l_109 sig_type=std_logic lab=vss}
N 400 900 440 900 {lab=op}
C {devices/lab_pin.sym} 440 900 0 1 {name=l_110 sig_type=std_logic lab=op}
N 400 920 440 920 {lab=om}
C {devices/lab_pin.sym} 440 920 0 1 {name=l_111 sig_type=std_logic lab=om}
C {../sq_cell/sq_cell.sym} 600 900 0 0 {name=XCS1}
N 500 900 460 900 {lab=ipu}
C {devices/lab_pin.sym} 460 900 0 0 {name=l_112 sig_type=std_logic lab=ipu}
N 500 920 460 920 {lab=qmu}
C {devices/lab_pin.sym} 460 920 0 0 {name=l_113 sig_type=std_logic lab=qmu}
N 500 940 460 940 {lab=ipl}
C {devices/lab_pin.sym} 460 940 0 0 {name=l_114 sig_type=std_logic lab=ipl}
N 500 960 460 960 {lab=qml}
C {devices/lab_pin.sym} 460 960 0 0 {name=l_115 sig_type=std_logic lab=qml}
N 500 980 460 980 {lab=ib}
C {devices/lab_pin.sym} 460 980 0 0 {name=l_116 sig_type=std_logic lab=ib}
N 500 1000 460 1000 {lab=vss}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l_117 sig_type=std_logic lab=vss}
N 700 900 740 900 {lab=op}
C {devices/lab_pin.sym} 740 900 0 1 {name=l_118 sig_type=std_logic lab=op}
N 700 920 740 920 {lab=om}
C {devices/lab_pin.sym} 740 920 0 1 {name=l_119 sig_type=std_logic lab=om}
C {../sq_cell/sq_cell.sym} 900 900 0 0 {name=XCS2}
N 800 900 760 900 {lab=qpu}
C {devices/lab_pin.sym} 760 900 0 0 {name=l_120 sig_type=std_logic lab=qpu}
N 800 920 760 920 {lab=imu}
C {devices/lab_pin.sym} 760 920 0 0 {name=l_121 sig_type=std_logic lab=imu}
N 800 940 760 940 {lab=qpl}
C {devices/lab_pin.sym} 760 940 0 0 {name=l_122 sig_type=std_logic lab=qpl}
N 800 960 760 960 {lab=iml}
C {devices/lab_pin.sym} 760 960 0 0 {name=l_123 sig_type=std_logic lab=iml}
N 800 980 760 980 {lab=ib}
C {devices/lab_pin.sym} 760 980 0 0 {name=l_124 sig_type=std_logic lab=ib}
N 800 1000 760 1000 {lab=vss}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l_125 sig_type=std_logic lab=vss}
N 1000 900 1040 900 {lab=op}
C {devices/lab_pin.sym} 1040 900 0 1 {name=l_126 sig_type=std_logic lab=op}
N 1000 920 1040 920 {lab=om}
C {devices/lab_pin.sym} 1040 920 0 1 {name=l_127 sig_type=std_logic lab=om}
C {../sq_cell/sq_cell.sym} 1200 900 0 0 {name=XCD1}
N 1100 900 1060 900 {lab=ipu}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l_128 sig_type=std_logic lab=ipu}
N 1100 920 1060 920 {lab=qpu}
C {devices/lab_pin.sym} 1060 920 0 0 {name=l_129 sig_type=std_logic lab=qpu}
N 1100 940 1060 940 {lab=ipl}
C {devices/lab_pin.sym} 1060 940 0 0 {name=l_130 sig_type=std_logic lab=ipl}
N 1100 960 1060 960 {lab=qpl}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l_131 sig_type=std_logic lab=qpl}
N 1100 980 1060 980 {lab=ib}
C {devices/lab_pin.sym} 1060 980 0 0 {name=l_132 sig_type=std_logic lab=ib}
N 1100 1000 1060 1000 {lab=vss}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l_133 sig_type=std_logic lab=vss}
N 1300 900 1340 900 {lab=op}
C {devices/lab_pin.sym} 1340 900 0 1 {name=l_134 sig_type=std_logic lab=op}
N 1300 920 1340 920 {lab=om}
C {devices/lab_pin.sym} 1340 920 0 1 {name=l_135 sig_type=std_logic lab=om}
C {../sq_cell/sq_cell.sym} 1500 900 0 0 {name=XCD2}
N 1400 900 1360 900 {lab=qmu}
C {devices/lab_pin.sym} 1360 900 0 0 {name=l_136 sig_type=std_logic lab=qmu}
N 1400 920 1360 920 {lab=imu}
C {devices/lab_pin.sym} 1360 920 0 0 {name=l_137 sig_type=std_logic lab=imu}
N 1400 940 1360 940 {lab=qml}
C {devices/lab_pin.sym} 1360 940 0 0 {name=l_138 sig_type=std_logic lab=qml}
N 1400 960 1360 960 {lab=iml}
C {devices/lab_pin.sym} 1360 960 0 0 {name=l_139 sig_type=std_logic lab=iml}
N 1400 980 1360 980 {lab=ib}
C {devices/lab_pin.sym} 1360 980 0 0 {name=l_140 sig_type=std_logic lab=ib}
N 1400 1000 1360 1000 {lab=vss}
C {devices/lab_pin.sym} 1360 1000 0 0 {name=l_141 sig_type=std_logic lab=vss}
N 1600 900 1640 900 {lab=op}
C {devices/lab_pin.sym} 1640 900 0 1 {name=l_142 sig_type=std_logic lab=op}
N 1600 920 1640 920 {lab=om}
C {devices/lab_pin.sym} 1640 920 0 1 {name=l_143 sig_type=std_logic lab=om}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=POP
L=2
W=96
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1820 930 1860 930 {lab=op}
C {devices/lab_pin.sym} 1860 930 0 1 {name=l_144 sig_type=std_logic lab=op}
N 1780 900 1740 900 {lab=op}
C {devices/lab_pin.sym} 1740 900 0 0 {name=l_145 sig_type=std_logic lab=op}
N 1820 870 1860 870 {lab=vdd}
C {devices/lab_pin.sym} 1860 870 0 1 {name=l_146 sig_type=std_logic lab=vdd}
N 1820 900 1860 900 {lab=vdd}
C {devices/lab_pin.sym} 1860 900 0 1 {name=l_147 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=POM
L=2
W=96
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2120 930 2160 930 {lab=om}
C {devices/lab_pin.sym} 2160 930 0 1 {name=l_148 sig_type=std_logic lab=om}
N 2080 900 2040 900 {lab=om}
C {devices/lab_pin.sym} 2040 900 0 0 {name=l_149 sig_type=std_logic lab=om}
N 2120 870 2160 870 {lab=vdd}
C {devices/lab_pin.sym} 2160 870 0 1 {name=l_150 sig_type=std_logic lab=vdd}
N 2120 900 2160 900 {lab=vdd}
C {devices/lab_pin.sym} 2160 900 0 1 {name=l_151 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=PMP
L=2
W=96
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2420 930 2460 930 {lab=z}
C {devices/lab_pin.sym} 2460 930 0 1 {name=l_152 sig_type=std_logic lab=z}
N 2380 900 2340 900 {lab=op}
C {devices/lab_pin.sym} 2340 900 0 0 {name=l_153 sig_type=std_logic lab=op}
N 2420 870 2460 870 {lab=vdd}
C {devices/lab_pin.sym} 2460 870 0 1 {name=l_154 sig_type=std_logic lab=vdd}
N 2420 900 2460 900 {lab=vdd}
C {devices/lab_pin.sym} 2460 900 0 1 {name=l_155 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 900 0 0 {name=PMM
L=2
W=96
nf=8
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2720 930 2760 930 {lab=nm}
C {devices/lab_pin.sym} 2760 930 0 1 {name=l_156 sig_type=std_logic lab=nm}
N 2680 900 2640 900 {lab=om}
C {devices/lab_pin.sym} 2640 900 0 0 {name=l_157 sig_type=std_logic lab=om}
N 2720 870 2760 870 {lab=vdd}
C {devices/lab_pin.sym} 2760 870 0 1 {name=l_158 sig_type=std_logic lab=vdd}
N 2720 900 2760 900 {lab=vdd}
C {devices/lab_pin.sym} 2760 900 0 1 {name=l_159 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=NMD
L=4
W=16
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 1170 60 1170 {lab=nm}
C {devices/lab_pin.sym} 60 1170 0 1 {name=l_160 sig_type=std_logic lab=nm}
N -20 1200 -60 1200 {lab=nm}
C {devices/lab_pin.sym} -60 1200 0 0 {name=l_161 sig_type=std_logic lab=nm}
N 20 1230 60 1230 {lab=vss}
C {devices/lab_pin.sym} 60 1230 0 1 {name=l_162 sig_type=std_logic lab=vss}
N 20 1200 60 1200 {lab=vss}
C {devices/lab_pin.sym} 60 1200 0 1 {name=l_163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=NMM
L=4
W=16
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 1170 360 1170 {lab=z}
C {devices/lab_pin.sym} 360 1170 0 1 {name=l_164 sig_type=std_logic lab=z}
N 280 1200 240 1200 {lab=nm}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l_165 sig_type=std_logic lab=nm}
N 320 1230 360 1230 {lab=vss}
C {devices/lab_pin.sym} 360 1230 0 1 {name=l_166 sig_type=std_logic lab=vss}
N 320 1200 360 1200 {lab=vss}
C {devices/lab_pin.sym} 360 1200 0 1 {name=l_167 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=PCS
L=0.15
W=3
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 1230 660 1230 {lab=vsq}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l_168 sig_type=std_logic lab=vsq}
N 580 1200 540 1200 {lab=vss}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l_169 sig_type=std_logic lab=vss}
N 620 1170 660 1170 {lab=z}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l_170 sig_type=std_logic lab=z}
N 620 1200 660 1200 {lab=z}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l_171 sig_type=std_logic lab=z}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 1200 0 0 {name=RL
L=165
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 900 1170 900 1140 {lab=vsq}
C {devices/lab_pin.sym} 900 1140 0 1 {name=l_172 sig_type=std_logic lab=vsq}
N 900 1230 900 1260 {lab=vss}
C {devices/lab_pin.sym} 900 1260 0 1 {name=l_173 sig_type=std_logic lab=vss}
N 880 1200 840 1200 {lab=vss}
C {devices/lab_pin.sym} 840 1200 0 0 {name=l_174 sig_type=std_logic lab=vss}
