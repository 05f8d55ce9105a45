.subckt vconv_in ib nb2 vdd vss pb0
*.PININFO ib:I nb2:I pb0:O vdd:B vss:B
XNI ib ib vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1
XNI0 pb0 ib vss vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 m=1
XPD0 pb0 pb0 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 m=1
XNB nb2 nb2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
.ends
