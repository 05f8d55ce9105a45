.subckt sq_cell xp xm yp ym nb vss op om
*.PININFO xp:I xm:I yp:I ym:I nb:I op:B om:B vss:B
XL1 a yp t vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 m=1
XL2 b ym t vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 m=1
XU1 op xp a vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 m=1
XU2 om xm a vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 m=1
XU3 op xm b vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 m=1
XU4 om xp b vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 m=1
XT t nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=12.8 nf=2 m=1
.ends
