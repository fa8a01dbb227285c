magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect 166 0 238 14
rect 264 0 336 14
rect 166 14 184 50
rect 216 14 238 186
rect 264 14 286 186
rect 318 14 336 50
rect 0 50 68 64
rect 94 50 184 64
rect 318 50 408 64
rect 434 50 502 64
rect 0 64 14 136
rect 46 64 68 136
rect 94 64 116 136
rect 148 64 184 136
rect 318 64 354 136
rect 386 64 408 136
rect 434 64 456 136
rect 488 64 502 136
rect 0 136 68 150
rect 94 136 184 150
rect 318 136 408 150
rect 434 136 502 150
rect 166 150 184 186
rect 318 150 336 186
rect 166 186 238 200
rect 264 186 336 200
<< nmos >>
rect 238 0 264 200
rect 68 50 94 150
rect 408 50 434 150
<< poly >>
rect 51 -38 111 -24
rect 391 -38 451 -24
rect 238 -36 264 0
rect 51 -24 65 8
rect 97 -24 111 8
rect 391 -24 405 8
rect 437 -24 451 8
rect 51 8 111 22
rect 391 8 451 22
rect 68 22 94 50
rect 408 22 434 50
rect 68 150 94 186
rect 408 150 434 186
rect 238 200 264 228
rect 221 228 281 242
rect 221 242 235 274
rect 267 242 281 274
rect 221 274 281 288
<< ndiffc >>
rect 184 14 216 186
rect 286 14 318 186
rect 14 64 46 136
rect 116 64 148 136
rect 354 64 386 136
rect 456 64 488 136
<< polycont >>
rect 65 -24 97 8
rect 405 -24 437 8
rect 235 242 267 274
<< metal1 >>
rect 65 -90 437 -42
rect 65 -42 97 -24
rect 405 -42 437 -24
rect 184 4 216 14
rect 286 4 318 14
rect 65 8 97 18
rect 405 8 437 18
rect 14 54 184 64
rect 318 54 488 64
rect 46 64 116 136
rect 148 64 184 136
rect 318 64 354 136
rect 386 64 456 136
rect 14 136 184 146
rect 318 136 488 146
rect 184 186 216 196
rect 286 186 318 196
rect 200 242 235 274
rect 267 242 302 274
rect 200 274 302 290
<< labels >>
flabel metal1 184 80 216 120 0 FreeSans 160 0 0 0 A
port 1 nsew
flabel metal1 286 80 318 120 0 FreeSans 160 0 0 0 B
port 2 nsew
flabel metal1 200 242 302 290 0 FreeSans 160 0 0 0 G
port 3 nsew
flabel metal1 65 -90 437 -42 0 FreeSans 160 0 0 0 GB
port 4 nsew
<< end >>
