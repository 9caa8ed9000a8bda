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
rect 132 1200 332 1268
rect 532 1200 732 1268
rect 932 1200 1132 1268
rect -268 -200 -200 0
rect -268 200 -200 400
rect -268 600 -200 800
rect -268 1000 -200 1200
rect 1200 -200 1268 0
rect 1200 200 1268 400
rect 1200 600 1268 800
rect 1200 1000 1268 1200
<< psubdiffcont >>
rect -68 -268 132 -200
rect 332 -268 532 -200
rect 732 -268 932 -200
rect 1132 -268 1268 -200
rect -68 1200 132 1268
rect 332 1200 532 1268
rect 732 1200 932 1268
rect 1132 1200 1268 1268
rect -268 0 -200 200
rect -268 400 -200 600
rect -268 800 -200 1000
rect 1200 0 1268 200
rect 1200 400 1268 600
rect 1200 800 1268 1000
<< labels >>
rlabel metal1 -240 -400 -210 -370 0 B
port 1 nsew
<< end >>
