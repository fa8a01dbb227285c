magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< ndiff >>
rect -60 0 40 400
rect 100 0 300 400
<< metal1 >>
rect 0 500 240 540
rect 0 -100 240 -60
<< labels >>
rlabel metal1 0 500 40 540 0 D
port 1 nsew
rlabel metal1 100 500 140 540 0 G
port 2 nsew
rlabel metal1 200 500 240 540 0 S
port 3 nsew
rlabel metal1 0 -100 240 -60 0 B
port 4 nsew
<< end >>
