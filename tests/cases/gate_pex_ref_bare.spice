* gate case: the reference of gate_pex_bare.mag (two metal1 pads, no device): PEX must FAIL on no parasitic R
.subckt gate_pex_bare p q
.ends
