magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect 0 0 60 14
rect 114 0 182 14
rect 208 0 276 14
rect 330 0 390 14
rect 0 14 14 46
rect 46 14 60 15
rect 114 14 128 15
rect 160 14 182 46
rect 208 14 230 46
rect 262 14 276 15
rect 330 14 344 15
rect 376 14 390 46
rect 46 15 74 45
rect 100 15 128 45
rect 262 15 290 45
rect 316 15 344 45
rect 46 45 60 46
rect 114 45 128 46
rect 262 45 276 46
rect 330 45 344 46
rect 0 46 60 60
rect 114 46 182 60
rect 208 46 276 60
rect 330 46 390 60
<< nmos >>
rect 182 0 208 60
rect 74 15 100 45
rect 290 15 316 45
<< poly >>
rect 57 -74 117 -60
rect 273 -74 333 -60
rect 57 -60 71 -28
rect 103 -60 117 -28
rect 273 -60 287 -28
rect 319 -60 333 -28
rect 182 -36 208 0
rect 57 -28 117 -14
rect 273 -28 333 -14
rect 74 -14 100 15
rect 290 -14 316 15
rect 74 45 100 81
rect 290 45 316 81
rect 182 60 208 74
rect 165 74 225 88
rect 165 88 179 120
rect 211 88 225 120
rect 165 120 225 134
<< ndiffc >>
rect 14 14 46 46
rect 128 14 160 46
rect 230 14 262 46
rect 344 14 376 46
<< polycont >>
rect 71 -60 103 -28
rect 287 -60 319 -28
rect 179 88 211 120
<< metal1 >>
rect 61 -60 71 -28
rect 103 -60 287 -28
rect 319 -60 329 -28
rect 4 14 14 46
rect 46 14 128 46
rect 160 14 170 46
rect 220 14 230 46
rect 262 14 344 46
rect 376 14 386 46
rect 140 88 179 120
rect 211 88 250 120
rect 140 120 250 128
<< labels >>
flabel metal1 128 14 160 46 0 FreeSans 160 0 0 0 A
port 1 nsew
flabel metal1 230 14 262 46 0 FreeSans 160 0 0 0 B
port 2 nsew
flabel metal1 140 88 250 128 0 FreeSans 160 0 0 0 G
port 3 nsew
flabel metal1 61 -60 329 -28 0 FreeSans 160 0 0 0 GB
port 4 nsew
<< end >>
