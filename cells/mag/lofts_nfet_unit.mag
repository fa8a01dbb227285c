magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 68 14
rect 468 0 544 14
rect 944 0 1020 14
rect 1420 0 1488 14
rect 0 14 14 386
rect 46 14 68 386
rect 468 14 490 386
rect 522 14 544 386
rect 944 14 966 386
rect 998 14 1020 386
rect 1420 14 1442 386
rect 1474 14 1488 386
rect 0 386 68 400
rect 468 386 544 400
rect 944 386 1020 400
rect 1420 386 1488 400
<< nmos >>
rect 68 0 468 400
rect 544 0 944 400
rect 1020 0 1420 400
<< poly >>
rect 68 -74 468 -60
rect 1020 -74 1420 -60
rect 68 -60 82 -28
rect 454 -60 468 -28
rect 1020 -60 1034 -28
rect 1406 -60 1420 -28
rect 544 -36 944 0
rect 68 -28 468 0
rect 1020 -28 1420 0
rect 68 400 468 436
rect 544 400 944 428
rect 1020 400 1420 436
rect 544 428 558 460
rect 930 428 944 460
rect 544 460 944 474
<< ndiffc >>
rect 14 14 46 386
rect 490 14 522 386
rect 966 14 998 386
rect 1442 14 1474 386
<< polycont >>
rect 82 -60 454 -28
rect 1034 -60 1406 -28
rect 558 428 930 460
<< metal1 >>
rect 14 -132 1474 -84
rect 14 -84 46 14
rect 82 -84 454 -60
rect 1034 -84 1406 -60
rect 1442 -84 1474 14
rect 82 -28 454 -18
rect 1034 -28 1406 -18
rect 490 4 522 14
rect 966 4 998 14
rect 14 386 46 396
rect 490 386 522 396
rect 966 386 998 396
rect 1442 386 1474 396
rect 558 418 930 428
rect 558 460 930 470
<< labels >>
flabel metal1 490 180 522 220 0 FreeSans 160 0 0 0 D
port 1 nsew
flabel metal1 558 428 930 460 0 FreeSans 160 0 0 0 G
port 2 nsew
flabel metal1 966 180 998 220 0 FreeSans 160 0 0 0 S
port 3 nsew
flabel metal1 14 -132 1474 -84 0 FreeSans 160 0 0 0 B
port 4 nsew
<< end >>
