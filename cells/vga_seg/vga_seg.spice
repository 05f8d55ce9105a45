.subckt vga_seg tap fb vss d1 d2 bn
*.PININFO tap:I fb:I d1:B d2:B bn:B vss:B
XM1 d1 fb s vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 m=1
XM2 d2 tap s vss sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 m=1
XMT s bn vss vss sky130_fd_pr__nfet_01v8 L=1 W=128 nf=16 m=1
XMD bn bn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 m=1
.ends
