magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -500 1999 -499 2000
rect -500 -500 4900 -400
rect -500 4400 4900 4500
rect -500 -400 -400 1999
rect -500 2000 -400 4400
rect 4800 -400 4900 4400
use gate_guard_unit  gate_guard_unit_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 2000 4000
use gate_guard_unit  gate_guard_unit_1
timestamp 0
transform 1 0 2400 0 1 0
box 0 0 2000 4000
<< end >>
