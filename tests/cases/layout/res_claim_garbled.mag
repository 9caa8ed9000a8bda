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
rect 2400 -100 2600 0
rect 2400 800 2600 900
rect 2800 -100 3000 0
rect 2800 800 3000 900
rect 3200 -100 3400 0
rect 3200 800 3400 900
rect 3600 -100 3800 0
rect 3600 800 3800 900
<< ppolyres >>
rect 0 0 200 800
rect 400 0 600 800
rect 800 0 1000 800
rect 1200 0 1400 800
rect 1600 0 1800 800
rect 2000 0 2200 800
rect 2400 0 2600 800
rect 2800 0 3000 800
rect 3200 0 3400 800
rect 3600 0 3800 800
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
rect 4072 -342 4128 -274
rect -328 1074 -128 1142
rect 72 1074 272 1142
rect 472 1074 672 1142
rect 872 1074 1072 1142
rect 1272 1074 1472 1142
rect 1672 1074 1872 1142
rect 2072 1074 2272 1142
rect 2472 1074 2672 1142
rect 2872 1074 3072 1142
rect 3272 1074 3472 1142
rect 3672 1074 3872 1142
rect 4072 1074 4128 1142
rect -328 -274 -260 -74
rect -328 126 -260 326
rect -328 526 -260 726
rect -328 926 -260 1074
rect 4060 -274 4128 -74
rect 4060 126 4128 326
rect 4060 526 4128 726
rect 4060 926 4128 1074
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
rect -128 1074 72 1142
rect 272 1074 472 1142
rect 672 1074 872 1142
rect 1072 1074 1272 1142
rect 1472 1074 1672 1142
rect 1872 1074 2072 1142
rect 2272 1074 2472 1142
rect 2672 1074 2872 1142
rect 3072 1074 3272 1142
rect 3472 1074 3672 1142
rect 3872 1074 4072 1142
rect -328 -74 -260 126
rect -328 326 -260 526
rect -328 726 -260 926
rect 4060 -74 4128 126
rect 4060 326 4128 526
rect 4060 726 4128 926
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
rlabel metal1 -720 -400 -690 -370 0 An3
port 13 nsew
rlabel metal1 -760 -400 -730 -370 0 R7
port 14 nsew
rlabel metal1 -800 -400 -770 -370 0 Bn3
port 15 nsew
rlabel metal1 -840 -400 -810 -370 0 R8
port 16 nsew
rlabel metal1 -880 -400 -850 -370 0 B2
port 17 nsew
rlabel metal1 -920 -400 -890 -370 0 R9
port 18 nsew
rlabel metal1 -960 -400 -930 -370 0 A2
port 19 nsew
rlabel metal1 -1000 -400 -970 -370 0 R10
port 20 nsew
rlabel metal1 -1040 -400 -1010 -370 0 B
port 21 nsew
<< properties >>
string pattern DAB?AABBAD
<< end >>
