magic
tech sky130A
magscale 1 2
timestamp 1797439303
<< checkpaint >>
rect -1495 -2842 1495 2842
<< pwell >>
rect -235 -1582 235 1582
<< psubdiff >>
rect -199 1512 -103 1546
rect 103 1512 199 1546
rect -199 1450 -165 1512
rect 165 1450 199 1512
rect -199 -1512 -165 -1450
rect 165 -1512 199 -1450
rect -199 -1546 -103 -1512
rect 103 -1546 199 -1512
<< psubdiffcont >>
rect -103 1512 103 1546
rect -199 -1450 -165 1450
rect 165 -1450 199 1450
rect -103 -1546 103 -1512
<< xpolycontact >>
rect -69 984 69 1416
rect -69 -1416 69 -984
<< ppolyres >>
rect -69 -984 69 984
<< locali >>
rect -199 1512 -103 1546
rect 103 1512 199 1546
rect -199 1450 -165 1512
rect 165 1450 199 1512
rect -199 -1512 -165 -1450
rect 165 -1512 199 -1450
rect -199 -1546 -103 -1512
rect 103 -1546 199 -1512
<< viali >>
rect -53 1001 53 1398
rect -53 -1398 53 -1001
<< metal1 >>
rect -59 1398 59 1410
rect -59 1001 -53 1398
rect 53 1001 59 1398
rect -59 989 59 1001
rect -59 -1001 59 -989
rect -59 -1398 -53 -1001
rect 53 -1398 59 -1001
rect -59 -1410 59 -1398
<< properties >>
string FIXED_BBOX -182 -1529 182 1529
string gencell sky130_fd_pr__res_high_po_0p69
string library sky130
string parameters w 0.690 l 10 m 1 nx 1 wmin 0.690 lmin 0.50 class resistor rho 319.8 val 463.480 dummy 0 dw 0.0 term 194.82 sterm 0.0 caplen 0 guard 1 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_high_po_0p35  sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41  sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73} snake 0 full_metal 1 wmax 0.690 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 0 viagr 0
<< end >>
