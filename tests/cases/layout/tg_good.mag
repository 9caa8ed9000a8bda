magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< nmos >>
rect 0 0 100 1000
rect 400 0 500 1000
rect 800 0 900 1000
rect 1200 0 1300 1000
<< ndiff >>
rect -60 0 0 1000
rect 100 0 160 1000
rect 340 0 400 1000
rect 500 0 560 1000
rect 740 0 800 1000
rect 900 0 960 1000
rect 1140 0 1200 1000
rect 1300 0 1360 1000
<< pmos >>
rect 0 3000 100 4000
rect 400 3000 500 4000
rect 800 3000 900 4000
rect 1200 3000 1300 4000
<< pdiff >>
rect -60 3000 0 4000
rect 100 3000 160 4000
rect 340 3000 400 4000
rect 500 3000 560 4000
rect 740 3000 800 4000
rect 900 3000 960 4000
rect 1140 3000 1200 4000
rect 1300 3000 1360 4000
<< poly >>
rect 0 -74 100 0
rect 0 1000 100 1074
rect 400 -74 500 0
rect 400 1000 500 1074
rect 800 -74 900 0
rect 800 1000 900 1074
rect 1200 -74 1300 0
rect 1200 1000 1300 1074
rect 0 2926 100 3000
rect 0 4000 100 4074
rect 400 2926 500 3000
rect 400 4000 500 4074
rect 800 2926 900 3000
rect 800 4000 900 4074
rect 1200 2926 1300 3000
rect 1200 4000 1300 4074
<< psubdiff >>
rect -328 -342 -128 -274
rect 72 -342 272 -274
rect 472 -342 672 -274
rect 872 -342 1072 -274
rect 1272 -342 1472 -274
rect -328 1274 -128 1342
rect 72 1274 272 1342
rect 472 1274 672 1342
rect 872 1274 1072 1342
rect 1272 1274 1472 1342
rect -328 -274 -260 -74
rect -328 126 -260 326
rect -328 526 -260 726
rect -328 926 -260 1126
rect 1560 -274 1628 -74
rect 1560 126 1628 326
rect 1560 526 1628 726
rect 1560 926 1628 1126
<< psubdiffcont >>
rect -128 -342 72 -274
rect 272 -342 472 -274
rect 672 -342 872 -274
rect 1072 -342 1272 -274
rect 1472 -342 1628 -274
rect -128 1274 72 1342
rect 272 1274 472 1342
rect 672 1274 872 1342
rect 1072 1274 1272 1342
rect 1472 1274 1628 1342
rect -328 -74 -260 126
rect -328 326 -260 526
rect -328 726 -260 926
rect -328 1126 -260 1274
rect 1560 -74 1628 126
rect 1560 326 1628 526
rect 1560 726 1628 926
rect 1560 1126 1628 1274
<< nsubdiff >>
rect -328 2658 -128 2726
rect 72 2658 272 2726
rect 472 2658 672 2726
rect 872 2658 1072 2726
rect 1272 2658 1472 2726
rect -328 4274 -128 4342
rect 72 4274 272 4342
rect 472 4274 672 4342
rect 872 4274 1072 4342
rect 1272 4274 1472 4342
rect -328 2726 -260 2926
rect -328 3126 -260 3326
rect -328 3526 -260 3726
rect -328 3926 -260 4126
rect 1560 2726 1628 2926
rect 1560 3126 1628 3326
rect 1560 3526 1628 3726
rect 1560 3926 1628 4126
<< nsubdiffcont >>
rect -128 2658 72 2726
rect 272 2658 472 2726
rect 672 2658 872 2726
rect 1072 2658 1272 2726
rect 1472 2658 1628 2726
rect -128 4274 72 4342
rect 272 4274 472 4342
rect 672 4274 872 4342
rect 1072 4274 1272 4342
rect 1472 4274 1628 4342
rect -328 2926 -260 3126
rect -328 3326 -260 3526
rect -328 3726 -260 3926
rect -328 4126 -260 4274
rect 1560 2926 1628 3126
rect 1560 3326 1628 3526
rect 1560 3726 1628 3926
rect 1560 4126 1628 4274
<< labels >>
rlabel metal1 -240 -400 -210 -370 0 CK
port 1 nsew
rlabel metal1 -280 -400 -250 -370 0 A
port 2 nsew
rlabel metal1 -320 -400 -290 -370 0 Z
port 3 nsew
rlabel metal1 -360 -400 -330 -370 0 V
port 4 nsew
rlabel metal1 -400 -400 -370 -370 0 CKB
port 5 nsew
rlabel metal1 -440 -400 -410 -370 0 B
port 6 nsew
<< end >>
