magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< poly >>
rect 0 -100 200 0
rect 0 800 200 900
rect 400 -100 600 0
rect 400 800 600 900
rect 800 -100 1000 0
rect 800 800 1000 900
rect 1200 -100 1400 0
rect 1200 800 1400 900
rect 1600 -100 1800 0
rect 1600 800 1800 900
rect 2000 -100 2200 0
rect 2000 800 2200 900
rect 0 1100 200 1200
rect 0 2000 200 2100
rect 400 1100 600 1200
rect 400 2000 600 2100
rect 800 1100 1000 1200
rect 800 2000 1000 2100
rect 1200 1100 1400 1200
rect 1200 2000 1400 2100
rect 1600 1100 1800 1200
rect 1600 2000 1800 2100
rect 2000 1100 2200 1200
rect 2000 2000 2200 2100
<< ppolyres >>
rect 0 0 200 800
rect 400 0 600 800
rect 800 0 1000 800
rect 1200 0 1400 800
rect 1600 0 1800 800
rect 2000 0 2200 800
rect 0 1200 200 2000
rect 400 1200 600 2000
rect 800 1200 1000 2000
rect 1200 1200 1400 2000
rect 1600 1200 1800 2000
rect 2000 1200 2200 2000
<< psubdiff >>
rect -328 -342 -128 -274
rect 72 -342 272 -274
rect 472 -342 672 -274
rect 872 -342 1072 -274
rect 1272 -342 1472 -274
rect 1672 -342 1872 -274
rect 2072 -342 2272 -274
rect 2472 -342 2528 -274
rect -328 2274 -128 2342
rect 72 2274 272 2342
rect 472 2274 672 2342
rect 872 2274 1072 2342
rect 1272 2274 1472 2342
rect 1672 2274 1872 2342
rect 2072 2274 2272 2342
rect 2472 2274 2528 2342
rect -328 -274 -260 -74
rect -328 126 -260 326
rect -328 526 -260 726
rect -328 926 -260 1126
rect -328 1326 -260 1526
rect -328 1726 -260 1926
rect -328 2126 -260 2274
rect 2460 -274 2528 -74
rect 2460 126 2528 326
rect 2460 526 2528 726
rect 2460 926 2528 1126
rect 2460 1326 2528 1526
rect 2460 1726 2528 1926
rect 2460 2126 2528 2274
<< psubdiffcont >>
rect -128 -342 72 -274
rect 272 -342 472 -274
rect 672 -342 872 -274
rect 1072 -342 1272 -274
rect 1472 -342 1672 -274
rect 1872 -342 2072 -274
rect 2272 -342 2472 -274
rect -128 2274 72 2342
rect 272 2274 472 2342
rect 672 2274 872 2342
rect 1072 2274 1272 2342
rect 1472 2274 1672 2342
rect 1872 2274 2072 2342
rect 2272 2274 2472 2342
rect -328 -74 -260 126
rect -328 326 -260 526
rect -328 726 -260 926
rect -328 1126 -260 1326
rect -328 1526 -260 1726
rect -328 1926 -260 2126
rect 2460 -74 2528 126
rect 2460 326 2528 526
rect 2460 726 2528 926
rect 2460 1126 2528 1326
rect 2460 1526 2528 1726
rect 2460 1926 2528 2126
<< labels >>
rlabel metal1 -240 -400 -210 -370 0 R1
port 1 nsew
rlabel metal1 -280 -400 -250 -370 0 R2
port 2 nsew
rlabel metal1 -320 -400 -290 -370 0 A1
port 3 nsew
rlabel metal1 -360 -400 -330 -370 0 An1
port 4 nsew
rlabel metal1 -400 -400 -370 -370 0 R3
port 5 nsew
rlabel metal1 -440 -400 -410 -370 0 B1
port 6 nsew
rlabel metal1 -480 -400 -450 -370 0 Bn1
port 7 nsew
rlabel metal1 -520 -400 -490 -370 0 R4
port 8 nsew
rlabel metal1 -560 -400 -530 -370 0 Bn2
port 9 nsew
rlabel metal1 -600 -400 -570 -370 0 R5
port 10 nsew
rlabel metal1 -640 -400 -610 -370 0 An2
port 11 nsew
rlabel metal1 -680 -400 -650 -370 0 R6
port 12 nsew
rlabel metal1 -720 -400 -690 -370 0 R7
port 13 nsew
rlabel metal1 -760 -400 -730 -370 0 R8
port 14 nsew
rlabel metal1 -800 -400 -770 -370 0 Bn3
port 15 nsew
rlabel metal1 -840 -400 -810 -370 0 R9
port 16 nsew
rlabel metal1 -880 -400 -850 -370 0 An3
port 17 nsew
rlabel metal1 -920 -400 -890 -370 0 R10
port 18 nsew
rlabel metal1 -960 -400 -930 -370 0 A2
port 19 nsew
rlabel metal1 -1000 -400 -970 -370 0 R11
port 20 nsew
rlabel metal1 -1040 -400 -1010 -370 0 B2
port 21 nsew
rlabel metal1 -1080 -400 -1050 -370 0 R12
port 22 nsew
rlabel metal1 -1120 -400 -1090 -370 0 B
port 23 nsew
<< properties >>
string pattern DABBAD/DBAABD
<< end >>
