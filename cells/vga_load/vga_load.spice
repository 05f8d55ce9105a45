.subckt vga_load nb2 vdd vss d1 d2 out
*.PININFO d1:B d2:B out:O nb2:I vdd:B vss:B
XML1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 m=1
XML2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 m=1
XM2P out d2 vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=24 nf=4 m=1
XM2N out nb2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=60 nf=4 m=1
XCC d2 cz sky130_fd_pr__cap_mim_m3_1 W=14.5 L=14.5 m=1
XRZ out cz vss sky130_fd_pr__res_high_po_0p69 L=6 mult=1 m=1
.ends
