magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< nmos >>
rect 0 0 1000 1000
rect 1400 0 2400 1000
rect 2800 0 3800 1000
rect 4200 0 5200 1000
rect 5600 0 6600 1000
rect 7000 0 8000 1000
<< poly >>
rect 0 -74 1000 0
rect 0 1000 1000 1074
rect 1400 -74 2400 0
rect 1400 1000 2400 1074
rect 2800 -74 3800 0
rect 2800 1000 3800 1074
rect 4200 -74 5200 0
rect 4200 1000 5200 1074
rect 5600 -74 6600 0
rect 5600 1000 6600 1074
rect 7000 -74 8000 0
rect 7000 1000 8000 1074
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
rect 7272 -342 7472 -274
rect 7672 -342 7872 -274
rect 8072 -342 8272 -274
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
rect 7272 1274 7472 1342
rect 7672 1274 7872 1342
rect 8072 1274 8272 1342
rect -328 -274 -260 -74
rect -328 126 -260 326
rect -328 526 -260 726
rect -328 926 -260 1126
rect 8260 -274 8328 -74
rect 8260 126 8328 326
rect 8260 526 8328 726
rect 8260 926 8328 1126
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
rect 7072 -342 7272 -274
rect 7472 -342 7672 -274
rect 7872 -342 8072 -274
rect 8272 -342 8328 -274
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
rect 7072 1274 7272 1342
rect 7472 1274 7672 1342
rect 7872 1274 8072 1342
rect 8272 1274 8328 1342
rect -328 -74 -260 126
rect -328 326 -260 526
rect -328 726 -260 926
rect -328 1126 -260 1274
rect 8260 -74 8328 126
rect 8260 326 8328 526
rect 8260 726 8328 926
rect 8260 1126 8328 1274
<< labels >>
rlabel metal1 -240 -400 -210 -370 0 GA
port 1 nsew
rlabel metal1 -280 -400 -250 -370 0 DA
port 2 nsew
rlabel metal1 -320 -400 -290 -370 0 S
port 3 nsew
rlabel metal1 -360 -400 -330 -370 0 GB
port 4 nsew
rlabel metal1 -400 -400 -370 -370 0 DB
port 5 nsew
rlabel metal1 -440 -400 -410 -370 0 B
port 6 nsew
<< end >>
