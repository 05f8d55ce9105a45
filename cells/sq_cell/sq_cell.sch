v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sq_cell: lower pair XL1/XL2 2/4 on y, upper quad XU1..XU4 1/4 on x, tail XT 12.8/2 (4 uA) on nb} -600 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -600 0 0 {name=p1 lab=xp}
C {devices/ipin.sym} -560 -570 0 0 {name=p2 lab=xm}
C {devices/ipin.sym} -560 -540 0 0 {name=p3 lab=yp}
C {devices/ipin.sym} -560 -510 0 0 {name=p4 lab=ym}
C {devices/ipin.sym} -560 -480 0 0 {name=p5 lab=nb}
C {devices/iopin.sym} -560 -450 0 0 {name=p6 lab=op}
C {devices/iopin.sym} -560 -420 0 0 {name=p7 lab=om}
C {devices/iopin.sym} -560 -390 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=L1
L=4
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 -30 60 -30 {lab=a}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l_1 sig_type=std_logic lab=a}
N -20 0 -60 0 {lab=yp}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_2 sig_type=std_logic lab=yp}
N 20 30 60 30 {lab=t}
C {devices/lab_pin.sym} 60 30 0 1 {name=l_3 sig_type=std_logic lab=t}
N 20 0 60 0 {lab=vss}
C {devices/lab_pin.sym} 60 0 0 1 {name=l_4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=L2
L=4
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 -30 360 -30 {lab=b}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l_5 sig_type=std_logic lab=b}
N 280 0 240 0 {lab=ym}
C {devices/lab_pin.sym} 240 0 0 0 {name=l_6 sig_type=std_logic lab=ym}
N 320 30 360 30 {lab=t}
C {devices/lab_pin.sym} 360 30 0 1 {name=l_7 sig_type=std_logic lab=t}
N 320 0 360 0 {lab=vss}
C {devices/lab_pin.sym} 360 0 0 1 {name=l_8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=U1
L=4
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 -30 660 -30 {lab=op}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l_9 sig_type=std_logic lab=op}
N 580 0 540 0 {lab=xp}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_10 sig_type=std_logic lab=xp}
N 620 30 660 30 {lab=a}
C {devices/lab_pin.sym} 660 30 0 1 {name=l_11 sig_type=std_logic lab=a}
N 620 0 660 0 {lab=vss}
C {devices/lab_pin.sym} 660 0 0 1 {name=l_12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=U2
L=4
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 -30 960 -30 {lab=om}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l_13 sig_type=std_logic lab=om}
N 880 0 840 0 {lab=xm}
C {devices/lab_pin.sym} 840 0 0 0 {name=l_14 sig_type=std_logic lab=xm}
N 920 30 960 30 {lab=a}
C {devices/lab_pin.sym} 960 30 0 1 {name=l_15 sig_type=std_logic lab=a}
N 920 0 960 0 {lab=vss}
C {devices/lab_pin.sym} 960 0 0 1 {name=l_16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=U3
L=4
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1220 -30 1260 -30 {lab=op}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l_17 sig_type=std_logic lab=op}
N 1180 0 1140 0 {lab=xm}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l_18 sig_type=std_logic lab=xm}
N 1220 30 1260 30 {lab=b}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l_19 sig_type=std_logic lab=b}
N 1220 0 1260 0 {lab=vss}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l_20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=U4
L=4
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1520 -30 1560 -30 {lab=om}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l_21 sig_type=std_logic lab=om}
N 1480 0 1440 0 {lab=xp}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l_22 sig_type=std_logic lab=xp}
N 1520 30 1560 30 {lab=b}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l_23 sig_type=std_logic lab=b}
N 1520 0 1560 0 {lab=vss}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l_24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=T
L=2
W=12.8
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1820 -30 1860 -30 {lab=t}
C {devices/lab_pin.sym} 1860 -30 0 1 {name=l_25 sig_type=std_logic lab=t}
N 1780 0 1740 0 {lab=nb}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l_26 sig_type=std_logic lab=nb}
N 1820 30 1860 30 {lab=vss}
C {devices/lab_pin.sym} 1860 30 0 1 {name=l_27 sig_type=std_logic lab=vss}
N 1820 0 1860 0 {lab=vss}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l_28 sig_type=std_logic lab=vss}
