magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 200 400
rect 253 0 453 400
<< psubdiff >>
rect 800 0 900 100
rect 800 100 833 300
rect 867 100 900 300
rect 800 300 900 400
<< psubdiffcont >>
rect 833 100 867 300
<< locali >>
rect 833 84 867 100
rect 833 300 867 316
<< end >>
