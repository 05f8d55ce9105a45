v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ladder_unit: series strip a-b, shunt 2R (two strips) b-vcm; res_high_po_0p69 L=10, body vss} -320 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=Rs
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 0 -30 0 -60 {lab=b}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l_1 sig_type=std_logic lab=b}
N 0 30 0 60 {lab=a}
C {devices/lab_pin.sym} 0 60 0 1 {name=l_2 sig_type=std_logic lab=a}
N -20 0 -60 0 {lab=vss}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 0 0 0 {name=Rp1
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 200 -30 200 -60 {lab=m}
C {devices/lab_pin.sym} 200 -60 0 1 {name=l_4 sig_type=std_logic lab=m}
N 200 30 200 60 {lab=b}
C {devices/lab_pin.sym} 200 60 0 1 {name=l_5 sig_type=std_logic lab=b}
N 180 0 140 0 {lab=vss}
C {devices/lab_pin.sym} 140 0 0 0 {name=l_6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 200 0 0 {name=Rp2
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
N 200 170 200 140 {lab=vcm}
C {devices/lab_pin.sym} 200 140 0 1 {name=l_7 sig_type=std_logic lab=vcm}
N 200 230 200 260 {lab=m}
C {devices/lab_pin.sym} 200 260 0 1 {name=l_8 sig_type=std_logic lab=m}
N 180 200 140 200 {lab=vss}
C {devices/lab_pin.sym} 140 200 0 0 {name=l_9 sig_type=std_logic lab=vss}
