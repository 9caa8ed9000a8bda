magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< nmos >>
rect -2 0 98 1000
rect 400 0 500 1000
rect 800 0 900 1000
rect 1200 0 1300 1000
rect 1600 0 1700 1000
rect 2000 0 2100 1000
<< ndiff >>
rect -62 0 -2 1000
rect 98 0 158 1000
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
<< poly >>
rect -2 -74 98 0
rect -2 1000 98 1074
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
<< psubdiff >>
rect -330 -342 -130 -274
rect 70 -342 270 -274
rect 470 -342 670 -274
rect 870 -342 1070 -274
rect 1270 -342 1470 -274
rect 1670 -342 1870 -274
rect 2070 -342 2270 -274
rect -330 1274 -130 1342
rect 70 1274 270 1342
rect 470 1274 670 1342
rect 870 1274 1070 1342
rect 1270 1274 1470 1342
rect 1670 1274 1870 1342
rect 2070 1274 2270 1342
rect -330 -274 -262 -74
rect -330 126 -262 326
rect -330 526 -262 726
rect -330 926 -262 1126
rect 2360 -274 2428 -74
rect 2360 126 2428 326
rect 2360 526 2428 726
rect 2360 926 2428 1126
<< psubdiffcont >>
rect -130 -342 70 -274
rect 270 -342 470 -274
rect 670 -342 870 -274
rect 1070 -342 1270 -274
rect 1470 -342 1670 -274
rect 1870 -342 2070 -274
rect 2270 -342 2428 -274
rect -130 1274 70 1342
rect 270 1274 470 1342
rect 670 1274 870 1342
rect 1070 1274 1270 1342
rect 1470 1274 1670 1342
rect 1870 1274 2070 1342
rect 2270 1274 2428 1342
rect -330 -74 -262 126
rect -330 326 -262 526
rect -330 726 -262 926
rect -330 1126 -262 1274
rect 2360 -74 2428 126
rect 2360 326 2428 526
rect 2360 726 2428 926
rect 2360 1126 2428 1274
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
