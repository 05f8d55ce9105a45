magic
tech sky130A
magscale 1 2
timestamp 1797439303
<< checkpaint >>
rect 505 1670 3495 2842
rect -1506 -1670 3495 1670
rect -1020 -2560 3495 -1670
rect 505 -2842 3495 -2560
<< locali >>
rect -202 -10 -182 10
<< metal1 >>
rect 1990 1190 2010 1210
rect -10 244 10 264
rect -90 -10 -70 10
rect 62 -40 320 40
rect 240 -1200 320 -40
rect 240 -1300 2058 -1200
use gate_lvs_nfet  gate_lvs_nfet_0
timestamp 1797439303
transform 1 0 0 0 1 0
box -246 -410 246 410
use gate_lvs_res  gate_lvs_res_0
timestamp 1797439303
transform 1 0 2000 0 1 0
box -235 -1582 235 1582
<< labels >>
rlabel metal1 1990 1190 2010 1210 0 a
port 1 nsew
rlabel metal1 -10 244 10 264 0 g
port 2 nsew
rlabel metal1 -90 -10 -70 10 0 s
port 3 nsew
rlabel locali -202 -10 -182 10 0 vss
port 4 nsew
<< end >>
