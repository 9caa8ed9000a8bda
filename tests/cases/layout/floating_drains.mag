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
rect 5272 -342 5472 -274
rect 5672 -342 5872 -274
rect 6072 -342 6272 -274
rect 6472 -342 6672 -274
rect 6872 -342 7072 -274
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
rect 5272 1274 5472 1342
rect 5672 1274 5872 1342
rect 6072 1274 6272 1342
rect 6472 1274 6672 1342
rect 6872 1274 7072 1342
rect -328 -274 -260 -74
rect -328 126 -260 326
rect -328 526 -260 726
rect -328 926 -260 1126
rect 7160 -274 7228 -74
rect 7160 126 7228 326
rect 7160 526 7228 726
rect 7160 926 7228 1126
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
rect 5072 -342 5272 -274
rect 5472 -342 5672 -274
rect 5872 -342 6072 -274
rect 6272 -342 6472 -274
rect 6672 -342 6872 -274
rect 7072 -342 7228 -274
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
rect 5072 1274 5272 1342
rect 5472 1274 5672 1342
rect 5872 1274 6072 1342
rect 6272 1274 6472 1342
rect 6672 1274 6872 1342
rect 7072 1274 7228 1342
rect -328 -74 -260 126
rect -328 326 -260 526
rect -328 726 -260 926
rect -328 1126 -260 1274
rect 7160 -74 7228 126
rect 7160 326 7228 526
rect 7160 726 7228 926
rect 7160 1126 7228 1274
<< labels >>
rlabel metal1 -240 -400 -210 -370 0 GA
port 1 nsew
rlabel metal1 -280 -400 -250 -370 0 DF
port 2 nsew
rlabel metal1 -320 -400 -290 -370 0 S
port 3 nsew
rlabel metal1 -360 -400 -330 -370 0 GB
port 4 nsew
rlabel metal1 -400 -400 -370 -370 0 DB
port 5 nsew
rlabel metal1 -440 -400 -410 -370 0 DA
port 6 nsew
rlabel metal1 -480 -400 -450 -370 0 B
port 7 nsew
<< end >>
