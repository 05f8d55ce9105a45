* gate case: the reference of gate_lvs_cell.mag with the nfet in 2 fingers (the layout has 1), PEX must FAIL on
* devices
.subckt gate_lvs_cell a g s vss
XM1 d g s vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 m=1
XR1 a d vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
.ends
