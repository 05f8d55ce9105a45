.subckt fs_load d1 d2 vbp vdd
*.PININFO d1:B d2:B vbp:B vdd:B
XML1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 m=1
XML2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 m=1
XMB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=2 m=1
.ends
