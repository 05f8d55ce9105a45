v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {conv_stage: pfet pair compares vr (XMA -> oa) with vc (XMB -> ob); tail XMT biased from vbp} -320 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=vc}
C {devices/ipin.sym} -300 -270 0 0 {name=p2 lab=vr}
C {devices/opin.sym} -300 -240 0 0 {name=p3 lab=oa}
C {devices/opin.sym} -300 -210 0 0 {name=p4 lab=ob}
C {devices/ipin.sym} -300 -180 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 0 0 0 {name=MT
L=2
W=24
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 170 -30 170 -60 {lab=vdd}
C {devices/lab_pin.sym} 170 -60 0 1 {name=l_26 sig_type=std_logic lab=vdd}
N 170 30 170 60 {lab=tail}
C {devices/lab_pin.sym} 170 60 0 1 {name=l_27 sig_type=std_logic lab=tail}
N 170 0 210 0 {lab=vdd}
C {devices/lab_pin.sym} 210 0 0 1 {name=l_28 sig_type=std_logic lab=vdd}
N 130 0 90 0 {lab=vbp}
C {devices/lab_pin.sym} 90 0 0 0 {name=l_29 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MA
L=0.5
W=32
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 220 20 190 {lab=tail}
C {devices/lab_pin.sym} 20 190 0 1 {name=l_30 sig_type=std_logic lab=tail}
N 20 280 20 310 {lab=oa}
C {devices/lab_pin.sym} 20 310 0 1 {name=l_31 sig_type=std_logic lab=oa}
N 20 250 60 250 {lab=vdd}
C {devices/lab_pin.sym} 60 250 0 1 {name=l_32 sig_type=std_logic lab=vdd}
N -20 250 -60 250 {lab=vr}
C {devices/lab_pin.sym} -60 250 0 0 {name=l_33 sig_type=std_logic lab=vr}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=MB
L=0.5
W=32
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 320 220 320 190 {lab=tail}
C {devices/lab_pin.sym} 320 190 0 1 {name=l_34 sig_type=std_logic lab=tail}
N 320 280 320 310 {lab=ob}
C {devices/lab_pin.sym} 320 310 0 1 {name=l_35 sig_type=std_logic lab=ob}
N 320 250 360 250 {lab=vdd}
C {devices/lab_pin.sym} 360 250 0 1 {name=l_36 sig_type=std_logic lab=vdd}
N 280 250 240 250 {lab=vc}
C {devices/lab_pin.sym} 240 250 0 0 {name=l_37 sig_type=std_logic lab=vc}
