v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {vga_fb: R1 (one strip) fb-vcm, R2 (fifteen strips in series) out-fb; 1 + R2/R1 = 16} -600 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -560 -600 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -560 -570 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} -560 -540 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -560 -510 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=R1
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 0 -30 0 -60 {lab=fb}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l_1 sig_type=std_logic lab=fb}
N 0 30 0 60 {lab=vcm}
C {devices/lab_pin.sym} 0 60 0 1 {name=l_2 sig_type=std_logic lab=vcm}
N -20 0 -60 0 {lab=vss}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 0 0 0 {name=R2_0
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 300 -30 300 -60 {lab=f0}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l_4 sig_type=std_logic lab=f0}
N 300 30 300 60 {lab=fb}
C {devices/lab_pin.sym} 300 60 0 1 {name=l_5 sig_type=std_logic lab=fb}
N 280 0 240 0 {lab=vss}
C {devices/lab_pin.sym} 240 0 0 0 {name=l_6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 0 0 0 {name=R2_1
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 600 -30 600 -60 {lab=f1}
C {devices/lab_pin.sym} 600 -60 0 1 {name=l_7 sig_type=std_logic lab=f1}
N 600 30 600 60 {lab=f0}
C {devices/lab_pin.sym} 600 60 0 1 {name=l_8 sig_type=std_logic lab=f0}
N 580 0 540 0 {lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 0 0 0 {name=R2_2
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 900 -30 900 -60 {lab=f2}
C {devices/lab_pin.sym} 900 -60 0 1 {name=l_10 sig_type=std_logic lab=f2}
N 900 30 900 60 {lab=f1}
C {devices/lab_pin.sym} 900 60 0 1 {name=l_11 sig_type=std_logic lab=f1}
N 880 0 840 0 {lab=vss}
C {devices/lab_pin.sym} 840 0 0 0 {name=l_12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 0 0 0 {name=R2_3
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 1200 -30 1200 -60 {lab=f3}
C {devices/lab_pin.sym} 1200 -60 0 1 {name=l_13 sig_type=std_logic lab=f3}
N 1200 30 1200 60 {lab=f2}
C {devices/lab_pin.sym} 1200 60 0 1 {name=l_14 sig_type=std_logic lab=f2}
N 1180 0 1140 0 {lab=vss}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l_15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 0 0 0 {name=R2_4
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 1500 -30 1500 -60 {lab=f4}
C {devices/lab_pin.sym} 1500 -60 0 1 {name=l_16 sig_type=std_logic lab=f4}
N 1500 30 1500 60 {lab=f3}
C {devices/lab_pin.sym} 1500 60 0 1 {name=l_17 sig_type=std_logic lab=f3}
N 1480 0 1440 0 {lab=vss}
C {devices/lab_pin.sym} 1440 0 0 0 {name=l_18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 0 0 0 {name=R2_5
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 1800 -30 1800 -60 {lab=f5}
C {devices/lab_pin.sym} 1800 -60 0 1 {name=l_19 sig_type=std_logic lab=f5}
N 1800 30 1800 60 {lab=f4}
C {devices/lab_pin.sym} 1800 60 0 1 {name=l_20 sig_type=std_logic lab=f4}
N 1780 0 1740 0 {lab=vss}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l_21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 0 0 0 {name=R2_6
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 2100 -30 2100 -60 {lab=f6}
C {devices/lab_pin.sym} 2100 -60 0 1 {name=l_22 sig_type=std_logic lab=f6}
N 2100 30 2100 60 {lab=f5}
C {devices/lab_pin.sym} 2100 60 0 1 {name=l_23 sig_type=std_logic lab=f5}
N 2080 0 2040 0 {lab=vss}
C {devices/lab_pin.sym} 2040 0 0 0 {name=l_24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 0 0 0 {name=R2_7
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 2400 -30 2400 -60 {lab=f7}
C {devices/lab_pin.sym} 2400 -60 0 1 {name=l_25 sig_type=std_logic lab=f7}
N 2400 30 2400 60 {lab=f6}
C {devices/lab_pin.sym} 2400 60 0 1 {name=l_26 sig_type=std_logic lab=f6}
N 2380 0 2340 0 {lab=vss}
C {devices/lab_pin.sym} 2340 0 0 0 {name=l_27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2700 0 0 0 {name=R2_8
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 2700 -30 2700 -60 {lab=f8}
C {devices/lab_pin.sym} 2700 -60 0 1 {name=l_28 sig_type=std_logic lab=f8}
N 2700 30 2700 60 {lab=f7}
C {devices/lab_pin.sym} 2700 60 0 1 {name=l_29 sig_type=std_logic lab=f7}
N 2680 0 2640 0 {lab=vss}
C {devices/lab_pin.sym} 2640 0 0 0 {name=l_30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 300 0 0 {name=R2_9
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 0 270 0 240 {lab=f9}
C {devices/lab_pin.sym} 0 240 0 1 {name=l_31 sig_type=std_logic lab=f9}
N 0 330 0 360 {lab=f8}
C {devices/lab_pin.sym} 0 360 0 1 {name=l_32 sig_type=std_logic lab=f8}
N -20 300 -60 300 {lab=vss}
C {devices/lab_pin.sym} -60 300 0 0 {name=l_33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 300 0 0 {name=R2_10
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 300 270 300 240 {lab=f10}
C {devices/lab_pin.sym} 300 240 0 1 {name=l_34 sig_type=std_logic lab=f10}
N 300 330 300 360 {lab=f9}
C {devices/lab_pin.sym} 300 360 0 1 {name=l_35 sig_type=std_logic lab=f9}
N 280 300 240 300 {lab=vss}
C {devices/lab_pin.sym} 240 300 0 0 {name=l_36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 300 0 0 {name=R2_11
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 600 270 600 240 {lab=f11}
C {devices/lab_pin.sym} 600 240 0 1 {name=l_37 sig_type=std_logic lab=f11}
N 600 330 600 360 {lab=f10}
C {devices/lab_pin.sym} 600 360 0 1 {name=l_38 sig_type=std_logic lab=f10}
N 580 300 540 300 {lab=vss}
C {devices/lab_pin.sym} 540 300 0 0 {name=l_39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 300 0 0 {name=R2_12
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 900 270 900 240 {lab=f12}
C {devices/lab_pin.sym} 900 240 0 1 {name=l_40 sig_type=std_logic lab=f12}
N 900 330 900 360 {lab=f11}
C {devices/lab_pin.sym} 900 360 0 1 {name=l_41 sig_type=std_logic lab=f11}
N 880 300 840 300 {lab=vss}
C {devices/lab_pin.sym} 840 300 0 0 {name=l_42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 300 0 0 {name=R2_13
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 1200 270 1200 240 {lab=f13}
C {devices/lab_pin.sym} 1200 240 0 1 {name=l_43 sig_type=std_logic lab=f13}
N 1200 330 1200 360 {lab=f12}
C {devices/lab_pin.sym} 1200 360 0 1 {name=l_44 sig_type=std_logic lab=f12}
N 1180 300 1140 300 {lab=vss}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l_45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 300 0 0 {name=R2_14
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 1500 270 1500 240 {lab=out}
C {devices/lab_pin.sym} 1500 240 0 1 {name=l_46 sig_type=std_logic lab=out}
N 1500 330 1500 360 {lab=f13}
C {devices/lab_pin.sym} 1500 360 0 1 {name=l_47 sig_type=std_logic lab=f13}
N 1480 300 1440 300 {lab=vss}
C {devices/lab_pin.sym} 1440 300 0 0 {name=l_48 sig_type=std_logic lab=vss}
