v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vconv_in: ib diode NI (4/2), mirror NI0 (10/2) into pfet diode PD0 on pb0; nb2 diode NB (4/1)} -600 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -600 0 0 {name=p1 lab=ib}
C {devices/ipin.sym} -560 -570 0 0 {name=p2 lab=nb2}
C {devices/opin.sym} -560 -540 0 0 {name=p3 lab=pb0}
C {devices/iopin.sym} -560 -510 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -560 -480 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=NI
L=2
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=NI0
L=2
W=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 320 -30 360 -30 {lab=pb0}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l_5 sig_type=std_logic lab=pb0}
N 280 0 240 0 {lab=ib}
C {devices/lab_pin.sym} 240 0 0 0 {name=l_6 sig_type=std_logic lab=ib}
N 320 30 360 30 {lab=vss}
C {devices/lab_pin.sym} 360 30 0 1 {name=l_7 sig_type=std_logic lab=vss}
N 320 0 360 0 {lab=vss}
C {devices/lab_pin.sym} 360 0 0 1 {name=l_8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=PD0
L=2
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 30 660 30 {lab=pb0}
C {devices/lab_pin.sym} 660 30 0 1 {name=l_9 sig_type=std_logic lab=pb0}
N 580 0 540 0 {lab=pb0}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_10 sig_type=std_logic lab=pb0}
N 620 -30 660 -30 {lab=vdd}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l_11 sig_type=std_logic lab=vdd}
N 620 0 660 0 {lab=vdd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l_12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=NB
L=1
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 -30 960 -30 {lab=nb2}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l_13 sig_type=std_logic lab=nb2}
N 880 0 840 0 {lab=nb2}
C {devices/lab_pin.sym} 840 0 0 0 {name=l_14 sig_type=std_logic lab=nb2}
N 920 30 960 30 {lab=vss}
C {devices/lab_pin.sym} 960 30 0 1 {name=l_15 sig_type=std_logic lab=vss}
N 920 0 960 0 {lab=vss}
C {devices/lab_pin.sym} 960 0 0 1 {name=l_16 sig_type=std_logic lab=vss}
