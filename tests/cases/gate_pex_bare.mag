magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 100 100
rect 400 0 500 100
<< labels >>
rlabel metal1 0 0 100 100 0 p
port 1 nsew
rlabel metal1 400 0 500 100 0 q
port 2 nsew
<< end >>
