* gate case: the resistor tied to the source instead of the drain, LVS must FAIL on nets
.subckt gate_lvs_cell a g s vss
XM1 d g s vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
XR1 a s vss sky130_fd_pr__res_high_po_0p69 L=10 mult=1 m=1
.ends
