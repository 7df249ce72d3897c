magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< hvndiff >>
rect 0 0 400 400
<< hvpsubdiff >>
rect 0 5400 400 5500
rect 0 5500 34 5532
rect 366 5500 400 5532
rect 0 5532 400 5600
<< hvpsubdiffcont >>
rect 34 5500 366 5532
<< metal1 >>
rect 0 5490 400 5542
rect 0 -400 2000 -300
rect 0 -256 2000 -200
<< metal2 >>
rect 0 -1000 2000 -900
rect 0 -852 2000 -800
<< end >>
