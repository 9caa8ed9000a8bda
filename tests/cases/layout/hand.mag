magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< nmos >>
rect 0 0 100 1000
rect 100 0 300 100
rect 400 0 500 1000
rect 1300 0 1400 1000
rect 2100 0 2200 1000
rect 800 0 900 1000
rect 1700 0 1800 1000
rect 2500 0 2600 1000
rect 2900 0 3000 1000
<< ndiff >>
rect 340 0 400 1000
rect 500 0 560 1000
rect 1240 0 1300 1000
rect 1400 0 1460 1000
rect 2040 0 2100 1000
rect 2200 0 2260 1000
rect 740 0 800 1000
rect 900 0 960 1000
rect 1640 0 1700 1000
rect 1800 0 1860 1000
rect 2440 0 2500 1000
rect 2600 0 2660 1000
rect 2840 0 2900 1000
rect 3000 0 3060 1000
<< poly >>
rect 400 -74 500 0
rect 400 1000 500 1074
rect 1300 -74 1400 0
rect 1300 1000 1400 1074
rect 2100 -74 2200 0
rect 2100 1000 2200 1074
rect 800 -74 900 0
rect 800 1000 900 1074
rect 1700 -74 1800 0
rect 1700 1000 1800 1074
rect 2500 -74 2600 0
rect 2500 1000 2600 1074
rect 2900 -74 3000 0
rect 2900 1000 3000 1074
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
