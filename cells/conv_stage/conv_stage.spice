.subckt conv_stage vc vr oa ob vbp vdd
*.PININFO vc:I vr:I oa:O ob:O vbp:I vdd:B
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=24 nf=4 m=1
XMA oa vr tail vdd sky130_fd_pr__pfet_01v8 L=0.5 W=32 nf=4 m=1
XMB ob vc tail vdd sky130_fd_pr__pfet_01v8 L=0.5 W=32 nf=4 m=1
.ends
