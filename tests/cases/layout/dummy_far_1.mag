magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< nmos >>
rect -1 0 99 1000
rect 400 0 500 1000
rect 800 0 900 1000
rect 1200 0 1300 1000
rect 1600 0 1700 1000
rect 2000 0 2100 1000
<< ndiff >>
rect -61 0 -1 1000
rect 99 0 159 1000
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
rect -1 -74 99 0
rect -1 1000 99 1074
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
rect -329 -342 -129 -274
rect 71 -342 271 -274
rect 471 -342 671 -274
rect 871 -342 1071 -274
rect 1271 -342 1471 -274
rect 1671 -342 1871 -274
rect 2071 -342 2271 -274
rect -329 1274 -129 1342
rect 71 1274 271 1342
rect 471 1274 671 1342
rect 871 1274 1071 1342
rect 1271 1274 1471 1342
rect 1671 1274 1871 1342
rect 2071 1274 2271 1342
rect -329 -274 -261 -74
rect -329 126 -261 326
rect -329 526 -261 726
rect -329 926 -261 1126
rect 2360 -274 2428 -74
rect 2360 126 2428 326
rect 2360 526 2428 726
rect 2360 926 2428 1126
<< psubdiffcont >>
rect -129 -342 71 -274
rect 271 -342 471 -274
rect 671 -342 871 -274
rect 1071 -342 1271 -274
rect 1471 -342 1671 -274
rect 1871 -342 2071 -274
rect 2271 -342 2428 -274
rect -129 1274 71 1342
rect 271 1274 471 1342
rect 671 1274 871 1342
rect 1071 1274 1271 1342
rect 1471 1274 1671 1342
rect 1871 1274 2071 1342
rect 2271 1274 2428 1342
rect -329 -74 -261 126
rect -329 326 -261 526
rect -329 726 -261 926
rect -329 1126 -261 1274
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
