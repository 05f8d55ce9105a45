magic
tech sky130A
magscale 1 2
timestamp 0
<< poly >>
rect 0 0 100 400
rect 142 0 242 400
<< end >>
