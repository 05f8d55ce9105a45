v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {loop: transconductor XPA/XPB2 with R_S, clamp XC1/XC2, Vc on XCL0..5 (9.7 pF) and XRZ, pre-charge by the transconductor as a follower (R_S and R_Z shorted by XSRS, XSRZ), and its timer} -600 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -600 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -560 -570 0 0 {name=p2 lab=ib}
C {devices/ipin.sym} -560 -540 0 0 {name=p3 lab=vsq}
C {devices/ipin.sym} -560 -510 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -560 -480 0 0 {name=p5 lab=vmid}
C {devices/ipin.sym} -560 -450 0 0 {name=p6 lab=vcm}
C {devices/iopin.sym} -560 -420 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -560 -390 0 0 {name=p8 lab=vss}
C {devices/opin.sym} -560 -360 0 0 {name=p9 lab=vc}
C {devices/opin.sym} -560 -330 0 0 {name=p10 lab=pre}
C {devices/opin.sym} -560 -300 0 0 {name=p11 lab=preb}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=NB
L=2
W=3.2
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
W=3.2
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
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=T1
L=2
W=7
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 920 30 960 30 {lab=sa}
C {devices/lab_pin.sym} 960 30 0 1 {name=l_13 sig_type=std_logic lab=sa}
N 880 0 840 0 {lab=pb}
C {devices/lab_pin.sym} 840 0 0 0 {name=l_14 sig_type=std_logic lab=pb}
N 920 -30 960 -30 {lab=vdd}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l_15 sig_type=std_logic lab=vdd}
N 920 0 960 0 {lab=vdd}
C {devices/lab_pin.sym} 960 0 0 1 {name=l_16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=T2
L=2
W=7
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1220 30 1260 30 {lab=sb}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l_17 sig_type=std_logic lab=sb}
N 1180 0 1140 0 {lab=pb}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l_18 sig_type=std_logic lab=pb}
N 1220 -30 1260 -30 {lab=vdd}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l_19 sig_type=std_logic lab=vdd}
N 1220 0 1260 0 {lab=vdd}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l_20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=SA1
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1520 -30 1560 -30 {lab=ga}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l_21 sig_type=std_logic lab=ga}
N 1480 0 1440 0 {lab=preb}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l_22 sig_type=std_logic lab=preb}
N 1520 30 1560 30 {lab=vsq}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l_23 sig_type=std_logic lab=vsq}
N 1520 0 1560 0 {lab=vss}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l_24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=SA2
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 -30 1860 -30 {lab=ga}
C {devices/lab_pin.sym} 1860 -30 0 1 {name=l_25 sig_type=std_logic lab=ga}
N 1780 0 1740 0 {lab=pre}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l_26 sig_type=std_logic lab=pre}
N 1820 30 1860 30 {lab=vc}
C {devices/lab_pin.sym} 1860 30 0 1 {name=l_27 sig_type=std_logic lab=vc}
N 1820 0 1860 0 {lab=vss}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l_28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=SB1
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2120 -30 2160 -30 {lab=gb}
C {devices/lab_pin.sym} 2160 -30 0 1 {name=l_29 sig_type=std_logic lab=gb}
N 2080 0 2040 0 {lab=preb}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l_30 sig_type=std_logic lab=preb}
N 2120 30 2160 30 {lab=vref}
C {devices/lab_pin.sym} 2160 30 0 1 {name=l_31 sig_type=std_logic lab=vref}
N 2120 0 2160 0 {lab=vss}
C {devices/lab_pin.sym} 2160 0 0 1 {name=l_32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=SB2
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2420 -30 2460 -30 {lab=gb}
C {devices/lab_pin.sym} 2460 -30 0 1 {name=l_33 sig_type=std_logic lab=gb}
N 2380 0 2340 0 {lab=pre}
C {devices/lab_pin.sym} 2340 0 0 0 {name=l_34 sig_type=std_logic lab=pre}
N 2420 30 2460 30 {lab=vmid}
C {devices/lab_pin.sym} 2460 30 0 1 {name=l_35 sig_type=std_logic lab=vmid}
N 2420 0 2460 0 {lab=vss}
C {devices/lab_pin.sym} 2460 0 0 1 {name=l_36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 0 0 0 {name=RS
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2700 -30 2700 -60 {lab=sa}
C {devices/lab_pin.sym} 2700 -60 0 1 {name=l_37 sig_type=std_logic lab=sa}
N 2700 30 2700 60 {lab=sb}
C {devices/lab_pin.sym} 2700 60 0 1 {name=l_38 sig_type=std_logic lab=sb}
N 2680 0 2640 0 {lab=vss}
C {devices/lab_pin.sym} 2640 0 0 0 {name=l_39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=SRS
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 330 60 330 {lab=sa}
C {devices/lab_pin.sym} 60 330 0 1 {name=l_40 sig_type=std_logic lab=sa}
N -20 300 -60 300 {lab=preb}
C {devices/lab_pin.sym} -60 300 0 0 {name=l_41 sig_type=std_logic lab=preb}
N 20 270 60 270 {lab=sb}
C {devices/lab_pin.sym} 60 270 0 1 {name=l_42 sig_type=std_logic lab=sb}
N 20 300 60 300 {lab=vdd}
C {devices/lab_pin.sym} 60 300 0 1 {name=l_43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=PA
L=0.5
W=8
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 320 330 360 330 {lab=na}
C {devices/lab_pin.sym} 360 330 0 1 {name=l_44 sig_type=std_logic lab=na}
N 280 300 240 300 {lab=ga}
C {devices/lab_pin.sym} 240 300 0 0 {name=l_45 sig_type=std_logic lab=ga}
N 320 270 360 270 {lab=sa}
C {devices/lab_pin.sym} 360 270 0 1 {name=l_46 sig_type=std_logic lab=sa}
N 320 300 360 300 {lab=vdd}
C {devices/lab_pin.sym} 360 300 0 1 {name=l_47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=PB2
L=0.5
W=8
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 330 660 330 {lab=nbb}
C {devices/lab_pin.sym} 660 330 0 1 {name=l_48 sig_type=std_logic lab=nbb}
N 580 300 540 300 {lab=gb}
C {devices/lab_pin.sym} 540 300 0 0 {name=l_49 sig_type=std_logic lab=gb}
N 620 270 660 270 {lab=sb}
C {devices/lab_pin.sym} 660 270 0 1 {name=l_50 sig_type=std_logic lab=sb}
N 620 300 660 300 {lab=vdd}
C {devices/lab_pin.sym} 660 300 0 1 {name=l_51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=NA
L=1
W=16
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 270 960 270 {lab=na}
C {devices/lab_pin.sym} 960 270 0 1 {name=l_52 sig_type=std_logic lab=na}
N 880 300 840 300 {lab=na}
C {devices/lab_pin.sym} 840 300 0 0 {name=l_53 sig_type=std_logic lab=na}
N 920 330 960 330 {lab=vss}
C {devices/lab_pin.sym} 960 330 0 1 {name=l_54 sig_type=std_logic lab=vss}
N 920 300 960 300 {lab=vss}
C {devices/lab_pin.sym} 960 300 0 1 {name=l_55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=NBD
L=1
W=16
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 270 1260 270 {lab=nbb}
C {devices/lab_pin.sym} 1260 270 0 1 {name=l_56 sig_type=std_logic lab=nbb}
N 1180 300 1140 300 {lab=nbb}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l_57 sig_type=std_logic lab=nbb}
N 1220 330 1260 330 {lab=vss}
C {devices/lab_pin.sym} 1260 330 0 1 {name=l_58 sig_type=std_logic lab=vss}
N 1220 300 1260 300 {lab=vss}
C {devices/lab_pin.sym} 1260 300 0 1 {name=l_59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M2
L=1
W=16
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1520 270 1560 270 {lab=vc}
C {devices/lab_pin.sym} 1560 270 0 1 {name=l_60 sig_type=std_logic lab=vc}
N 1480 300 1440 300 {lab=nbb}
C {devices/lab_pin.sym} 1440 300 0 0 {name=l_61 sig_type=std_logic lab=nbb}
N 1520 330 1560 330 {lab=vss}
C {devices/lab_pin.sym} 1560 330 0 1 {name=l_62 sig_type=std_logic lab=vss}
N 1520 300 1560 300 {lab=vss}
C {devices/lab_pin.sym} 1560 300 0 1 {name=l_63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M1
L=1
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 270 1860 270 {lab=cs}
C {devices/lab_pin.sym} 1860 270 0 1 {name=l_64 sig_type=std_logic lab=cs}
N 1780 300 1740 300 {lab=na}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l_65 sig_type=std_logic lab=na}
N 1820 330 1860 330 {lab=vss}
C {devices/lab_pin.sym} 1860 330 0 1 {name=l_66 sig_type=std_logic lab=vss}
N 1820 300 1860 300 {lab=vss}
C {devices/lab_pin.sym} 1860 300 0 1 {name=l_67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=C1
L=1
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2120 270 2160 270 {lab=p1}
C {devices/lab_pin.sym} 2160 270 0 1 {name=l_68 sig_type=std_logic lab=p1}
N 2080 300 2040 300 {lab=vcm}
C {devices/lab_pin.sym} 2040 300 0 0 {name=l_69 sig_type=std_logic lab=vcm}
N 2120 330 2160 330 {lab=cs}
C {devices/lab_pin.sym} 2160 330 0 1 {name=l_70 sig_type=std_logic lab=cs}
N 2120 300 2160 300 {lab=vss}
C {devices/lab_pin.sym} 2160 300 0 1 {name=l_71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=C2
L=1
W=8
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2420 270 2460 270 {lab=vdd}
C {devices/lab_pin.sym} 2460 270 0 1 {name=l_72 sig_type=std_logic lab=vdd}
N 2380 300 2340 300 {lab=vc}
C {devices/lab_pin.sym} 2340 300 0 0 {name=l_73 sig_type=std_logic lab=vc}
N 2420 330 2460 330 {lab=cs}
C {devices/lab_pin.sym} 2460 330 0 1 {name=l_74 sig_type=std_logic lab=cs}
N 2420 300 2460 300 {lab=vss}
C {devices/lab_pin.sym} 2460 300 0 1 {name=l_75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 300 0 0 {name=P1
L=2
W=8
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2720 330 2760 330 {lab=p1}
C {devices/lab_pin.sym} 2760 330 0 1 {name=l_76 sig_type=std_logic lab=p1}
N 2680 300 2640 300 {lab=p1}
C {devices/lab_pin.sym} 2640 300 0 0 {name=l_77 sig_type=std_logic lab=p1}
N 2720 270 2760 270 {lab=vdd}
C {devices/lab_pin.sym} 2760 270 0 1 {name=l_78 sig_type=std_logic lab=vdd}
N 2720 300 2760 300 {lab=vdd}
C {devices/lab_pin.sym} 2760 300 0 1 {name=l_79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=P2
L=2
W=16
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 630 60 630 {lab=vc}
C {devices/lab_pin.sym} 60 630 0 1 {name=l_80 sig_type=std_logic lab=vc}
N -20 600 -60 600 {lab=p1}
C {devices/lab_pin.sym} -60 600 0 0 {name=l_81 sig_type=std_logic lab=p1}
N 20 570 60 570 {lab=vdd}
C {devices/lab_pin.sym} 60 570 0 1 {name=l_82 sig_type=std_logic lab=vdd}
N 20 600 60 600 {lab=vdd}
C {devices/lab_pin.sym} 60 600 0 1 {name=l_83 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=CL0
W=28.27
L=28.27
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 300 570 300 540 {lab=vc}
C {devices/lab_pin.sym} 300 540 0 1 {name=l_84 sig_type=std_logic lab=vc}
N 300 630 300 660 {lab=cz}
C {devices/lab_pin.sym} 300 660 0 1 {name=l_85 sig_type=std_logic lab=cz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=CL1
W=28.27
L=28.27
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 600 570 600 540 {lab=vc}
C {devices/lab_pin.sym} 600 540 0 1 {name=l_86 sig_type=std_logic lab=vc}
N 600 630 600 660 {lab=cz}
C {devices/lab_pin.sym} 600 660 0 1 {name=l_87 sig_type=std_logic lab=cz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CL2
W=28.27
L=28.27
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 900 570 900 540 {lab=vc}
C {devices/lab_pin.sym} 900 540 0 1 {name=l_88 sig_type=std_logic lab=vc}
N 900 630 900 660 {lab=cz}
C {devices/lab_pin.sym} 900 660 0 1 {name=l_89 sig_type=std_logic lab=cz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CL3
W=28.27
L=28.27
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 1200 570 1200 540 {lab=vc}
C {devices/lab_pin.sym} 1200 540 0 1 {name=l_90 sig_type=std_logic lab=vc}
N 1200 630 1200 660 {lab=cz}
C {devices/lab_pin.sym} 1200 660 0 1 {name=l_91 sig_type=std_logic lab=cz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=CL4
W=28.27
L=28.27
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 1500 570 1500 540 {lab=vc}
C {devices/lab_pin.sym} 1500 540 0 1 {name=l_92 sig_type=std_logic lab=vc}
N 1500 630 1500 660 {lab=cz}
C {devices/lab_pin.sym} 1500 660 0 1 {name=l_93 sig_type=std_logic lab=cz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=CL5
W=28.27
L=28.27
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 1800 570 1800 540 {lab=vc}
C {devices/lab_pin.sym} 1800 540 0 1 {name=l_94 sig_type=std_logic lab=vc}
N 1800 630 1800 660 {lab=cz}
C {devices/lab_pin.sym} 1800 660 0 1 {name=l_95 sig_type=std_logic lab=cz}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 600 0 0 {name=RZ
L=30
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 2100 570 2100 540 {lab=cz}
C {devices/lab_pin.sym} 2100 540 0 1 {name=l_96 sig_type=std_logic lab=cz}
N 2100 630 2100 660 {lab=vss}
C {devices/lab_pin.sym} 2100 660 0 1 {name=l_97 sig_type=std_logic lab=vss}
N 2080 600 2040 600 {lab=vss}
C {devices/lab_pin.sym} 2040 600 0 0 {name=l_98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=SRZ
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2420 570 2460 570 {lab=cz}
C {devices/lab_pin.sym} 2460 570 0 1 {name=l_99 sig_type=std_logic lab=cz}
N 2380 600 2340 600 {lab=pre}
C {devices/lab_pin.sym} 2340 600 0 0 {name=l_100 sig_type=std_logic lab=pre}
N 2420 630 2460 630 {lab=vss}
C {devices/lab_pin.sym} 2460 630 0 1 {name=l_101 sig_type=std_logic lab=vss}
N 2420 600 2460 600 {lab=vss}
C {devices/lab_pin.sym} 2460 600 0 1 {name=l_102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=DV
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2720 570 2760 570 {lab=vc}
C {devices/lab_pin.sym} 2760 570 0 1 {name=l_103 sig_type=std_logic lab=vc}
N 2680 600 2640 600 {lab=enb}
C {devices/lab_pin.sym} 2640 600 0 0 {name=l_104 sig_type=std_logic lab=enb}
N 2720 630 2760 630 {lab=vss}
C {devices/lab_pin.sym} 2760 630 0 1 {name=l_105 sig_type=std_logic lab=vss}
N 2720 600 2760 600 {lab=vss}
C {devices/lab_pin.sym} 2760 600 0 1 {name=l_106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=I1P
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 930 60 930 {lab=enb}
C {devices/lab_pin.sym} 60 930 0 1 {name=l_107 sig_type=std_logic lab=enb}
N -20 900 -60 900 {lab=en}
C {devices/lab_pin.sym} -60 900 0 0 {name=l_108 sig_type=std_logic lab=en}
N 20 870 60 870 {lab=vdd}
C {devices/lab_pin.sym} 60 870 0 1 {name=l_109 sig_type=std_logic lab=vdd}
N 20 900 60 900 {lab=vdd}
C {devices/lab_pin.sym} 60 900 0 1 {name=l_110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=I1N
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 870 360 870 {lab=enb}
C {devices/lab_pin.sym} 360 870 0 1 {name=l_111 sig_type=std_logic lab=enb}
N 280 900 240 900 {lab=en}
C {devices/lab_pin.sym} 240 900 0 0 {name=l_112 sig_type=std_logic lab=en}
N 320 930 360 930 {lab=vss}
C {devices/lab_pin.sym} 360 930 0 1 {name=l_113 sig_type=std_logic lab=vss}
N 320 900 360 900 {lab=vss}
C {devices/lab_pin.sym} 360 900 0 1 {name=l_114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=PT
L=4
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 930 660 930 {lab=vt}
C {devices/lab_pin.sym} 660 930 0 1 {name=l_115 sig_type=std_logic lab=vt}
N 580 900 540 900 {lab=pb}
C {devices/lab_pin.sym} 540 900 0 0 {name=l_116 sig_type=std_logic lab=pb}
N 620 870 660 870 {lab=vdd}
C {devices/lab_pin.sym} 660 870 0 1 {name=l_117 sig_type=std_logic lab=vdd}
N 620 900 660 900 {lab=vdd}
C {devices/lab_pin.sym} 660 900 0 1 {name=l_118 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=RT
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 870 960 870 {lab=vt}
C {devices/lab_pin.sym} 960 870 0 1 {name=l_119 sig_type=std_logic lab=vt}
N 880 900 840 900 {lab=enb}
C {devices/lab_pin.sym} 840 900 0 0 {name=l_120 sig_type=std_logic lab=enb}
N 920 930 960 930 {lab=vss}
C {devices/lab_pin.sym} 960 930 0 1 {name=l_121 sig_type=std_logic lab=vss}
N 920 900 960 900 {lab=vss}
C {devices/lab_pin.sym} 960 900 0 1 {name=l_122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CT
W=20
L=20
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 1200 870 1200 840 {lab=vt}
C {devices/lab_pin.sym} 1200 840 0 1 {name=l_123 sig_type=std_logic lab=vt}
N 1200 930 1200 960 {lab=vss}
C {devices/lab_pin.sym} 1200 960 0 1 {name=l_124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=I2P
L=2
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1520 930 1560 930 {lab=vtb}
C {devices/lab_pin.sym} 1560 930 0 1 {name=l_125 sig_type=std_logic lab=vtb}
N 1480 900 1440 900 {lab=vt}
C {devices/lab_pin.sym} 1440 900 0 0 {name=l_126 sig_type=std_logic lab=vt}
N 1520 870 1560 870 {lab=vdd}
C {devices/lab_pin.sym} 1560 870 0 1 {name=l_127 sig_type=std_logic lab=vdd}
N 1520 900 1560 900 {lab=vdd}
C {devices/lab_pin.sym} 1560 900 0 1 {name=l_128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=I2N
L=2
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 870 1860 870 {lab=vtb}
C {devices/lab_pin.sym} 1860 870 0 1 {name=l_129 sig_type=std_logic lab=vtb}
N 1780 900 1740 900 {lab=vt}
C {devices/lab_pin.sym} 1740 900 0 0 {name=l_130 sig_type=std_logic lab=vt}
N 1820 930 1860 930 {lab=vss}
C {devices/lab_pin.sym} 1860 930 0 1 {name=l_131 sig_type=std_logic lab=vss}
N 1820 900 1860 900 {lab=vss}
C {devices/lab_pin.sym} 1860 900 0 1 {name=l_132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=NDP1
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2120 930 2160 930 {lab=preb}
C {devices/lab_pin.sym} 2160 930 0 1 {name=l_133 sig_type=std_logic lab=preb}
N 2080 900 2040 900 {lab=en}
C {devices/lab_pin.sym} 2040 900 0 0 {name=l_134 sig_type=std_logic lab=en}
N 2120 870 2160 870 {lab=vdd}
C {devices/lab_pin.sym} 2160 870 0 1 {name=l_135 sig_type=std_logic lab=vdd}
N 2120 900 2160 900 {lab=vdd}
C {devices/lab_pin.sym} 2160 900 0 1 {name=l_136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=NDP2
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2420 930 2460 930 {lab=preb}
C {devices/lab_pin.sym} 2460 930 0 1 {name=l_137 sig_type=std_logic lab=preb}
N 2380 900 2340 900 {lab=vtb}
C {devices/lab_pin.sym} 2340 900 0 0 {name=l_138 sig_type=std_logic lab=vtb}
N 2420 870 2460 870 {lab=vdd}
C {devices/lab_pin.sym} 2460 870 0 1 {name=l_139 sig_type=std_logic lab=vdd}
N 2420 900 2460 900 {lab=vdd}
C {devices/lab_pin.sym} 2460 900 0 1 {name=l_140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 900 0 0 {name=NDN1
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2720 870 2760 870 {lab=preb}
C {devices/lab_pin.sym} 2760 870 0 1 {name=l_141 sig_type=std_logic lab=preb}
N 2680 900 2640 900 {lab=en}
C {devices/lab_pin.sym} 2640 900 0 0 {name=l_142 sig_type=std_logic lab=en}
N 2720 930 2760 930 {lab=nd}
C {devices/lab_pin.sym} 2760 930 0 1 {name=l_143 sig_type=std_logic lab=nd}
N 2720 900 2760 900 {lab=vss}
C {devices/lab_pin.sym} 2760 900 0 1 {name=l_144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=NDN2
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 1170 60 1170 {lab=nd}
C {devices/lab_pin.sym} 60 1170 0 1 {name=l_145 sig_type=std_logic lab=nd}
N -20 1200 -60 1200 {lab=vtb}
C {devices/lab_pin.sym} -60 1200 0 0 {name=l_146 sig_type=std_logic lab=vtb}
N 20 1230 60 1230 {lab=vss}
C {devices/lab_pin.sym} 60 1230 0 1 {name=l_147 sig_type=std_logic lab=vss}
N 20 1200 60 1200 {lab=vss}
C {devices/lab_pin.sym} 60 1200 0 1 {name=l_148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=I3P
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 320 1230 360 1230 {lab=pre}
C {devices/lab_pin.sym} 360 1230 0 1 {name=l_149 sig_type=std_logic lab=pre}
N 280 1200 240 1200 {lab=preb}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l_150 sig_type=std_logic lab=preb}
N 320 1170 360 1170 {lab=vdd}
C {devices/lab_pin.sym} 360 1170 0 1 {name=l_151 sig_type=std_logic lab=vdd}
N 320 1200 360 1200 {lab=vdd}
C {devices/lab_pin.sym} 360 1200 0 1 {name=l_152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=I3N
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 1170 660 1170 {lab=pre}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l_153 sig_type=std_logic lab=pre}
N 580 1200 540 1200 {lab=preb}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l_154 sig_type=std_logic lab=preb}
N 620 1230 660 1230 {lab=vss}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l_155 sig_type=std_logic lab=vss}
N 620 1200 660 1200 {lab=vss}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l_156 sig_type=std_logic lab=vss}
