magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 2000 2000 2200 2400
rect 2253 2000 2453 2400
<< psubdiff >>
rect 2800 2000 2900 2100
rect 2800 2100 2833 2300
rect 2867 2100 2900 2300
rect 2800 2300 2900 2400
<< psubdiffcont >>
rect 2833 2100 2867 2300
<< locali >>
rect 2833 2084 2867 2100
rect 2833 2300 2867 2316
<< poly >>
rect 2000 0 2100 400
rect 2142 0 2242 400
<< metal1 >>
rect 0 0 400 1000
rect 428 0 828 1000
<< metal2 >>
rect 0 2000 400 3000
rect 428 2000 828 3000
<< end >>
