magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< nmos >>
rect 0 400 100 600
rect 400 200 500 800
rect 800 400 900 600
rect 0 1900 100 2100
rect 400 1700 500 2300
rect 800 1900 900 2100
rect 0 3400 100 3600
rect 400 3200 500 3800
rect 800 3400 900 3600
<< ndiff >>
rect -60 400 0 600
rect 100 400 160 600
rect 340 200 400 800
rect 500 200 560 800
rect 740 400 800 600
rect 900 400 960 600
rect -60 1900 0 2100
rect 100 1900 160 2100
rect 340 1700 400 2300
rect 500 1700 560 2300
rect 740 1900 800 2100
rect 900 1900 960 2100
rect -60 3400 0 3600
rect 100 3400 160 3600
rect 340 3200 400 3800
rect 500 3200 560 3800
rect 740 3400 800 3600
rect 900 3400 960 3600
<< poly >>
rect 0 326 100 400
rect 0 600 100 674
rect 400 126 500 200
rect 400 800 500 874
rect 800 326 900 400
rect 800 600 900 674
rect 0 1826 100 1900
rect 0 2100 100 2174
rect 400 1626 500 1700
rect 400 2300 500 2374
rect 800 1826 900 1900
rect 800 2100 900 2174
rect 0 3326 100 3400
rect 0 3600 100 3674
rect 400 3126 500 3200
rect 400 3800 500 3874
rect 800 3326 900 3400
rect 800 3600 900 3674
<< labels >>
rlabel metal1 -240 -400 -210 -370 0 GB
port 1 nsew
rlabel metal1 -280 -400 -250 -370 0 DB
port 2 nsew
rlabel metal1 -320 -400 -290 -370 0 S
port 3 nsew
rlabel metal1 -360 -400 -330 -370 0 GA
port 4 nsew
rlabel metal1 -400 -400 -370 -370 0 DA
port 5 nsew
rlabel metal1 -440 -400 -410 -370 0 B
port 6 nsew
<< end >>
