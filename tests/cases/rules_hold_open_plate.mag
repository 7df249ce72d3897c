magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< hvndiff >>
rect 2000 200 2200 400
<< hvndiffc >>
rect 2084 284 2116 316
<< metal1 >>
rect 2040 240 2160 360
<< via1 >>
rect 2080 280 2120 320
<< metal2 >>
rect 2040 240 2160 360
<< via2 >>
rect 2080 280 2120 320
<< metal3 >>
rect 2040 240 2160 360
<< via3 >>
rect 2080 280 2120 320
<< metal4 >>
rect 2040 240 2160 360
<< via4 >>
rect 2080 280 2120 320
<< metal5 >>
rect -800 0 1600 1600
rect 2020 220 2180 380
<< via5 >>
rect 2038 238 2162 362
rect -320 738 -196 862
<< mimcap >>
rect 120 120 1480 160
rect 120 1440 1480 1480
rect 120 160 160 1440
rect 1440 160 1480 1440
<< mimcapcontact >>
rect 160 160 1440 1440
<< metal6 >>
rect 1440 180 2240 420
rect -780 500 -120 1100
<< via6 >>
rect -770 610 -390 990
<< metal7 >>
rect -800 -200 2400 100
rect 1800 -200 2400 600
rect -800 -200 -100 1800
<< labels >>
rlabel metal5 -700 200 -700 200 0 vss
rlabel metal6 1800 300 1800 300 0 hold
<< end >>
