.subckt vconv_mirror ps vdd vss pbn
*.PININFO ps:I pbn:O vdd:B vss:B
XND ps ps vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1
XNM pbn ps vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 m=1
XPD pbn pbn vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 m=1
.ends
