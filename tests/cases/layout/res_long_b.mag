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
rect 1200 -110 1400 -10
rect 1200 810 1400 910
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
rect 1200 -10 1400 810
rect 1600 0 1800 800
rect 2000 0 2200 800
rect 2400 0 2600 800
rect 2800 0 3000 800
rect 3200 0 3400 800
rect 3600 0 3800 800
<< psubdiff >>
rect -328 -352 -128 -284
rect 72 -352 272 -284
rect 472 -352 672 -284
rect 872 -352 1072 -284
rect 1272 -352 1472 -284
rect 1672 -352 1872 -284
rect 2072 -352 2272 -284
rect 2472 -352 2672 -284
rect 2872 -352 3072 -284
rect 3272 -352 3472 -284
rect 3672 -352 3872 -284
rect 4072 -352 4128 -284
rect -328 1084 -128 1152
rect 72 1084 272 1152
rect 472 1084 672 1152
rect 872 1084 1072 1152
rect 1272 1084 1472 1152
rect 1672 1084 1872 1152
rect 2072 1084 2272 1152
rect 2472 1084 2672 1152
rect 2872 1084 3072 1152
rect 3272 1084 3472 1152
rect 3672 1084 3872 1152
rect 4072 1084 4128 1152
rect -328 -284 -260 -84
rect -328 116 -260 316
rect -328 516 -260 716
rect -328 916 -260 1084
rect 4060 -284 4128 -84
rect 4060 116 4128 316
rect 4060 516 4128 716
rect 4060 916 4128 1084
<< psubdiffcont >>
rect -128 -352 72 -284
rect 272 -352 472 -284
rect 672 -352 872 -284
rect 1072 -352 1272 -284
rect 1472 -352 1672 -284
rect 1872 -352 2072 -284
rect 2272 -352 2472 -284
rect 2672 -352 2872 -284
rect 3072 -352 3272 -284
rect 3472 -352 3672 -284
rect 3872 -352 4072 -284
rect -128 1084 72 1152
rect 272 1084 472 1152
rect 672 1084 872 1152
rect 1072 1084 1272 1152
rect 1472 1084 1672 1152
rect 1872 1084 2072 1152
rect 2272 1084 2472 1152
rect 2672 1084 2872 1152
rect 3072 1084 3272 1152
rect 3472 1084 3672 1152
rect 3872 1084 4072 1152
rect -328 -84 -260 116
rect -328 316 -260 516
rect -328 716 -260 916
rect 4060 -84 4128 116
rect 4060 316 4128 516
rect 4060 716 4128 916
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
string pattern DABBAABBAD
<< end >>
