.subckt vconv_stage vc vr pb vdd oa ob
*.PININFO vc:I vr:I pb:I oa:O ob:O vdd:B
XMT tail pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 m=1
XMA oa vr tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=128 nf=16 m=1
XMB ob vc tail tail sky130_fd_pr__pfet_01v8 L=0.5 W=128 nf=16 m=1
.ends
