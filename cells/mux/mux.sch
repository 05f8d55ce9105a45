v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {mux: transmission gates XTN/XTP 0..2 from vc, vref, vsq to bi (msel = m1 m0), park XPK, decoder, unity-gain buffer with complementary pairs XMPA/XMPB2 and XMNP1/XMNP2, XMN5/XMP6 with Miller XCC0..2 and XRZ into aout} -600 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -600 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -560 -570 0 0 {name=p2 lab=m0}
C {devices/ipin.sym} -560 -540 0 0 {name=p3 lab=m1}
C {devices/ipin.sym} -560 -510 0 0 {name=p4 lab=vc}
C {devices/ipin.sym} -560 -480 0 0 {name=p5 lab=vref}
C {devices/ipin.sym} -560 -450 0 0 {name=p6 lab=vsq}
C {devices/iopin.sym} -560 -420 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -560 -390 0 0 {name=p8 lab=vss}
C {devices/opin.sym} -560 -360 0 0 {name=p9 lab=aout}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=IEP
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 30 60 30 {lab=enb}
C {devices/lab_pin.sym} 60 30 0 1 {name=l_1 sig_type=std_logic lab=enb}
N -20 0 -60 0 {lab=en}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_2 sig_type=std_logic lab=en}
N 20 -30 60 -30 {lab=vdd}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l_3 sig_type=std_logic lab=vdd}
N 20 0 60 0 {lab=vdd}
C {devices/lab_pin.sym} 60 0 0 1 {name=l_4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=IEN
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 -30 360 -30 {lab=enb}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l_5 sig_type=std_logic lab=enb}
N 280 0 240 0 {lab=en}
C {devices/lab_pin.sym} 240 0 0 0 {name=l_6 sig_type=std_logic lab=en}
N 320 30 360 30 {lab=vss}
C {devices/lab_pin.sym} 360 30 0 1 {name=l_7 sig_type=std_logic lab=vss}
N 320 0 360 0 {lab=vss}
C {devices/lab_pin.sym} 360 0 0 1 {name=l_8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=I0P
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 30 660 30 {lab=m0b}
C {devices/lab_pin.sym} 660 30 0 1 {name=l_9 sig_type=std_logic lab=m0b}
N 580 0 540 0 {lab=m0}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_10 sig_type=std_logic lab=m0}
N 620 -30 660 -30 {lab=vdd}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l_11 sig_type=std_logic lab=vdd}
N 620 0 660 0 {lab=vdd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l_12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=I0N
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 -30 960 -30 {lab=m0b}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l_13 sig_type=std_logic lab=m0b}
N 880 0 840 0 {lab=m0}
C {devices/lab_pin.sym} 840 0 0 0 {name=l_14 sig_type=std_logic lab=m0}
N 920 30 960 30 {lab=vss}
C {devices/lab_pin.sym} 960 30 0 1 {name=l_15 sig_type=std_logic lab=vss}
N 920 0 960 0 {lab=vss}
C {devices/lab_pin.sym} 960 0 0 1 {name=l_16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=I1P
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1220 30 1260 30 {lab=m1b}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l_17 sig_type=std_logic lab=m1b}
N 1180 0 1140 0 {lab=m1}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l_18 sig_type=std_logic lab=m1}
N 1220 -30 1260 -30 {lab=vdd}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l_19 sig_type=std_logic lab=vdd}
N 1220 0 1260 0 {lab=vdd}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l_20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=I1N
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1520 -30 1560 -30 {lab=m1b}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l_21 sig_type=std_logic lab=m1b}
N 1480 0 1440 0 {lab=m1}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l_22 sig_type=std_logic lab=m1}
N 1520 30 1560 30 {lab=vss}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l_23 sig_type=std_logic lab=vss}
N 1520 0 1560 0 {lab=vss}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l_24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=D0PA
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1820 30 1860 30 {lab=d0x}
C {devices/lab_pin.sym} 1860 30 0 1 {name=l_25 sig_type=std_logic lab=d0x}
N 1780 0 1740 0 {lab=m0}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l_26 sig_type=std_logic lab=m0}
N 1820 -30 1860 -30 {lab=vdd}
C {devices/lab_pin.sym} 1860 -30 0 1 {name=l_27 sig_type=std_logic lab=vdd}
N 1820 0 1860 0 {lab=vdd}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l_28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=D0PB
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2120 30 2160 30 {lab=s0}
C {devices/lab_pin.sym} 2160 30 0 1 {name=l_29 sig_type=std_logic lab=s0}
N 2080 0 2040 0 {lab=m1}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l_30 sig_type=std_logic lab=m1}
N 2120 -30 2160 -30 {lab=d0x}
C {devices/lab_pin.sym} 2160 -30 0 1 {name=l_31 sig_type=std_logic lab=d0x}
N 2120 0 2160 0 {lab=vdd}
C {devices/lab_pin.sym} 2160 0 0 1 {name=l_32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=D0NA
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2420 -30 2460 -30 {lab=s0}
C {devices/lab_pin.sym} 2460 -30 0 1 {name=l_33 sig_type=std_logic lab=s0}
N 2380 0 2340 0 {lab=m0}
C {devices/lab_pin.sym} 2340 0 0 0 {name=l_34 sig_type=std_logic lab=m0}
N 2420 30 2460 30 {lab=vss}
C {devices/lab_pin.sym} 2460 30 0 1 {name=l_35 sig_type=std_logic lab=vss}
N 2420 0 2460 0 {lab=vss}
C {devices/lab_pin.sym} 2460 0 0 1 {name=l_36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=D0NB
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2720 -30 2760 -30 {lab=s0}
C {devices/lab_pin.sym} 2760 -30 0 1 {name=l_37 sig_type=std_logic lab=s0}
N 2680 0 2640 0 {lab=m1}
C {devices/lab_pin.sym} 2640 0 0 0 {name=l_38 sig_type=std_logic lab=m1}
N 2720 30 2760 30 {lab=vss}
C {devices/lab_pin.sym} 2760 30 0 1 {name=l_39 sig_type=std_logic lab=vss}
N 2720 0 2760 0 {lab=vss}
C {devices/lab_pin.sym} 2760 0 0 1 {name=l_40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=D1PA
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 330 60 330 {lab=d1x}
C {devices/lab_pin.sym} 60 330 0 1 {name=l_41 sig_type=std_logic lab=d1x}
N -20 300 -60 300 {lab=m0b}
C {devices/lab_pin.sym} -60 300 0 0 {name=l_42 sig_type=std_logic lab=m0b}
N 20 270 60 270 {lab=vdd}
C {devices/lab_pin.sym} 60 270 0 1 {name=l_43 sig_type=std_logic lab=vdd}
N 20 300 60 300 {lab=vdd}
C {devices/lab_pin.sym} 60 300 0 1 {name=l_44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=D1PB
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 320 330 360 330 {lab=s1}
C {devices/lab_pin.sym} 360 330 0 1 {name=l_45 sig_type=std_logic lab=s1}
N 280 300 240 300 {lab=m1}
C {devices/lab_pin.sym} 240 300 0 0 {name=l_46 sig_type=std_logic lab=m1}
N 320 270 360 270 {lab=d1x}
C {devices/lab_pin.sym} 360 270 0 1 {name=l_47 sig_type=std_logic lab=d1x}
N 320 300 360 300 {lab=vdd}
C {devices/lab_pin.sym} 360 300 0 1 {name=l_48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=D1NA
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 270 660 270 {lab=s1}
C {devices/lab_pin.sym} 660 270 0 1 {name=l_49 sig_type=std_logic lab=s1}
N 580 300 540 300 {lab=m0b}
C {devices/lab_pin.sym} 540 300 0 0 {name=l_50 sig_type=std_logic lab=m0b}
N 620 330 660 330 {lab=vss}
C {devices/lab_pin.sym} 660 330 0 1 {name=l_51 sig_type=std_logic lab=vss}
N 620 300 660 300 {lab=vss}
C {devices/lab_pin.sym} 660 300 0 1 {name=l_52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=D1NB
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 270 960 270 {lab=s1}
C {devices/lab_pin.sym} 960 270 0 1 {name=l_53 sig_type=std_logic lab=s1}
N 880 300 840 300 {lab=m1}
C {devices/lab_pin.sym} 840 300 0 0 {name=l_54 sig_type=std_logic lab=m1}
N 920 330 960 330 {lab=vss}
C {devices/lab_pin.sym} 960 330 0 1 {name=l_55 sig_type=std_logic lab=vss}
N 920 300 960 300 {lab=vss}
C {devices/lab_pin.sym} 960 300 0 1 {name=l_56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=D2PA
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1220 330 1260 330 {lab=d2x}
C {devices/lab_pin.sym} 1260 330 0 1 {name=l_57 sig_type=std_logic lab=d2x}
N 1180 300 1140 300 {lab=m0}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l_58 sig_type=std_logic lab=m0}
N 1220 270 1260 270 {lab=vdd}
C {devices/lab_pin.sym} 1260 270 0 1 {name=l_59 sig_type=std_logic lab=vdd}
N 1220 300 1260 300 {lab=vdd}
C {devices/lab_pin.sym} 1260 300 0 1 {name=l_60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=D2PB
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1520 330 1560 330 {lab=s2}
C {devices/lab_pin.sym} 1560 330 0 1 {name=l_61 sig_type=std_logic lab=s2}
N 1480 300 1440 300 {lab=m1b}
C {devices/lab_pin.sym} 1440 300 0 0 {name=l_62 sig_type=std_logic lab=m1b}
N 1520 270 1560 270 {lab=d2x}
C {devices/lab_pin.sym} 1560 270 0 1 {name=l_63 sig_type=std_logic lab=d2x}
N 1520 300 1560 300 {lab=vdd}
C {devices/lab_pin.sym} 1560 300 0 1 {name=l_64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=D2NA
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 270 1860 270 {lab=s2}
C {devices/lab_pin.sym} 1860 270 0 1 {name=l_65 sig_type=std_logic lab=s2}
N 1780 300 1740 300 {lab=m0}
C {devices/lab_pin.sym} 1740 300 0 0 {name=l_66 sig_type=std_logic lab=m0}
N 1820 330 1860 330 {lab=vss}
C {devices/lab_pin.sym} 1860 330 0 1 {name=l_67 sig_type=std_logic lab=vss}
N 1820 300 1860 300 {lab=vss}
C {devices/lab_pin.sym} 1860 300 0 1 {name=l_68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=D2NB
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2120 270 2160 270 {lab=s2}
C {devices/lab_pin.sym} 2160 270 0 1 {name=l_69 sig_type=std_logic lab=s2}
N 2080 300 2040 300 {lab=m1b}
C {devices/lab_pin.sym} 2040 300 0 0 {name=l_70 sig_type=std_logic lab=m1b}
N 2120 330 2160 330 {lab=vss}
C {devices/lab_pin.sym} 2160 330 0 1 {name=l_71 sig_type=std_logic lab=vss}
N 2120 300 2160 300 {lab=vss}
C {devices/lab_pin.sym} 2160 300 0 1 {name=l_72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=D3PA
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2420 330 2460 330 {lab=d3x}
C {devices/lab_pin.sym} 2460 330 0 1 {name=l_73 sig_type=std_logic lab=d3x}
N 2380 300 2340 300 {lab=m0b}
C {devices/lab_pin.sym} 2340 300 0 0 {name=l_74 sig_type=std_logic lab=m0b}
N 2420 270 2460 270 {lab=vdd}
C {devices/lab_pin.sym} 2460 270 0 1 {name=l_75 sig_type=std_logic lab=vdd}
N 2420 300 2460 300 {lab=vdd}
C {devices/lab_pin.sym} 2460 300 0 1 {name=l_76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 300 0 0 {name=D3PB
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2720 330 2760 330 {lab=s3}
C {devices/lab_pin.sym} 2760 330 0 1 {name=l_77 sig_type=std_logic lab=s3}
N 2680 300 2640 300 {lab=m1b}
C {devices/lab_pin.sym} 2640 300 0 0 {name=l_78 sig_type=std_logic lab=m1b}
N 2720 270 2760 270 {lab=d3x}
C {devices/lab_pin.sym} 2760 270 0 1 {name=l_79 sig_type=std_logic lab=d3x}
N 2720 300 2760 300 {lab=vdd}
C {devices/lab_pin.sym} 2760 300 0 1 {name=l_80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=D3NA
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 570 60 570 {lab=s3}
C {devices/lab_pin.sym} 60 570 0 1 {name=l_81 sig_type=std_logic lab=s3}
N -20 600 -60 600 {lab=m0b}
C {devices/lab_pin.sym} -60 600 0 0 {name=l_82 sig_type=std_logic lab=m0b}
N 20 630 60 630 {lab=vss}
C {devices/lab_pin.sym} 60 630 0 1 {name=l_83 sig_type=std_logic lab=vss}
N 20 600 60 600 {lab=vss}
C {devices/lab_pin.sym} 60 600 0 1 {name=l_84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=D3NB
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 570 360 570 {lab=s3}
C {devices/lab_pin.sym} 360 570 0 1 {name=l_85 sig_type=std_logic lab=s3}
N 280 600 240 600 {lab=m1b}
C {devices/lab_pin.sym} 240 600 0 0 {name=l_86 sig_type=std_logic lab=m1b}
N 320 630 360 630 {lab=vss}
C {devices/lab_pin.sym} 360 630 0 1 {name=l_87 sig_type=std_logic lab=vss}
N 320 600 360 600 {lab=vss}
C {devices/lab_pin.sym} 360 600 0 1 {name=l_88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=C0P
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 630 660 630 {lab=s0b}
C {devices/lab_pin.sym} 660 630 0 1 {name=l_89 sig_type=std_logic lab=s0b}
N 580 600 540 600 {lab=s0}
C {devices/lab_pin.sym} 540 600 0 0 {name=l_90 sig_type=std_logic lab=s0}
N 620 570 660 570 {lab=vdd}
C {devices/lab_pin.sym} 660 570 0 1 {name=l_91 sig_type=std_logic lab=vdd}
N 620 600 660 600 {lab=vdd}
C {devices/lab_pin.sym} 660 600 0 1 {name=l_92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=C0N
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 570 960 570 {lab=s0b}
C {devices/lab_pin.sym} 960 570 0 1 {name=l_93 sig_type=std_logic lab=s0b}
N 880 600 840 600 {lab=s0}
C {devices/lab_pin.sym} 840 600 0 0 {name=l_94 sig_type=std_logic lab=s0}
N 920 630 960 630 {lab=vss}
C {devices/lab_pin.sym} 960 630 0 1 {name=l_95 sig_type=std_logic lab=vss}
N 920 600 960 600 {lab=vss}
C {devices/lab_pin.sym} 960 600 0 1 {name=l_96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=TN0
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 570 1260 570 {lab=bi}
C {devices/lab_pin.sym} 1260 570 0 1 {name=l_97 sig_type=std_logic lab=bi}
N 1180 600 1140 600 {lab=s0}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l_98 sig_type=std_logic lab=s0}
N 1220 630 1260 630 {lab=vc}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l_99 sig_type=std_logic lab=vc}
N 1220 600 1260 600 {lab=vss}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l_100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=TP0
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1520 630 1560 630 {lab=bi}
C {devices/lab_pin.sym} 1560 630 0 1 {name=l_101 sig_type=std_logic lab=bi}
N 1480 600 1440 600 {lab=s0b}
C {devices/lab_pin.sym} 1440 600 0 0 {name=l_102 sig_type=std_logic lab=s0b}
N 1520 570 1560 570 {lab=vc}
C {devices/lab_pin.sym} 1560 570 0 1 {name=l_103 sig_type=std_logic lab=vc}
N 1520 600 1560 600 {lab=vdd}
C {devices/lab_pin.sym} 1560 600 0 1 {name=l_104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=C1P
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1820 630 1860 630 {lab=s1b}
C {devices/lab_pin.sym} 1860 630 0 1 {name=l_105 sig_type=std_logic lab=s1b}
N 1780 600 1740 600 {lab=s1}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l_106 sig_type=std_logic lab=s1}
N 1820 570 1860 570 {lab=vdd}
C {devices/lab_pin.sym} 1860 570 0 1 {name=l_107 sig_type=std_logic lab=vdd}
N 1820 600 1860 600 {lab=vdd}
C {devices/lab_pin.sym} 1860 600 0 1 {name=l_108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=C1N
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2120 570 2160 570 {lab=s1b}
C {devices/lab_pin.sym} 2160 570 0 1 {name=l_109 sig_type=std_logic lab=s1b}
N 2080 600 2040 600 {lab=s1}
C {devices/lab_pin.sym} 2040 600 0 0 {name=l_110 sig_type=std_logic lab=s1}
N 2120 630 2160 630 {lab=vss}
C {devices/lab_pin.sym} 2160 630 0 1 {name=l_111 sig_type=std_logic lab=vss}
N 2120 600 2160 600 {lab=vss}
C {devices/lab_pin.sym} 2160 600 0 1 {name=l_112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=TN1
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2420 570 2460 570 {lab=bi}
C {devices/lab_pin.sym} 2460 570 0 1 {name=l_113 sig_type=std_logic lab=bi}
N 2380 600 2340 600 {lab=s1}
C {devices/lab_pin.sym} 2340 600 0 0 {name=l_114 sig_type=std_logic lab=s1}
N 2420 630 2460 630 {lab=vref}
C {devices/lab_pin.sym} 2460 630 0 1 {name=l_115 sig_type=std_logic lab=vref}
N 2420 600 2460 600 {lab=vss}
C {devices/lab_pin.sym} 2460 600 0 1 {name=l_116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 600 0 0 {name=TP1
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2720 630 2760 630 {lab=bi}
C {devices/lab_pin.sym} 2760 630 0 1 {name=l_117 sig_type=std_logic lab=bi}
N 2680 600 2640 600 {lab=s1b}
C {devices/lab_pin.sym} 2640 600 0 0 {name=l_118 sig_type=std_logic lab=s1b}
N 2720 570 2760 570 {lab=vref}
C {devices/lab_pin.sym} 2760 570 0 1 {name=l_119 sig_type=std_logic lab=vref}
N 2720 600 2760 600 {lab=vdd}
C {devices/lab_pin.sym} 2760 600 0 1 {name=l_120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=C2P
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 930 60 930 {lab=s2b}
C {devices/lab_pin.sym} 60 930 0 1 {name=l_121 sig_type=std_logic lab=s2b}
N -20 900 -60 900 {lab=s2}
C {devices/lab_pin.sym} -60 900 0 0 {name=l_122 sig_type=std_logic lab=s2}
N 20 870 60 870 {lab=vdd}
C {devices/lab_pin.sym} 60 870 0 1 {name=l_123 sig_type=std_logic lab=vdd}
N 20 900 60 900 {lab=vdd}
C {devices/lab_pin.sym} 60 900 0 1 {name=l_124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=C2N
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 870 360 870 {lab=s2b}
C {devices/lab_pin.sym} 360 870 0 1 {name=l_125 sig_type=std_logic lab=s2b}
N 280 900 240 900 {lab=s2}
C {devices/lab_pin.sym} 240 900 0 0 {name=l_126 sig_type=std_logic lab=s2}
N 320 930 360 930 {lab=vss}
C {devices/lab_pin.sym} 360 930 0 1 {name=l_127 sig_type=std_logic lab=vss}
N 320 900 360 900 {lab=vss}
C {devices/lab_pin.sym} 360 900 0 1 {name=l_128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=TN2
L=0.15
W=3
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 870 660 870 {lab=bi}
C {devices/lab_pin.sym} 660 870 0 1 {name=l_129 sig_type=std_logic lab=bi}
N 580 900 540 900 {lab=s2}
C {devices/lab_pin.sym} 540 900 0 0 {name=l_130 sig_type=std_logic lab=s2}
N 620 930 660 930 {lab=vsq}
C {devices/lab_pin.sym} 660 930 0 1 {name=l_131 sig_type=std_logic lab=vsq}
N 620 900 660 900 {lab=vss}
C {devices/lab_pin.sym} 660 900 0 1 {name=l_132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=TP2
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 920 930 960 930 {lab=bi}
C {devices/lab_pin.sym} 960 930 0 1 {name=l_133 sig_type=std_logic lab=bi}
N 880 900 840 900 {lab=s2b}
C {devices/lab_pin.sym} 840 900 0 0 {name=l_134 sig_type=std_logic lab=s2b}
N 920 870 960 870 {lab=vsq}
C {devices/lab_pin.sym} 960 870 0 1 {name=l_135 sig_type=std_logic lab=vsq}
N 920 900 960 900 {lab=vdd}
C {devices/lab_pin.sym} 960 900 0 1 {name=l_136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=PK
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 870 1260 870 {lab=bi}
C {devices/lab_pin.sym} 1260 870 0 1 {name=l_137 sig_type=std_logic lab=bi}
N 1180 900 1140 900 {lab=s3}
C {devices/lab_pin.sym} 1140 900 0 0 {name=l_138 sig_type=std_logic lab=s3}
N 1220 930 1260 930 {lab=vss}
C {devices/lab_pin.sym} 1260 930 0 1 {name=l_139 sig_type=std_logic lab=vss}
N 1220 900 1260 900 {lab=vss}
C {devices/lab_pin.sym} 1260 900 0 1 {name=l_140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=MPB
L=2
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1520 930 1560 930 {lab=pb}
C {devices/lab_pin.sym} 1560 930 0 1 {name=l_141 sig_type=std_logic lab=pb}
N 1480 900 1440 900 {lab=pb}
C {devices/lab_pin.sym} 1440 900 0 0 {name=l_142 sig_type=std_logic lab=pb}
N 1520 870 1560 870 {lab=vdd}
C {devices/lab_pin.sym} 1560 870 0 1 {name=l_143 sig_type=std_logic lab=vdd}
N 1520 900 1560 900 {lab=vdd}
C {devices/lab_pin.sym} 1560 900 0 1 {name=l_144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 900 0 0 {name=RB
L=270
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1800 870 1800 840 {lab=pb}
C {devices/lab_pin.sym} 1800 840 0 1 {name=l_145 sig_type=std_logic lab=pb}
N 1800 930 1800 960 {lab=rb}
C {devices/lab_pin.sym} 1800 960 0 1 {name=l_146 sig_type=std_logic lab=rb}
N 1780 900 1740 900 {lab=vss}
C {devices/lab_pin.sym} 1740 900 0 0 {name=l_147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=MNE
L=0.5
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2120 870 2160 870 {lab=rb}
C {devices/lab_pin.sym} 2160 870 0 1 {name=l_148 sig_type=std_logic lab=rb}
N 2080 900 2040 900 {lab=en}
C {devices/lab_pin.sym} 2040 900 0 0 {name=l_149 sig_type=std_logic lab=en}
N 2120 930 2160 930 {lab=vss}
C {devices/lab_pin.sym} 2160 930 0 1 {name=l_150 sig_type=std_logic lab=vss}
N 2120 900 2160 900 {lab=vss}
C {devices/lab_pin.sym} 2160 900 0 1 {name=l_151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MPE
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2420 930 2460 930 {lab=pb}
C {devices/lab_pin.sym} 2460 930 0 1 {name=l_152 sig_type=std_logic lab=pb}
N 2380 900 2340 900 {lab=en}
C {devices/lab_pin.sym} 2340 900 0 0 {name=l_153 sig_type=std_logic lab=en}
N 2420 870 2460 870 {lab=vdd}
C {devices/lab_pin.sym} 2460 870 0 1 {name=l_154 sig_type=std_logic lab=vdd}
N 2420 900 2460 900 {lab=vdd}
C {devices/lab_pin.sym} 2460 900 0 1 {name=l_155 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 900 0 0 {name=MT
L=2
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2720 930 2760 930 {lab=tl}
C {devices/lab_pin.sym} 2760 930 0 1 {name=l_156 sig_type=std_logic lab=tl}
N 2680 900 2640 900 {lab=pb}
C {devices/lab_pin.sym} 2640 900 0 0 {name=l_157 sig_type=std_logic lab=pb}
N 2720 870 2760 870 {lab=vdd}
C {devices/lab_pin.sym} 2760 870 0 1 {name=l_158 sig_type=std_logic lab=vdd}
N 2720 900 2760 900 {lab=vdd}
C {devices/lab_pin.sym} 2760 900 0 1 {name=l_159 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPA
L=2
W=16
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 1230 60 1230 {lab=o1}
C {devices/lab_pin.sym} 60 1230 0 1 {name=l_160 sig_type=std_logic lab=o1}
N -20 1200 -60 1200 {lab=bi}
C {devices/lab_pin.sym} -60 1200 0 0 {name=l_161 sig_type=std_logic lab=bi}
N 20 1170 60 1170 {lab=tl}
C {devices/lab_pin.sym} 60 1170 0 1 {name=l_162 sig_type=std_logic lab=tl}
N 20 1200 60 1200 {lab=vdd}
C {devices/lab_pin.sym} 60 1200 0 1 {name=l_163 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MPB2
L=2
W=16
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 320 1230 360 1230 {lab=nd}
C {devices/lab_pin.sym} 360 1230 0 1 {name=l_164 sig_type=std_logic lab=nd}
N 280 1200 240 1200 {lab=aout}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l_165 sig_type=std_logic lab=aout}
N 320 1170 360 1170 {lab=tl}
C {devices/lab_pin.sym} 360 1170 0 1 {name=l_166 sig_type=std_logic lab=tl}
N 320 1200 360 1200 {lab=vdd}
C {devices/lab_pin.sym} 360 1200 0 1 {name=l_167 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNA
L=8
W=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 1170 660 1170 {lab=nd}
C {devices/lab_pin.sym} 660 1170 0 1 {name=l_168 sig_type=std_logic lab=nd}
N 580 1200 540 1200 {lab=nd}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l_169 sig_type=std_logic lab=nd}
N 620 1230 660 1230 {lab=vss}
C {devices/lab_pin.sym} 660 1230 0 1 {name=l_170 sig_type=std_logic lab=vss}
N 620 1200 660 1200 {lab=vss}
C {devices/lab_pin.sym} 660 1200 0 1 {name=l_171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MNB
L=8
W=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 1170 960 1170 {lab=o1}
C {devices/lab_pin.sym} 960 1170 0 1 {name=l_172 sig_type=std_logic lab=o1}
N 880 1200 840 1200 {lab=nd}
C {devices/lab_pin.sym} 840 1200 0 0 {name=l_173 sig_type=std_logic lab=nd}
N 920 1230 960 1230 {lab=vss}
C {devices/lab_pin.sym} 960 1230 0 1 {name=l_174 sig_type=std_logic lab=vss}
N 920 1200 960 1200 {lab=vss}
C {devices/lab_pin.sym} 960 1200 0 1 {name=l_175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MPN
L=2
W=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1220 1230 1260 1230 {lab=nb}
C {devices/lab_pin.sym} 1260 1230 0 1 {name=l_176 sig_type=std_logic lab=nb}
N 1180 1200 1140 1200 {lab=pb}
C {devices/lab_pin.sym} 1140 1200 0 0 {name=l_177 sig_type=std_logic lab=pb}
N 1220 1170 1260 1170 {lab=vdd}
C {devices/lab_pin.sym} 1260 1170 0 1 {name=l_178 sig_type=std_logic lab=vdd}
N 1220 1200 1260 1200 {lab=vdd}
C {devices/lab_pin.sym} 1260 1200 0 1 {name=l_179 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MNN
L=2
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1520 1170 1560 1170 {lab=nb}
C {devices/lab_pin.sym} 1560 1170 0 1 {name=l_180 sig_type=std_logic lab=nb}
N 1480 1200 1440 1200 {lab=nb}
C {devices/lab_pin.sym} 1440 1200 0 0 {name=l_181 sig_type=std_logic lab=nb}
N 1520 1230 1560 1230 {lab=vss}
C {devices/lab_pin.sym} 1560 1230 0 1 {name=l_182 sig_type=std_logic lab=vss}
N 1520 1200 1560 1200 {lab=vss}
C {devices/lab_pin.sym} 1560 1200 0 1 {name=l_183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MTN
L=2
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 1170 1860 1170 {lab=tn}
C {devices/lab_pin.sym} 1860 1170 0 1 {name=l_184 sig_type=std_logic lab=tn}
N 1780 1200 1740 1200 {lab=nb}
C {devices/lab_pin.sym} 1740 1200 0 0 {name=l_185 sig_type=std_logic lab=nb}
N 1820 1230 1860 1230 {lab=vss}
C {devices/lab_pin.sym} 1860 1230 0 1 {name=l_186 sig_type=std_logic lab=vss}
N 1820 1200 1860 1200 {lab=vss}
C {devices/lab_pin.sym} 1860 1200 0 1 {name=l_187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MNP1
L=2
W=16
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2120 1170 2160 1170 {lab=o1}
C {devices/lab_pin.sym} 2160 1170 0 1 {name=l_188 sig_type=std_logic lab=o1}
N 2080 1200 2040 1200 {lab=bi}
C {devices/lab_pin.sym} 2040 1200 0 0 {name=l_189 sig_type=std_logic lab=bi}
N 2120 1230 2160 1230 {lab=tn}
C {devices/lab_pin.sym} 2160 1230 0 1 {name=l_190 sig_type=std_logic lab=tn}
N 2120 1200 2160 1200 {lab=vss}
C {devices/lab_pin.sym} 2160 1200 0 1 {name=l_191 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MNP2
L=2
W=16
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2420 1170 2460 1170 {lab=pd}
C {devices/lab_pin.sym} 2460 1170 0 1 {name=l_192 sig_type=std_logic lab=pd}
N 2380 1200 2340 1200 {lab=aout}
C {devices/lab_pin.sym} 2340 1200 0 0 {name=l_193 sig_type=std_logic lab=aout}
N 2420 1230 2460 1230 {lab=tn}
C {devices/lab_pin.sym} 2460 1230 0 1 {name=l_194 sig_type=std_logic lab=tn}
N 2420 1200 2460 1200 {lab=vss}
C {devices/lab_pin.sym} 2460 1200 0 1 {name=l_195 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1200 0 0 {name=MPD
L=4
W=8
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2720 1230 2760 1230 {lab=pd}
C {devices/lab_pin.sym} 2760 1230 0 1 {name=l_196 sig_type=std_logic lab=pd}
N 2680 1200 2640 1200 {lab=pd}
C {devices/lab_pin.sym} 2640 1200 0 0 {name=l_197 sig_type=std_logic lab=pd}
N 2720 1170 2760 1170 {lab=vdd}
C {devices/lab_pin.sym} 2760 1170 0 1 {name=l_198 sig_type=std_logic lab=vdd}
N 2720 1200 2760 1200 {lab=vdd}
C {devices/lab_pin.sym} 2760 1200 0 1 {name=l_199 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPM
L=4
W=8
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 1530 60 1530 {lab=o1}
C {devices/lab_pin.sym} 60 1530 0 1 {name=l_200 sig_type=std_logic lab=o1}
N -20 1500 -60 1500 {lab=pd}
C {devices/lab_pin.sym} -60 1500 0 0 {name=l_201 sig_type=std_logic lab=pd}
N 20 1470 60 1470 {lab=vdd}
C {devices/lab_pin.sym} 60 1470 0 1 {name=l_202 sig_type=std_logic lab=vdd}
N 20 1500 60 1500 {lab=vdd}
C {devices/lab_pin.sym} 60 1500 0 1 {name=l_203 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MN5
L=2
W=24
nf=3
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 1470 360 1470 {lab=aout}
C {devices/lab_pin.sym} 360 1470 0 1 {name=l_204 sig_type=std_logic lab=aout}
N 280 1500 240 1500 {lab=o1}
C {devices/lab_pin.sym} 240 1500 0 0 {name=l_205 sig_type=std_logic lab=o1}
N 320 1530 360 1530 {lab=vss}
C {devices/lab_pin.sym} 360 1530 0 1 {name=l_206 sig_type=std_logic lab=vss}
N 320 1500 360 1500 {lab=vss}
C {devices/lab_pin.sym} 360 1500 0 1 {name=l_207 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MP6
L=2
W=24
nf=3
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 1530 660 1530 {lab=aout}
C {devices/lab_pin.sym} 660 1530 0 1 {name=l_208 sig_type=std_logic lab=aout}
N 580 1500 540 1500 {lab=pb}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l_209 sig_type=std_logic lab=pb}
N 620 1470 660 1470 {lab=vdd}
C {devices/lab_pin.sym} 660 1470 0 1 {name=l_210 sig_type=std_logic lab=vdd}
N 620 1500 660 1500 {lab=vdd}
C {devices/lab_pin.sym} 660 1500 0 1 {name=l_211 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1500 0 0 {name=CC0
W=26
L=26
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 900 1470 900 1440 {lab=o1}
C {devices/lab_pin.sym} 900 1440 0 1 {name=l_212 sig_type=std_logic lab=o1}
N 900 1530 900 1560 {lab=cz}
C {devices/lab_pin.sym} 900 1560 0 1 {name=l_213 sig_type=std_logic lab=cz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=CC1
W=26
L=26
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 1200 1470 1200 1440 {lab=o1}
C {devices/lab_pin.sym} 1200 1440 0 1 {name=l_214 sig_type=std_logic lab=o1}
N 1200 1530 1200 1560 {lab=cz}
C {devices/lab_pin.sym} 1200 1560 0 1 {name=l_215 sig_type=std_logic lab=cz}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1500 0 0 {name=CC2
W=26
L=26
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 1500 1470 1500 1440 {lab=o1}
C {devices/lab_pin.sym} 1500 1440 0 1 {name=l_216 sig_type=std_logic lab=o1}
N 1500 1530 1500 1560 {lab=cz}
C {devices/lab_pin.sym} 1500 1560 0 1 {name=l_217 sig_type=std_logic lab=cz}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1500 0 0 {name=RZ
L=15
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1800 1470 1800 1440 {lab=cz}
C {devices/lab_pin.sym} 1800 1440 0 1 {name=l_218 sig_type=std_logic lab=cz}
N 1800 1530 1800 1560 {lab=aout}
C {devices/lab_pin.sym} 1800 1560 0 1 {name=l_219 sig_type=std_logic lab=aout}
N 1780 1500 1740 1500 {lab=vss}
C {devices/lab_pin.sym} 1740 1500 0 0 {name=l_220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=MNO
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2120 1470 2160 1470 {lab=o1}
C {devices/lab_pin.sym} 2160 1470 0 1 {name=l_221 sig_type=std_logic lab=o1}
N 2080 1500 2040 1500 {lab=enb}
C {devices/lab_pin.sym} 2040 1500 0 0 {name=l_222 sig_type=std_logic lab=enb}
N 2120 1530 2160 1530 {lab=vss}
C {devices/lab_pin.sym} 2160 1530 0 1 {name=l_223 sig_type=std_logic lab=vss}
N 2120 1500 2160 1500 {lab=vss}
C {devices/lab_pin.sym} 2160 1500 0 1 {name=l_224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=MND
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2420 1470 2460 1470 {lab=aout}
C {devices/lab_pin.sym} 2460 1470 0 1 {name=l_225 sig_type=std_logic lab=aout}
N 2380 1500 2340 1500 {lab=enb}
C {devices/lab_pin.sym} 2340 1500 0 0 {name=l_226 sig_type=std_logic lab=enb}
N 2420 1530 2460 1530 {lab=vss}
C {devices/lab_pin.sym} 2460 1530 0 1 {name=l_227 sig_type=std_logic lab=vss}
N 2420 1500 2460 1500 {lab=vss}
C {devices/lab_pin.sym} 2460 1500 0 1 {name=l_228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1500 0 0 {name=MNBO
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2720 1470 2760 1470 {lab=nb}
C {devices/lab_pin.sym} 2760 1470 0 1 {name=l_229 sig_type=std_logic lab=nb}
N 2680 1500 2640 1500 {lab=enb}
C {devices/lab_pin.sym} 2640 1500 0 0 {name=l_230 sig_type=std_logic lab=enb}
N 2720 1530 2760 1530 {lab=vss}
C {devices/lab_pin.sym} 2760 1530 0 1 {name=l_231 sig_type=std_logic lab=vss}
N 2720 1500 2760 1500 {lab=vss}
C {devices/lab_pin.sym} 2760 1500 0 1 {name=l_232 sig_type=std_logic lab=vss}
