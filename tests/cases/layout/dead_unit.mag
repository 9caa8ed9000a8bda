magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< nmos >>
rect 0 0 100 1000
rect 400 0 500 1000
rect 800 0 900 1000
rect 1200 0 1300 1000
rect 1600 0 1700 1000
rect 2000 0 2100 1000
rect 2400 0 2500 1000
rect 2800 0 2900 1000
rect 3200 0 3300 1000
rect 3600 0 3700 1000
rect 4000 0 4100 1000
rect 4400 0 4500 1000
rect 4800 0 4900 1000
rect 5200 0 5300 1000
rect 5600 0 5700 1000
rect 6000 0 6100 1000
rect 6400 0 6500 1000
rect 6800 0 6900 1000
<< ndiff >>
rect -60 0 0 1000
rect 100 0 160 1000
rect 340 0 400 1000
rect 500 0 560 1000
rect 740 0 800 1000
rect 900 0 960 1000
rect 1140 0 1200 1000
rect 1300 0 1360 1000
rect 1540 0 1600 1000
rect 1700 0 1760 1000
rect 1940 0 2000 1000
rect 2100 0 2160 1000
rect 2340 0 2400 1000
rect 2500 0 2560 1000
rect 2740 0 2800 1000
rect 2900 0 2960 1000
rect 3140 0 3200 1000
rect 3300 0 3360 1000
rect 3540 0 3600 1000
rect 3700 0 3760 1000
rect 3940 0 4000 1000
rect 4100 0 4160 1000
rect 4340 0 4400 1000
rect 4500 0 4560 1000
rect 4740 0 4800 1000
rect 4900 0 4960 1000
rect 5140 0 5200 1000
rect 5300 0 5360 1000
rect 5540 0 5600 1000
rect 5700 0 5760 1000
rect 5940 0 6000 1000
rect 6100 0 6160 1000
rect 6340 0 6400 1000
rect 6500 0 6560 1000
rect 6740 0 6800 1000
rect 6900 0 6960 1000
<< poly >>
rect 0 -74 100 0
rect 0 1000 100 1074
rect 400 -74 500 0
rect 400 1000 500 1074
rect 800 -74 900 0
rect 800 1000 900 1074
rect 1200 -74 1300 0
rect 1200 1000 1300 1074
rect 1600 -74 1700 0
rect 1600 1000 1700 1074
rect 2000 -74 2100 0
rect 2000 1000 2100 1074
rect 2400 -74 2500 0
rect 2400 1000 2500 1074
rect 2800 -74 2900 0
rect 2800 1000 2900 1074
rect 3200 -74 3300 0
rect 3200 1000 3300 1074
rect 3600 -74 3700 0
rect 3600 1000 3700 1074
rect 4000 -74 4100 0
rect 4000 1000 4100 1074
rect 4400 -74 4500 0
rect 4400 1000 4500 1074
rect 4800 -74 4900 0
rect 4800 1000 4900 1074
rect 5200 -74 5300 0
rect 5200 1000 5300 1074
rect 5600 -74 5700 0
rect 5600 1000 5700 1074
rect 6000 -74 6100 0
rect 6000 1000 6100 1074
rect 6400 -74 6500 0
rect 6400 1000 6500 1074
rect 6800 -74 6900 0
rect 6800 1000 6900 1074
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
