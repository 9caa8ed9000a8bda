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
rect 0 1500 100 2500
rect 400 1500 500 2500
rect 800 1500 900 2500
rect 1200 1500 1300 2500
rect 1600 1500 1700 2500
rect 2000 1500 2100 2500
rect 0 3000 100 4000
rect 400 3000 500 4000
rect 800 3000 900 4000
rect 1200 3000 1300 4000
rect 1600 3000 1700 4000
rect 2000 3000 2100 4000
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
rect -60 1500 0 2500
rect 100 1500 160 2500
rect 340 1500 400 2500
rect 500 1500 560 2500
rect 740 1500 800 2500
rect 900 1500 960 2500
rect 1140 1500 1200 2500
rect 1300 1500 1360 2500
rect 1540 1500 1600 2500
rect 1700 1500 1760 2500
rect 1940 1500 2000 2500
rect 2100 1500 2160 2500
rect -60 3000 0 4000
rect 100 3000 160 4000
rect 340 3000 400 4000
rect 500 3000 560 4000
rect 740 3000 800 4000
rect 900 3000 960 4000
rect 1140 3000 1200 4000
rect 1300 3000 1360 4000
rect 1540 3000 1600 4000
rect 1700 3000 1760 4000
rect 1940 3000 2000 4000
rect 2100 3000 2160 4000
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
rect 0 1426 100 1500
rect 0 2500 100 2574
rect 400 1426 500 1500
rect 400 2500 500 2574
rect 800 1426 900 1500
rect 800 2500 900 2574
rect 1200 1426 1300 1500
rect 1200 2500 1300 2574
rect 1600 1426 1700 1500
rect 1600 2500 1700 2574
rect 2000 1426 2100 1500
rect 2000 2500 2100 2574
rect 0 2926 100 3000
rect 0 4000 100 4074
rect 400 2926 500 3000
rect 400 4000 500 4074
rect 800 2926 900 3000
rect 800 4000 900 4074
rect 1200 2926 1300 3000
rect 1200 4000 1300 4074
rect 1600 2926 1700 3000
rect 1600 4000 1700 4074
rect 2000 2926 2100 3000
rect 2000 4000 2100 4074
<< psubdiff >>
rect -328 -342 -128 -274
rect 72 -342 272 -274
rect 472 -342 672 -274
rect 872 -342 1072 -274
rect 1272 -342 1472 -274
rect 1672 -342 1872 -274
rect 2072 -342 2272 -274
rect -328 4274 -128 4342
rect 72 4274 272 4342
rect 472 4274 672 4342
rect 872 4274 1072 4342
rect 1272 4274 1472 4342
rect 1672 4274 1872 4342
rect 2072 4274 2272 4342
rect -328 -274 -260 -74
rect -328 126 -260 326
rect -328 526 -260 726
rect -328 926 -260 1126
rect -328 1326 -260 1526
rect -328 1726 -260 1926
rect -328 2126 -260 2326
rect -328 2526 -260 2726
rect -328 2926 -260 3126
rect -328 3326 -260 3526
rect -328 3726 -260 3926
rect -328 4126 -260 4274
rect 2360 -274 2428 -74
rect 2360 126 2428 326
rect 2360 526 2428 726
rect 2360 926 2428 1126
rect 2360 1326 2428 1526
rect 2360 1726 2428 1926
rect 2360 2126 2428 2326
rect 2360 2526 2428 2726
rect 2360 2926 2428 3126
rect 2360 3326 2428 3526
rect 2360 3726 2428 3926
rect 2360 4126 2428 4274
<< psubdiffcont >>
rect -128 -342 72 -274
rect 272 -342 472 -274
rect 672 -342 872 -274
rect 1072 -342 1272 -274
rect 1472 -342 1672 -274
rect 1872 -342 2072 -274
rect 2272 -342 2428 -274
rect -128 4274 72 4342
rect 272 4274 472 4342
rect 672 4274 872 4342
rect 1072 4274 1272 4342
rect 1472 4274 1672 4342
rect 1872 4274 2072 4342
rect 2272 4274 2428 4342
rect -328 -74 -260 126
rect -328 326 -260 526
rect -328 726 -260 926
rect -328 1126 -260 1326
rect -328 1526 -260 1726
rect -328 1926 -260 2126
rect -328 2326 -260 2526
rect -328 2726 -260 2926
rect -328 3126 -260 3326
rect -328 3526 -260 3726
rect -328 3926 -260 4126
rect 2360 -74 2428 126
rect 2360 326 2428 526
rect 2360 726 2428 926
rect 2360 1126 2428 1326
rect 2360 1526 2428 1726
rect 2360 1926 2428 2126
rect 2360 2326 2428 2526
rect 2360 2726 2428 2926
rect 2360 3126 2428 3326
rect 2360 3526 2428 3726
rect 2360 3926 2428 4126
<< labels >>
rlabel metal1 -240 -400 -210 -370 0 GB
port 1 nsew
rlabel metal1 -280 -400 -250 -370 0 DB
port 2 nsew
rlabel metal1 -320 -400 -290 -370 0 S
port 3 nsew
rlabel metal1 -360 -400 -330 -370 0 GA
port 4 nsew
rlabel metal1 -400 -400 -370 -370 0 DA
port 5 nsew
rlabel metal1 -440 -400 -410 -370 0 B
port 6 nsew
<< end >>
