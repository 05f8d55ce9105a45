v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vconv_stage: tail MT (8/2) from pb, pair MA (vr -> oa) MB (vc -> ob), W/L 128/0.5 x16 fingers, body on the tail} -600 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -560 -600 0 0 {name=p1 lab=vc}
C {devices/ipin.sym} -560 -570 0 0 {name=p2 lab=vr}
C {devices/ipin.sym} -560 -540 0 0 {name=p3 lab=pb}
C {devices/opin.sym} -560 -510 0 0 {name=p4 lab=oa}
C {devices/opin.sym} -560 -480 0 0 {name=p5 lab=ob}
C {devices/iopin.sym} -560 -450 0 0 {name=p6 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT
L=2
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 20 30 60 30 {lab=tail}
C {devices/lab_pin.sym} 60 30 0 1 {name=l_1 sig_type=std_logic lab=tail}
N -20 0 -60 0 {lab=pb}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_2 sig_type=std_logic lab=pb}
N 20 -30 60 -30 {lab=vdd}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l_3 sig_type=std_logic lab=vdd}
N 20 0 60 0 {lab=vdd}
C {devices/lab_pin.sym} 60 0 0 1 {name=l_4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MA
L=0.5
W=128
nf=16
mult=1
model=pfet_01v8
spiceprefix=X
}
N 320 30 360 30 {lab=oa}
C {devices/lab_pin.sym} 360 30 0 1 {name=l_5 sig_type=std_logic lab=oa}
N 280 0 240 0 {lab=vr}
C {devices/lab_pin.sym} 240 0 0 0 {name=l_6 sig_type=std_logic lab=vr}
N 320 -30 360 -30 {lab=tail}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l_7 sig_type=std_logic lab=tail}
N 320 0 360 0 {lab=tail}
C {devices/lab_pin.sym} 360 0 0 1 {name=l_8 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MB
L=0.5
W=128
nf=16
mult=1
model=pfet_01v8
spiceprefix=X
}
N 620 30 660 30 {lab=ob}
C {devices/lab_pin.sym} 660 30 0 1 {name=l_9 sig_type=std_logic lab=ob}
N 580 0 540 0 {lab=vc}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_10 sig_type=std_logic lab=vc}
N 620 -30 660 -30 {lab=tail}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l_11 sig_type=std_logic lab=tail}
N 620 0 660 0 {lab=tail}
C {devices/lab_pin.sym} 660 0 0 1 {name=l_12 sig_type=std_logic lab=tail}
