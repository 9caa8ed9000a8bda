magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< nmos >>
rect 2 0 102 1000
rect 400 0 500 1000
rect 800 0 900 1000
rect 1200 0 1300 1000
rect 1600 0 1700 1000
rect 2000 0 2100 1000
<< ndiff >>
rect -58 0 2 1000
rect 102 0 162 1000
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
rect 2 -74 102 0
rect 2 1000 102 1074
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
rect -326 -342 -126 -274
rect 74 -342 274 -274
rect 474 -342 674 -274
rect 874 -342 1074 -274
rect 1274 -342 1474 -274
rect 1674 -342 1874 -274
rect 2074 -342 2274 -274
rect -326 1274 -126 1342
rect 74 1274 274 1342
rect 474 1274 674 1342
rect 874 1274 1074 1342
rect 1274 1274 1474 1342
rect 1674 1274 1874 1342
rect 2074 1274 2274 1342
rect -326 -274 -258 -74
rect -326 126 -258 326
rect -326 526 -258 726
rect -326 926 -258 1126
rect 2360 -274 2428 -74
rect 2360 126 2428 326
rect 2360 526 2428 726
rect 2360 926 2428 1126
<< psubdiffcont >>
rect -126 -342 74 -274
rect 274 -342 474 -274
rect 674 -342 874 -274
rect 1074 -342 1274 -274
rect 1474 -342 1674 -274
rect 1874 -342 2074 -274
rect 2274 -342 2428 -274
rect -126 1274 74 1342
rect 274 1274 474 1342
rect 674 1274 874 1342
rect 1074 1274 1274 1342
rect 1474 1274 1674 1342
rect 1874 1274 2074 1342
rect 2274 1274 2428 1342
rect -326 -74 -258 126
rect -326 326 -258 526
rect -326 726 -258 926
rect -326 1126 -258 1274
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
