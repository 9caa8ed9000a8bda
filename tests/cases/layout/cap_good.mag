magic
tech ihp-sg13g2
magscale 1 2
timestamp 1700000000
<< mimcap >>
rect 0 0 1000 20
rect 0 980 1000 1000
rect 0 20 20 980
rect 980 20 1000 980
rect 1400 0 2400 20
rect 1400 980 2400 1000
rect 1400 20 1420 980
rect 2380 20 2400 980
rect 2800 0 3800 20
rect 2800 980 3800 1000
rect 2800 20 2820 980
rect 3780 20 3800 980
rect 4200 0 5200 20
rect 4200 980 5200 1000
rect 4200 20 4220 980
rect 5180 20 5200 980
rect 5600 0 6600 20
rect 5600 980 6600 1000
rect 5600 20 5620 980
rect 6580 20 6600 980
rect 7000 0 8000 20
rect 7000 980 8000 1000
rect 7000 20 7020 980
rect 7980 20 8000 980
rect 0 1400 1000 1420
rect 0 2380 1000 2400
rect 0 1420 20 2380
rect 980 1420 1000 2380
rect 1400 1400 2400 1420
rect 1400 2380 2400 2400
rect 1400 1420 1420 2380
rect 2380 1420 2400 2380
rect 2800 1400 3800 1420
rect 2800 2380 3800 2400
rect 2800 1420 2820 2380
rect 3780 1420 3800 2380
rect 4200 1400 5200 1420
rect 4200 2380 5200 2400
rect 4200 1420 4220 2380
rect 5180 1420 5200 2380
rect 5600 1400 6600 1420
rect 5600 2380 6600 2400
rect 5600 1420 5620 2380
rect 6580 1420 6600 2380
rect 7000 1400 8000 1420
rect 7000 2380 8000 2400
rect 7000 1420 7020 2380
rect 7980 1420 8000 2380
rect 0 2800 1000 2820
rect 0 3780 1000 3800
rect 0 2820 20 3780
rect 980 2820 1000 3780
rect 1400 2800 2400 2820
rect 1400 3780 2400 3800
rect 1400 2820 1420 3780
rect 2380 2820 2400 3780
rect 2800 2800 3800 2820
rect 2800 3780 3800 3800
rect 2800 2820 2820 3780
rect 3780 2820 3800 3780
rect 4200 2800 5200 2820
rect 4200 3780 5200 3800
rect 4200 2820 4220 3780
rect 5180 2820 5200 3780
rect 5600 2800 6600 2820
rect 5600 3780 6600 3800
rect 5600 2820 5620 3780
rect 6580 2820 6600 3780
rect 7000 2800 8000 2820
rect 7000 3780 8000 3800
rect 7000 2820 7020 3780
rect 7980 2820 8000 3780
rect 0 4200 1000 4220
rect 0 5180 1000 5200
rect 0 4220 20 5180
rect 980 4220 1000 5180
rect 1400 4200 2400 4220
rect 1400 5180 2400 5200
rect 1400 4220 1420 5180
rect 2380 4220 2400 5180
rect 2800 4200 3800 4220
rect 2800 5180 3800 5200
rect 2800 4220 2820 5180
rect 3780 4220 3800 5180
rect 4200 4200 5200 4220
rect 4200 5180 5200 5200
rect 4200 4220 4220 5180
rect 5180 4220 5200 5180
rect 5600 4200 6600 4220
rect 5600 5180 6600 5200
rect 5600 4220 5620 5180
rect 6580 4220 6600 5180
rect 7000 4200 8000 4220
rect 7000 5180 8000 5200
rect 7000 4220 7020 5180
rect 7980 4220 8000 5180
rect 0 5600 1000 5620
rect 0 6580 1000 6600
rect 0 5620 20 6580
rect 980 5620 1000 6580
rect 1400 5600 2400 5620
rect 1400 6580 2400 6600
rect 1400 5620 1420 6580
rect 2380 5620 2400 6580
rect 2800 5600 3800 5620
rect 2800 6580 3800 6600
rect 2800 5620 2820 6580
rect 3780 5620 3800 6580
rect 4200 5600 5200 5620
rect 4200 6580 5200 6600
rect 4200 5620 4220 6580
rect 5180 5620 5200 6580
rect 5600 5600 6600 5620
rect 5600 6580 6600 6600
rect 5600 5620 5620 6580
rect 6580 5620 6600 6580
rect 7000 5600 8000 5620
rect 7000 6580 8000 6600
rect 7000 5620 7020 6580
rect 7980 5620 8000 6580
rect 0 7000 1000 7020
rect 0 7980 1000 8000
rect 0 7020 20 7980
rect 980 7020 1000 7980
rect 1400 7000 2400 7020
rect 1400 7980 2400 8000
rect 1400 7020 1420 7980
rect 2380 7020 2400 7980
rect 2800 7000 3800 7020
rect 2800 7980 3800 8000
rect 2800 7020 2820 7980
rect 3780 7020 3800 7980
rect 4200 7000 5200 7020
rect 4200 7980 5200 8000
rect 4200 7020 4220 7980
rect 5180 7020 5200 7980
rect 5600 7000 6600 7020
rect 5600 7980 6600 8000
rect 5600 7020 5620 7980
rect 6580 7020 6600 7980
rect 7000 7000 8000 7020
rect 7000 7980 8000 8000
rect 7000 7020 7020 7980
rect 7980 7020 8000 7980
<< mimcapcontact >>
rect 20 20 980 980
rect 1420 20 2380 980
rect 2820 20 3780 980
rect 4220 20 5180 980
rect 5620 20 6580 980
rect 7020 20 7980 980
rect 20 1420 980 2380
rect 1420 1420 2380 2380
rect 2820 1420 3780 2380
rect 4220 1420 5180 2380
rect 5620 1420 6580 2380
rect 7020 1420 7980 2380
rect 20 2820 980 3780
rect 1420 2820 2380 3780
rect 2820 2820 3780 3780
rect 4220 2820 5180 3780
rect 5620 2820 6580 3780
rect 7020 2820 7980 3780
rect 20 4220 980 5180
rect 1420 4220 2380 5180
rect 2820 4220 3780 5180
rect 4220 4220 5180 5180
rect 5620 4220 6580 5180
rect 7020 4220 7980 5180
rect 20 5620 980 6580
rect 1420 5620 2380 6580
rect 2820 5620 3780 6580
rect 4220 5620 5180 6580
rect 5620 5620 6580 6580
rect 7020 5620 7980 6580
rect 20 7020 980 7980
rect 1420 7020 2380 7980
rect 2820 7020 3780 7980
rect 4220 7020 5180 7980
rect 5620 7020 6580 7980
rect 7020 7020 7980 7980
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
rect -328 8274 -128 8342
rect 72 8274 272 8342
rect 472 8274 672 8342
rect 872 8274 1072 8342
rect 1272 8274 1472 8342
rect 1672 8274 1872 8342
rect 2072 8274 2272 8342
rect 2472 8274 2672 8342
rect 2872 8274 3072 8342
rect 3272 8274 3472 8342
rect 3672 8274 3872 8342
rect 4072 8274 4272 8342
rect 4472 8274 4672 8342
rect 4872 8274 5072 8342
rect 5272 8274 5472 8342
rect 5672 8274 5872 8342
rect 6072 8274 6272 8342
rect 6472 8274 6672 8342
rect 6872 8274 7072 8342
rect 7272 8274 7472 8342
rect 7672 8274 7872 8342
rect 8072 8274 8272 8342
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
rect -328 4126 -260 4326
rect -328 4526 -260 4726
rect -328 4926 -260 5126
rect -328 5326 -260 5526
rect -328 5726 -260 5926
rect -328 6126 -260 6326
rect -328 6526 -260 6726
rect -328 6926 -260 7126
rect -328 7326 -260 7526
rect -328 7726 -260 7926
rect -328 8126 -260 8274
rect 8260 -274 8328 -74
rect 8260 126 8328 326
rect 8260 526 8328 726
rect 8260 926 8328 1126
rect 8260 1326 8328 1526
rect 8260 1726 8328 1926
rect 8260 2126 8328 2326
rect 8260 2526 8328 2726
rect 8260 2926 8328 3126
rect 8260 3326 8328 3526
rect 8260 3726 8328 3926
rect 8260 4126 8328 4326
rect 8260 4526 8328 4726
rect 8260 4926 8328 5126
rect 8260 5326 8328 5526
rect 8260 5726 8328 5926
rect 8260 6126 8328 6326
rect 8260 6526 8328 6726
rect 8260 6926 8328 7126
rect 8260 7326 8328 7526
rect 8260 7726 8328 7926
rect 8260 8126 8328 8274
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
rect -128 8274 72 8342
rect 272 8274 472 8342
rect 672 8274 872 8342
rect 1072 8274 1272 8342
rect 1472 8274 1672 8342
rect 1872 8274 2072 8342
rect 2272 8274 2472 8342
rect 2672 8274 2872 8342
rect 3072 8274 3272 8342
rect 3472 8274 3672 8342
rect 3872 8274 4072 8342
rect 4272 8274 4472 8342
rect 4672 8274 4872 8342
rect 5072 8274 5272 8342
rect 5472 8274 5672 8342
rect 5872 8274 6072 8342
rect 6272 8274 6472 8342
rect 6672 8274 6872 8342
rect 7072 8274 7272 8342
rect 7472 8274 7672 8342
rect 7872 8274 8072 8342
rect 8272 8274 8328 8342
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
rect -328 4326 -260 4526
rect -328 4726 -260 4926
rect -328 5126 -260 5326
rect -328 5526 -260 5726
rect -328 5926 -260 6126
rect -328 6326 -260 6526
rect -328 6726 -260 6926
rect -328 7126 -260 7326
rect -328 7526 -260 7726
rect -328 7926 -260 8126
rect 8260 -74 8328 126
rect 8260 326 8328 526
rect 8260 726 8328 926
rect 8260 1126 8328 1326
rect 8260 1526 8328 1726
rect 8260 1926 8328 2126
rect 8260 2326 8328 2526
rect 8260 2726 8328 2926
rect 8260 3126 8328 3326
rect 8260 3526 8328 3726
rect 8260 3926 8328 4126
rect 8260 4326 8328 4526
rect 8260 4726 8328 4926
rect 8260 5126 8328 5326
rect 8260 5526 8328 5726
rect 8260 5926 8328 6126
rect 8260 6326 8328 6526
rect 8260 6726 8328 6926
rect 8260 7126 8328 7326
rect 8260 7526 8328 7726
rect 8260 7926 8328 8126
<< labels >>
rlabel metal1 -240 -400 -210 -370 0 TA
port 1 nsew
rlabel metal1 -280 -400 -250 -370 0 BA
port 2 nsew
rlabel metal1 -320 -400 -290 -370 0 TB
port 3 nsew
rlabel metal1 -360 -400 -330 -370 0 BB
port 4 nsew
rlabel metal1 -400 -400 -370 -370 0 B
port 5 nsew
<< end >>
