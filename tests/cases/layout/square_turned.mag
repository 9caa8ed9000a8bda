magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< nmos >>
rect -1000 0 0 1000
rect -1000 1400 0 2400
rect -1000 2800 0 3800
rect -1000 4200 0 5200
rect -1000 5600 0 6600
rect -1000 7000 0 8000
<< ndiff >>
rect -1000 -60 0 0
rect -1000 1000 0 1060
rect -1000 1340 0 1400
rect -1000 2400 0 2460
rect -1000 2740 0 2800
rect -1000 3800 0 3860
rect -1000 4140 0 4200
rect -1000 5200 0 5260
rect -1000 5540 0 5600
rect -1000 6600 0 6660
rect -1000 6940 0 7000
rect -1000 8000 0 8060
<< poly >>
rect 0 0 74 1000
rect -1074 0 -1000 1000
rect 0 1400 74 2400
rect -1074 1400 -1000 2400
rect 0 2800 74 3800
rect -1074 2800 -1000 3800
rect 0 4200 74 5200
rect -1074 4200 -1000 5200
rect 0 5600 74 6600
rect -1074 5600 -1000 6600
rect 0 7000 74 8000
rect -1074 7000 -1000 8000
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
rect 274 4072 342 4272
rect 274 4472 342 4672
rect 274 4872 342 5072
rect 274 5272 342 5472
rect 274 5672 342 5872
rect 274 6072 342 6272
rect 274 6472 342 6672
rect 274 6872 342 7072
rect 274 7272 342 7472
rect 274 7672 342 7872
rect 274 8072 342 8272
rect -1342 -328 -1274 -128
rect -1342 72 -1274 272
rect -1342 472 -1274 672
rect -1342 872 -1274 1072
rect -1342 1272 -1274 1472
rect -1342 1672 -1274 1872
rect -1342 2072 -1274 2272
rect -1342 2472 -1274 2672
rect -1342 2872 -1274 3072
rect -1342 3272 -1274 3472
rect -1342 3672 -1274 3872
rect -1342 4072 -1274 4272
rect -1342 4472 -1274 4672
rect -1342 4872 -1274 5072
rect -1342 5272 -1274 5472
rect -1342 5672 -1274 5872
rect -1342 6072 -1274 6272
rect -1342 6472 -1274 6672
rect -1342 6872 -1274 7072
rect -1342 7272 -1274 7472
rect -1342 7672 -1274 7872
rect -1342 8072 -1274 8272
rect 74 -328 274 -260
rect -326 -328 -126 -260
rect -726 -328 -526 -260
rect -1126 -328 -926 -260
rect 74 8260 274 8328
rect -326 8260 -126 8328
rect -726 8260 -526 8328
rect -1126 8260 -926 8328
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
rect 274 4272 342 4472
rect 274 4672 342 4872
rect 274 5072 342 5272
rect 274 5472 342 5672
rect 274 5872 342 6072
rect 274 6272 342 6472
rect 274 6672 342 6872
rect 274 7072 342 7272
rect 274 7472 342 7672
rect 274 7872 342 8072
rect 274 8272 342 8328
rect -1342 -128 -1274 72
rect -1342 272 -1274 472
rect -1342 672 -1274 872
rect -1342 1072 -1274 1272
rect -1342 1472 -1274 1672
rect -1342 1872 -1274 2072
rect -1342 2272 -1274 2472
rect -1342 2672 -1274 2872
rect -1342 3072 -1274 3272
rect -1342 3472 -1274 3672
rect -1342 3872 -1274 4072
rect -1342 4272 -1274 4472
rect -1342 4672 -1274 4872
rect -1342 5072 -1274 5272
rect -1342 5472 -1274 5672
rect -1342 5872 -1274 6072
rect -1342 6272 -1274 6472
rect -1342 6672 -1274 6872
rect -1342 7072 -1274 7272
rect -1342 7472 -1274 7672
rect -1342 7872 -1274 8072
rect -1342 8272 -1274 8328
rect -126 -328 74 -260
rect -526 -328 -326 -260
rect -926 -328 -726 -260
rect -1274 -328 -1126 -260
rect -126 8260 74 8328
rect -526 8260 -326 8328
rect -926 8260 -726 8328
rect -1274 8260 -1126 8328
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
