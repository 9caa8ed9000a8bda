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
rect -328 -274 -260 -74
rect -328 126 -260 326
rect -328 526 -260 726
rect -328 926 -260 1126
rect 3960 -274 4028 -74
rect 3960 126 4028 326
rect 3960 526 4028 726
rect 3960 926 4028 1126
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
rect 3872 -342 4028 -274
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
rect 3872 1274 4028 1342
rect -328 -74 -260 126
rect -328 326 -260 526
rect -328 726 -260 926
rect -328 1126 -260 1274
rect 3960 -74 4028 126
rect 3960 326 4028 526
rect 3960 726 4028 926
rect 3960 1126 4028 1274
<< labels >>
rlabel metal1 -240 -400 -210 -370 0 GB
port 1 nsew
rlabel metal1 -280 -400 -250 -370 0 DA
port 2 nsew
rlabel metal1 -320 -400 -290 -370 0 S
port 3 nsew
rlabel metal1 -360 -400 -330 -370 0 DB
port 4 nsew
rlabel metal1 -400 -400 -370 -370 0 GA
port 5 nsew
rlabel metal1 -440 -400 -410 -370 0 B
port 6 nsew
<< end >>
