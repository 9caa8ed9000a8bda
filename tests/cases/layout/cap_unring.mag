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
