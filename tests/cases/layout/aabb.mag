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
<< psubdiff >>
rect -328 -342 -128 -274
rect 72 -342 272 -274
rect 472 -342 672 -274
rect 872 -342 1072 -274
rect 1272 -342 1472 -274
rect 1672 -342 1872 -274
rect 2072 -342 2272 -274
rect -328 1274 -128 1342
rect 72 1274 272 1342
rect 472 1274 672 1342
rect 872 1274 1072 1342
rect 1272 1274 1472 1342
rect 1672 1274 1872 1342
rect 2072 1274 2272 1342
rect -328 -274 -260 -74
rect -328 126 -260 326
rect -328 526 -260 726
rect -328 926 -260 1126
rect 2360 -274 2428 -74
rect 2360 126 2428 326
rect 2360 526 2428 726
rect 2360 926 2428 1126
<< psubdiffcont >>
rect -128 -342 72 -274
rect 272 -342 472 -274
rect 672 -342 872 -274
rect 1072 -342 1272 -274
rect 1472 -342 1672 -274
rect 1872 -342 2072 -274
rect 2272 -342 2428 -274
rect -128 1274 72 1342
rect 272 1274 472 1342
rect 672 1274 872 1342
rect 1072 1274 1272 1342
rect 1472 1274 1672 1342
rect 1872 1274 2072 1342
rect 2272 1274 2428 1342
rect -328 -74 -260 126
rect -328 326 -260 526
rect -328 726 -260 926
rect -328 1126 -260 1274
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
