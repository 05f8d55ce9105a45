* gate case: nfet W 1.05 % under the drawn 2 um, past the kit's 1 % tolerance, LVS must FAIL on properties
.subckt gate_lvs_cell a g s vss
XM1 d g s vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.979 nf=1 m=1
XR1 a d vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
.ends
