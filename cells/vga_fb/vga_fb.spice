.subckt vga_fb vss out fb vcm
*.PININFO out:B fb:B vcm:B vss:B
XR1 vcm fb vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_0 fb f0 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_1 f0 f1 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_2 f1 f2 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_3 f2 f3 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_4 f3 f4 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_5 f4 f5 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_6 f5 f6 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_7 f6 f7 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_8 f7 f8 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_9 f8 f9 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_10 f9 f10 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_11 f10 f11 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_12 f11 f12 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_13 f12 f13 vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
XR2_14 f13 out vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
.ends
