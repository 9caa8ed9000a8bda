magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< poly >>
rect 0 0 100 200
rect -900 0 -800 200
rect 0 400 100 600
rect -900 400 -800 600
rect 0 800 100 1000
rect -900 800 -800 1000
rect 0 1200 100 1400
rect -900 1200 -800 1400
rect 0 1600 100 1800
rect -900 1600 -800 1800
rect 0 2000 100 2200
rect -900 2000 -800 2200
rect 0 2400 100 2600
rect -900 2400 -800 2600
rect 0 2800 100 3000
rect -900 2800 -800 3000
rect 0 3200 100 3400
rect -900 3200 -800 3400
rect 0 3600 100 3800
rect -900 3600 -800 3800
<< ppolyres >>
rect -800 0 0 200
rect -800 400 0 600
rect -800 800 0 1000
rect -800 1200 0 1400
rect -800 1600 0 1800
rect -800 2000 0 2200
rect -800 2400 0 2600
rect -800 2800 0 3000
rect -800 3200 0 3400
rect -800 3600 0 3800
<< psubdiff >>
rect 274 -328 342 -128
rect 274 72 342 272
rect 274 472 342 672
rect 274 872 342 1072
rect 274 1272 342 1472
rect 274 1672 342 1872
rect 274 2072 342 2272
rect 274 2472 342 2672
rect 274 2872 342 3072
rect 274 3272 342 3472
rect 274 3672 342 3872
rect 274 4072 342 4128
rect -1142 -328 -1074 -128
rect -1142 72 -1074 272
rect -1142 472 -1074 672
rect -1142 872 -1074 1072
rect -1142 1272 -1074 1472
rect -1142 1672 -1074 1872
rect -1142 2072 -1074 2272
rect -1142 2472 -1074 2672
rect -1142 2872 -1074 3072
rect -1142 3272 -1074 3472
rect -1142 3672 -1074 3872
rect -1142 4072 -1074 4128
rect 74 -328 274 -260
rect -326 -328 -126 -260
rect -726 -328 -526 -260
rect -1074 -328 -926 -260
rect 74 4060 274 4128
rect -326 4060 -126 4128
rect -726 4060 -526 4128
rect -1074 4060 -926 4128
<< psubdiffcont >>
rect 274 -128 342 72
rect 274 272 342 472
rect 274 672 342 872
rect 274 1072 342 1272
rect 274 1472 342 1672
rect 274 1872 342 2072
rect 274 2272 342 2472
rect 274 2672 342 2872
rect 274 3072 342 3272
rect 274 3472 342 3672
rect 274 3872 342 4072
rect -1142 -128 -1074 72
rect -1142 272 -1074 472
rect -1142 672 -1074 872
rect -1142 1072 -1074 1272
rect -1142 1472 -1074 1672
rect -1142 1872 -1074 2072
rect -1142 2272 -1074 2472
rect -1142 2672 -1074 2872
rect -1142 3072 -1074 3272
rect -1142 3472 -1074 3672
rect -1142 3872 -1074 4072
rect -126 -328 74 -260
rect -526 -328 -326 -260
rect -926 -328 -726 -260
rect -126 4060 74 4128
rect -526 4060 -326 4128
rect -926 4060 -726 4128
<< labels >>
rlabel metal1 370 -240 400 -210 0 R1
port 1 nsew
rlabel metal1 370 -280 400 -250 0 R2
port 2 nsew
rlabel metal1 370 -320 400 -290 0 A1
port 3 nsew
rlabel metal1 370 -360 400 -330 0 An1
port 4 nsew
rlabel metal1 370 -400 400 -370 0 R3
port 5 nsew
rlabel metal1 370 -440 400 -410 0 B1
port 6 nsew
rlabel metal1 370 -480 400 -450 0 Bn1
port 7 nsew
rlabel metal1 370 -520 400 -490 0 R4
port 8 nsew
rlabel metal1 370 -560 400 -530 0 Bn2
port 9 nsew
rlabel metal1 370 -600 400 -570 0 R5
port 10 nsew
rlabel metal1 370 -640 400 -610 0 An2
port 11 nsew
rlabel metal1 370 -680 400 -650 0 R6
port 12 nsew
rlabel metal1 370 -720 400 -690 0 An3
port 13 nsew
rlabel metal1 370 -760 400 -730 0 R7
port 14 nsew
rlabel metal1 370 -800 400 -770 0 Bn3
port 15 nsew
rlabel metal1 370 -840 400 -810 0 R8
port 16 nsew
rlabel metal1 370 -880 400 -850 0 B2
port 17 nsew
rlabel metal1 370 -920 400 -890 0 R9
port 18 nsew
rlabel metal1 370 -960 400 -930 0 A2
port 19 nsew
rlabel metal1 370 -1000 400 -970 0 R10
port 20 nsew
rlabel metal1 370 -1040 400 -1010 0 B
port 21 nsew
<< properties >>
string pattern DABBAABBAD
<< end >>
