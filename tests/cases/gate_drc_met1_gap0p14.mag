magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 400 1000
rect 428 0 828 1000
<< end >>
