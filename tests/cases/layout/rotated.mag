magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< nmos >>
rect -1000 0 0 100
rect -1000 400 0 500
rect -1000 800 0 900
rect -1000 1200 0 1300
rect -1000 1600 0 1700
rect -1000 2000 0 2100
<< ndiff >>
rect -1000 -60 0 0
rect -1000 100 0 160
rect -1000 340 0 400
rect -1000 500 0 560
rect -1000 740 0 800
rect -1000 900 0 960
rect -1000 1140 0 1200
rect -1000 1300 0 1360
rect -1000 1540 0 1600
rect -1000 1700 0 1760
rect -1000 1940 0 2000
rect -1000 2100 0 2160
<< poly >>
rect 0 0 74 100
rect -1074 0 -1000 100
rect 0 400 74 500
rect -1074 400 -1000 500
rect 0 800 74 900
rect -1074 800 -1000 900
rect 0 1200 74 1300
rect -1074 1200 -1000 1300
rect 0 1600 74 1700
rect -1074 1600 -1000 1700
rect 0 2000 74 2100
rect -1074 2000 -1000 2100
<< psubdiff >>
rect 274 -328 342 -128
rect 274 72 342 272
rect 274 472 342 672
rect 274 872 342 1072
rect 274 1272 342 1472
rect 274 1672 342 1872
rect 274 2072 342 2272
rect -1342 -328 -1274 -128
rect -1342 72 -1274 272
rect -1342 472 -1274 672
rect -1342 872 -1274 1072
rect -1342 1272 -1274 1472
rect -1342 1672 -1274 1872
rect -1342 2072 -1274 2272
rect 74 -328 274 -260
rect -326 -328 -126 -260
rect -726 -328 -526 -260
rect -1126 -328 -926 -260
rect 74 2360 274 2428
rect -326 2360 -126 2428
rect -726 2360 -526 2428
rect -1126 2360 -926 2428
<< psubdiffcont >>
rect 274 -128 342 72
rect 274 272 342 472
rect 274 672 342 872
rect 274 1072 342 1272
rect 274 1472 342 1672
rect 274 1872 342 2072
rect 274 2272 342 2428
rect -1342 -128 -1274 72
rect -1342 272 -1274 472
rect -1342 672 -1274 872
rect -1342 1072 -1274 1272
rect -1342 1472 -1274 1672
rect -1342 1872 -1274 2072
rect -1342 2272 -1274 2428
rect -126 -328 74 -260
rect -526 -328 -326 -260
rect -926 -328 -726 -260
rect -1274 -328 -1126 -260
rect -126 2360 74 2428
rect -526 2360 -326 2428
rect -926 2360 -726 2428
rect -1274 2360 -1126 2428
<< labels >>
rlabel metal1 370 -240 400 -210 0 GA
port 1 nsew
rlabel metal1 370 -280 400 -250 0 DA
port 2 nsew
rlabel metal1 370 -320 400 -290 0 S
port 3 nsew
rlabel metal1 370 -360 400 -330 0 GB
port 4 nsew
rlabel metal1 370 -400 400 -370 0 DB
port 5 nsew
rlabel metal1 370 -440 400 -410 0 B
port 6 nsew
<< end >>
