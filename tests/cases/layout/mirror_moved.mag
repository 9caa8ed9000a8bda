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
rect 0 1500 100 2500
rect 400 1500 500 2500
rect 800 1500 900 2500
rect 1200 1500 1300 2500
rect 1600 1500 1700 2500
rect 2000 1500 2100 2500
rect 2400 1500 2500 2500
rect 2800 1500 2900 2500
rect 3200 1500 3300 2500
rect 0 3000 100 4000
rect 400 3000 500 4000
rect 800 3000 900 4000
rect 1200 3000 1300 4000
rect 1600 3000 1700 4000
rect 2000 3000 2100 4000
rect 2400 3000 2500 4000
rect 2800 3000 2900 4000
rect 3200 3000 3300 4000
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
rect 2340 1500 2400 2500
rect 2500 1500 2560 2500
rect 2740 1500 2800 2500
rect 2900 1500 2960 2500
rect 3140 1500 3200 2500
rect 3300 1500 3360 2500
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
rect 2340 3000 2400 4000
rect 2500 3000 2560 4000
rect 2740 3000 2800 4000
rect 2900 3000 2960 4000
rect 3140 3000 3200 4000
rect 3300 3000 3360 4000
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
rect 2400 1426 2500 1500
rect 2400 2500 2500 2574
rect 2800 1426 2900 1500
rect 2800 2500 2900 2574
rect 3200 1426 3300 1500
rect 3200 2500 3300 2574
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
rect 2400 2926 2500 3000
rect 2400 4000 2500 4074
rect 2800 2926 2900 3000
rect 2800 4000 2900 4074
rect 3200 2926 3300 3000
rect 3200 4000 3300 4074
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
rect -328 4274 -128 4342
rect 72 4274 272 4342
rect 472 4274 672 4342
rect 872 4274 1072 4342
rect 1272 4274 1472 4342
rect 1672 4274 1872 4342
rect 2072 4274 2272 4342
rect 2472 4274 2672 4342
rect 2872 4274 3072 4342
rect 3272 4274 3472 4342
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
rect 3560 -274 3628 -74
rect 3560 126 3628 326
rect 3560 526 3628 726
rect 3560 926 3628 1126
rect 3560 1326 3628 1526
rect 3560 1726 3628 1926
rect 3560 2126 3628 2326
rect 3560 2526 3628 2726
rect 3560 2926 3628 3126
rect 3560 3326 3628 3526
rect 3560 3726 3628 3926
rect 3560 4126 3628 4274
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
rect 3472 -342 3628 -274
rect -128 4274 72 4342
rect 272 4274 472 4342
rect 672 4274 872 4342
rect 1072 4274 1272 4342
rect 1472 4274 1672 4342
rect 1872 4274 2072 4342
rect 2272 4274 2472 4342
rect 2672 4274 2872 4342
rect 3072 4274 3272 4342
rect 3472 4274 3628 4342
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
rect 3560 -74 3628 126
rect 3560 326 3628 526
rect 3560 726 3628 926
rect 3560 1126 3628 1326
rect 3560 1526 3628 1726
rect 3560 1926 3628 2126
rect 3560 2326 3628 2526
rect 3560 2726 3628 2926
rect 3560 3126 3628 3326
rect 3560 3526 3628 3726
rect 3560 3926 3628 4126
<< labels >>
rlabel metal1 -240 -400 -210 -370 0 G
port 1 nsew
rlabel metal1 -280 -400 -250 -370 0 DA
port 2 nsew
rlabel metal1 -320 -400 -290 -370 0 S
port 3 nsew
rlabel metal1 -360 -400 -330 -370 0 B
port 4 nsew
<< end >>
