* gate case: res_high_po_0p69 L 0.95 % over the extracted 10 um, inside the kit's 1 % tolerance, LVS must PASS
.subckt gate_lvs_cell a g s vss
XM1 d g s vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
XR1 a d vss sky130_fd_pr__res_high_po_0p69 L=10.095 mult=1 m=1
.ends
