v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vga_seg: nfet pair (fb -> d1, tap -> d2) on tail MT (W/L 128/1), mirrored x32 from diode MD (4/1) on bn} -600 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -600 0 0 {name=p1 lab=tap}
C {devices/ipin.sym} -560 -570 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} -560 -540 0 0 {name=p3 lab=d1}
C {devices/iopin.sym} -560 -510 0 0 {name=p4 lab=d2}
C {devices/iopin.sym} -560 -480 0 0 {name=p5 lab=bn}
C {devices/iopin.sym} -560 -450 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.5
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 -30 60 -30 {lab=d1}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l_1 sig_type=std_logic lab=d1}
N -20 0 -60 0 {lab=fb}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_2 sig_type=std_logic lab=fb}
N 20 30 60 30 {lab=s}
C {devices/lab_pin.sym} 60 30 0 1 {name=l_3 sig_type=std_logic lab=s}
N 20 0 60 0 {lab=vss}
C {devices/lab_pin.sym} 60 0 0 1 {name=l_4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
L=0.5
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 -30 360 -30 {lab=d2}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l_5 sig_type=std_logic lab=d2}
N 280 0 240 0 {lab=tap}
C {devices/lab_pin.sym} 240 0 0 0 {name=l_6 sig_type=std_logic lab=tap}
N 320 30 360 30 {lab=s}
C {devices/lab_pin.sym} 360 30 0 1 {name=l_7 sig_type=std_logic lab=s}
N 320 0 360 0 {lab=vss}
C {devices/lab_pin.sym} 360 0 0 1 {name=l_8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MT
L=1
W=128
nf=16
mult=1
model=nfet_01v8
spiceprefix=X
}
N 620 -30 660 -30 {lab=s}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l_9 sig_type=std_logic lab=s}
N 580 0 540 0 {lab=bn}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_10 sig_type=std_logic lab=bn}
N 620 30 660 30 {lab=vss}
C {devices/lab_pin.sym} 660 30 0 1 {name=l_11 sig_type=std_logic lab=vss}
N 620 0 660 0 {lab=vss}
C {devices/lab_pin.sym} 660 0 0 1 {name=l_12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MD
L=1
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 -30 960 -30 {lab=bn}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l_13 sig_type=std_logic lab=bn}
N 880 0 840 0 {lab=bn}
C {devices/lab_pin.sym} 840 0 0 0 {name=l_14 sig_type=std_logic lab=bn}
N 920 30 960 30 {lab=vss}
C {devices/lab_pin.sym} 960 30 0 1 {name=l_15 sig_type=std_logic lab=vss}
N 920 0 960 0 {lab=vss}
C {devices/lab_pin.sym} 960 0 0 1 {name=l_16 sig_type=std_logic lab=vss}
