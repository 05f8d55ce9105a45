v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {seg_pair: nfet pair (fb -> d1, tap -> d2) on tail XMT, mirrored x2 from diode XMD on bn} -320 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=tap}
C {devices/ipin.sym} -300 -270 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=d1}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=d2}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=bn}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=0.5
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 -30 20 -60 {lab=d1}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l_10 sig_type=std_logic lab=d1}
N 20 30 20 60 {lab=s}
C {devices/lab_pin.sym} 20 60 0 1 {name=l_11 sig_type=std_logic lab=s}
N 20 0 60 0 {lab=vss}
C {devices/lab_pin.sym} 60 0 0 1 {name=l_12 sig_type=std_logic lab=vss}
N -20 0 -60 0 {lab=fb}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_13 sig_type=std_logic lab=fb}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
L=0.5
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 -30 320 -60 {lab=d2}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l_14 sig_type=std_logic lab=d2}
N 320 30 320 60 {lab=s}
C {devices/lab_pin.sym} 320 60 0 1 {name=l_15 sig_type=std_logic lab=s}
N 320 0 360 0 {lab=vss}
C {devices/lab_pin.sym} 360 0 0 1 {name=l_16 sig_type=std_logic lab=vss}
N 280 0 240 0 {lab=tap}
C {devices/lab_pin.sym} 240 0 0 0 {name=l_17 sig_type=std_logic lab=tap}
C {sky130_fd_pr/nfet_01v8.sym} 150 250 0 0 {name=MT
L=1
W=8
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 170 220 170 190 {lab=s}
C {devices/lab_pin.sym} 170 190 0 1 {name=l_18 sig_type=std_logic lab=s}
N 170 280 170 310 {lab=vss}
C {devices/lab_pin.sym} 170 310 0 1 {name=l_19 sig_type=std_logic lab=vss}
N 170 250 210 250 {lab=vss}
C {devices/lab_pin.sym} 210 250 0 1 {name=l_20 sig_type=std_logic lab=vss}
N 130 250 90 250 {lab=bn}
C {devices/lab_pin.sym} 90 250 0 0 {name=l_21 sig_type=std_logic lab=bn}
C {sky130_fd_pr/nfet_01v8.sym} 450 250 0 0 {name=MD
L=1
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 470 220 470 190 {lab=bn}
C {devices/lab_pin.sym} 470 190 0 1 {name=l_22 sig_type=std_logic lab=bn}
N 470 280 470 310 {lab=vss}
C {devices/lab_pin.sym} 470 310 0 1 {name=l_23 sig_type=std_logic lab=vss}
N 470 250 510 250 {lab=vss}
C {devices/lab_pin.sym} 510 250 0 1 {name=l_24 sig_type=std_logic lab=vss}
N 430 250 390 250 {lab=bn}
C {devices/lab_pin.sym} 390 250 0 0 {name=l_25 sig_type=std_logic lab=bn}
