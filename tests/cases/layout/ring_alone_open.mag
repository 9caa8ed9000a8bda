magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< psubdiff >>
rect -268 -268 -68 -200
rect 132 -268 332 -200
rect 532 -268 732 -200
rect 932 -268 1132 -200
rect -268 1200 -68 1268
rect -268 -200 -200 0
rect -268 200 -200 400
rect -268 600 -200 800
rect -268 1000 -200 1200
rect 1200 -200 1268 0
rect 1200 200 1268 400
rect 1200 600 1268 800
rect 1200 1000 1268 1200
rect 232 1200 432 1268
rect 632 1200 832 1268
rect 1032 1200 1232 1268
<< psubdiffcont >>
rect -68 -268 132 -200
rect 332 -268 532 -200
rect 732 -268 932 -200
rect 1132 -268 1268 -200
rect -68 1200 132 1268
rect -268 0 -200 200
rect -268 400 -200 600
rect -268 800 -200 1000
rect 1200 0 1268 200
rect 1200 400 1268 600
rect 1200 800 1268 1000
rect 432 1200 632 1268
rect 832 1200 1032 1268
rect 1232 1200 1268 1268
<< labels >>
rlabel metal1 -240 -400 -210 -370 0 B
port 1 nsew
<< end >>
