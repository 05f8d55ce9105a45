v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {fs_load: pfet mirror XML1 (diode, d1) -> XML2 (d2); XMB the bias diode on vbp} -320 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=d1}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=d2}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=ML1
L=1
W=16
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 -30 20 -60 {lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l_38 sig_type=std_logic lab=vdd}
N 20 30 20 60 {lab=d1}
C {devices/lab_pin.sym} 20 60 0 1 {name=l_39 sig_type=std_logic lab=d1}
N 20 0 60 0 {lab=vdd}
C {devices/lab_pin.sym} 60 0 0 1 {name=l_40 sig_type=std_logic lab=vdd}
N -20 0 -60 0 {lab=d1}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_41 sig_type=std_logic lab=d1}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=ML2
L=1
W=16
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 320 -30 320 -60 {lab=vdd}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l_42 sig_type=std_logic lab=vdd}
N 320 30 320 60 {lab=d2}
C {devices/lab_pin.sym} 320 60 0 1 {name=l_43 sig_type=std_logic lab=d2}
N 320 0 360 0 {lab=vdd}
C {devices/lab_pin.sym} 360 0 0 1 {name=l_44 sig_type=std_logic lab=vdd}
N 280 0 240 0 {lab=d1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l_45 sig_type=std_logic lab=d1}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MB
L=2
W=12
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 -30 620 -60 {lab=vdd}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l_46 sig_type=std_logic lab=vdd}
N 620 30 620 60 {lab=vbp}
C {devices/lab_pin.sym} 620 60 0 1 {name=l_47 sig_type=std_logic lab=vbp}
N 620 0 660 0 {lab=vdd}
C {devices/lab_pin.sym} 660 0 0 1 {name=l_48 sig_type=std_logic lab=vdd}
N 580 0 540 0 {lab=vbp}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_49 sig_type=std_logic lab=vbp}
