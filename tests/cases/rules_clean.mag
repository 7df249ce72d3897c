magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< hvndiff >>
rect 0 0 400 400
<< hvpsubdiff >>
rect 0 3800 400 3900
rect 0 3900 34 3932
rect 366 3900 400 3932
rect 0 3932 400 4000
<< hvpsubdiffcont >>
rect 34 3900 366 3932
<< metal1 >>
rect 0 3890 400 3942
rect 0 -400 2000 -300
rect 0 -256 2000 -200
<< metal2 >>
rect 0 -1000 2000 -900
rect 0 -852 2000 -800
<< end >>
