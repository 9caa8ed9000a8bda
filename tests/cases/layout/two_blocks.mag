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
rect 2800 300 2900 700
rect 3200 300 3300 700
rect 3600 300 3700 700
rect 4000 300 4100 700
rect 4400 300 4500 700
rect 4800 300 4900 700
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
rect 2740 300 2800 700
rect 2900 300 2960 700
rect 3140 300 3200 700
rect 3300 300 3360 700
rect 3540 300 3600 700
rect 3700 300 3760 700
rect 3940 300 4000 700
rect 4100 300 4160 700
rect 4340 300 4400 700
rect 4500 300 4560 700
rect 4740 300 4800 700
rect 4900 300 4960 700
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
rect 2800 226 2900 300
rect 2800 700 2900 774
rect 3200 226 3300 300
rect 3200 700 3300 774
rect 3600 226 3700 300
rect 3600 700 3700 774
rect 4000 226 4100 300
rect 4000 700 4100 774
rect 4400 226 4500 300
rect 4400 700 4500 774
rect 4800 226 4900 300
rect 4800 700 4900 774
<< psubdiff >>
rect -328 -342 -128 -274
rect 72 -342 272 -274
rect 472 -342 672 -274
rect 872 -342 1072 -274
rect 1272 -342 1472 -274
rect 1672 -342 1872 -274
rect 2072 -342 2272 -274
rect 2472 -342 2672 -274
rect 2872 -342 3072 -274
rect 3272 -342 3472 -274
rect 3672 -342 3872 -274
rect 4072 -342 4272 -274
rect 4472 -342 4672 -274
rect 4872 -342 5072 -274
rect -328 1274 -128 1342
rect 72 1274 272 1342
rect 472 1274 672 1342
rect 872 1274 1072 1342
rect 1272 1274 1472 1342
rect 1672 1274 1872 1342
rect 2072 1274 2272 1342
rect 2472 1274 2672 1342
rect 2872 1274 3072 1342
rect 3272 1274 3472 1342
rect 3672 1274 3872 1342
rect 4072 1274 4272 1342
rect 4472 1274 4672 1342
rect 4872 1274 5072 1342
rect -328 -274 -260 -74
rect -328 126 -260 326
rect -328 526 -260 726
rect -328 926 -260 1126
rect 5160 -274 5228 -74
rect 5160 126 5228 326
rect 5160 526 5228 726
rect 5160 926 5228 1126
<< psubdiffcont >>
rect -128 -342 72 -274
rect 272 -342 472 -274
rect 672 -342 872 -274
rect 1072 -342 1272 -274
rect 1472 -342 1672 -274
rect 1872 -342 2072 -274
rect 2272 -342 2472 -274
rect 2672 -342 2872 -274
rect 3072 -342 3272 -274
rect 3472 -342 3672 -274
rect 3872 -342 4072 -274
rect 4272 -342 4472 -274
rect 4672 -342 4872 -274
rect 5072 -342 5228 -274
rect -128 1274 72 1342
rect 272 1274 472 1342
rect 672 1274 872 1342
rect 1072 1274 1272 1342
rect 1472 1274 1672 1342
rect 1872 1274 2072 1342
rect 2272 1274 2472 1342
rect 2672 1274 2872 1342
rect 3072 1274 3272 1342
rect 3472 1274 3672 1342
rect 3872 1274 4072 1342
rect 4272 1274 4472 1342
rect 4672 1274 4872 1342
rect 5072 1274 5228 1342
rect -328 -74 -260 126
rect -328 326 -260 526
rect -328 726 -260 926
rect -328 1126 -260 1274
rect 5160 -74 5228 126
rect 5160 326 5228 526
rect 5160 726 5228 926
rect 5160 1126 5228 1274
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
rlabel metal1 -440 -400 -410 -370 0 GC
port 6 nsew
rlabel metal1 -480 -400 -450 -370 0 DC
port 7 nsew
rlabel metal1 -520 -400 -490 -370 0 GE
port 8 nsew
rlabel metal1 -560 -400 -530 -370 0 DE
port 9 nsew
rlabel metal1 -600 -400 -570 -370 0 B
port 10 nsew
<< end >>
