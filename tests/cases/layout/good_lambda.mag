magic
tech ihp-sg13g2
timestamp 1700000000
<< nmos >>
rect 0 0 50 500
rect 200 0 250 500
rect 400 0 450 500
rect 600 0 650 500
rect 800 0 850 500
rect 1000 0 1050 500
<< ndiff >>
rect -30 0 0 500
rect 50 0 80 500
rect 170 0 200 500
rect 250 0 280 500
rect 370 0 400 500
rect 450 0 480 500
rect 570 0 600 500
rect 650 0 680 500
rect 770 0 800 500
rect 850 0 880 500
rect 970 0 1000 500
rect 1050 0 1080 500
<< poly >>
rect 0 -37 50 0
rect 0 500 50 537
rect 200 -37 250 0
rect 200 500 250 537
rect 400 -37 450 0
rect 400 500 450 537
rect 600 -37 650 0
rect 600 500 650 537
rect 800 -37 850 0
rect 800 500 850 537
rect 1000 -37 1050 0
rect 1000 500 1050 537
<< psubdiff >>
rect -164 -171 -64 -137
rect 36 -171 136 -137
rect 236 -171 336 -137
rect 436 -171 536 -137
rect 636 -171 736 -137
rect 836 -171 936 -137
rect 1036 -171 1136 -137
rect -164 637 -64 671
rect 36 637 136 671
rect 236 637 336 671
rect 436 637 536 671
rect 636 637 736 671
rect 836 637 936 671
rect 1036 637 1136 671
rect -164 -137 -130 -37
rect -164 63 -130 163
rect -164 263 -130 363
rect -164 463 -130 563
rect 1180 -137 1214 -37
rect 1180 63 1214 163
rect 1180 263 1214 363
rect 1180 463 1214 563
<< psubdiffcont >>
rect -64 -171 36 -137
rect 136 -171 236 -137
rect 336 -171 436 -137
rect 536 -171 636 -137
rect 736 -171 836 -137
rect 936 -171 1036 -137
rect 1136 -171 1214 -137
rect -64 637 36 671
rect 136 637 236 671
rect 336 637 436 671
rect 536 637 636 671
rect 736 637 836 671
rect 936 637 1036 671
rect 1136 637 1214 671
rect -164 -37 -130 63
rect -164 163 -130 263
rect -164 363 -130 463
rect -164 563 -130 637
rect 1180 -37 1214 63
rect 1180 163 1214 263
rect 1180 363 1214 463
rect 1180 563 1214 637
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
