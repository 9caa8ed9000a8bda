magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< nmos >>
rect 0 0 100 1000
rect 438 0 462 1000
rect 800 0 900 1000
rect 1200 0 1300 1000
rect 1638 0 1662 1000
rect 2000 0 2100 1000
<< ndiff >>
rect -60 0 0 1000
rect 100 0 160 1000
rect 378 0 438 1000
rect 462 0 522 1000
rect 740 0 800 1000
rect 900 0 960 1000
rect 1140 0 1200 1000
rect 1300 0 1360 1000
rect 1578 0 1638 1000
rect 1662 0 1722 1000
rect 1940 0 2000 1000
rect 2100 0 2160 1000
<< poly >>
rect 0 -74 100 0
rect 0 1000 100 1074
rect 438 -74 462 0
rect 438 1000 462 1074
rect 800 -74 900 0
rect 800 1000 900 1074
rect 1200 -74 1300 0
rect 1200 1000 1300 1074
rect 1638 -74 1662 0
rect 1638 1000 1662 1074
rect 2000 -74 2100 0
rect 2000 1000 2100 1074
<< labels >>
rlabel metal1 -240 -400 -210 -370 0 GA
port 1 nsew
rlabel metal1 -280 -400 -250 -370 0 DA
port 2 nsew
rlabel metal1 -320 -400 -290 -370 0 S
port 3 nsew
rlabel metal1 -360 -400 -330 -370 0 GB
port 4 nsew
rlabel metal1 -400 -400 -370 -370 0 DB
port 5 nsew
rlabel metal1 -440 -400 -410 -370 0 B
port 6 nsew
<< end >>
