v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vga_load: pfet mirror load ML1/ML2, second stage M2P (24/1) on sink M2N (60/1, x15 of nb2), Miller CC 14.5 x 14.5 um with RZ} -600 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -560 -600 0 0 {name=p1 lab=d1}
C {devices/iopin.sym} -560 -570 0 0 {name=p2 lab=d2}
C {devices/opin.sym} -560 -540 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -560 -510 0 0 {name=p4 lab=nb2}
C {devices/iopin.sym} -560 -480 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -560 -450 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=ML1
L=1
W=16
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 30 60 30 {lab=d1}
C {devices/lab_pin.sym} 60 30 0 1 {name=l_1 sig_type=std_logic lab=d1}
N -20 0 -60 0 {lab=d1}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_2 sig_type=std_logic lab=d1}
N 20 -30 60 -30 {lab=vdd}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l_3 sig_type=std_logic lab=vdd}
N 20 0 60 0 {lab=vdd}
C {devices/lab_pin.sym} 60 0 0 1 {name=l_4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=ML2
L=1
W=16
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 320 30 360 30 {lab=d2}
C {devices/lab_pin.sym} 360 30 0 1 {name=l_5 sig_type=std_logic lab=d2}
N 280 0 240 0 {lab=d1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l_6 sig_type=std_logic lab=d1}
N 320 -30 360 -30 {lab=vdd}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l_7 sig_type=std_logic lab=vdd}
N 320 0 360 0 {lab=vdd}
C {devices/lab_pin.sym} 360 0 0 1 {name=l_8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M2P
L=1
W=24
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 30 660 30 {lab=out}
C {devices/lab_pin.sym} 660 30 0 1 {name=l_9 sig_type=std_logic lab=out}
N 580 0 540 0 {lab=d2}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_10 sig_type=std_logic lab=d2}
N 620 -30 660 -30 {lab=vdd}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l_11 sig_type=std_logic lab=vdd}
N 620 0 660 0 {lab=vdd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l_12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M2N
L=1
W=60
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
N 920 -30 960 -30 {lab=out}
C {devices/lab_pin.sym} 960 -30 0 1 {name=l_13 sig_type=std_logic lab=out}
N 880 0 840 0 {lab=nb2}
C {devices/lab_pin.sym} 840 0 0 0 {name=l_14 sig_type=std_logic lab=nb2}
N 920 30 960 30 {lab=vss}
C {devices/lab_pin.sym} 960 30 0 1 {name=l_15 sig_type=std_logic lab=vss}
N 920 0 960 0 {lab=vss}
C {devices/lab_pin.sym} 960 0 0 1 {name=l_16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CC
W=14.5
L=14.5
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 1200 -30 1200 -60 {lab=d2}
C {devices/lab_pin.sym} 1200 -60 0 1 {name=l_17 sig_type=std_logic lab=d2}
N 1200 30 1200 60 {lab=cz}
C {devices/lab_pin.sym} 1200 60 0 1 {name=l_18 sig_type=std_logic lab=cz}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 0 0 0 {name=RZ
L=6
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 1500 -30 1500 -60 {lab=cz}
C {devices/lab_pin.sym} 1500 -60 0 1 {name=l_19 sig_type=std_logic lab=cz}
N 1500 30 1500 60 {lab=out}
C {devices/lab_pin.sym} 1500 60 0 1 {name=l_20 sig_type=std_logic lab=out}
N 1480 0 1440 0 {lab=vss}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l_21 sig_type=std_logic lab=vss}
