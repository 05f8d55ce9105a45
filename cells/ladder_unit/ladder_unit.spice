.subckt ladder_unit a b vcm vss
*.PININFO a:B b:B vcm:B vss:B
XRs a b vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XRp1 b m vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XRp2 m vcm vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
.ends
