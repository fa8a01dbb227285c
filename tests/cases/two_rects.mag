magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect -20 -40 100 60
<< metal2 >>
rect 300 500 420 700
<< labels >>
rlabel metal1 -20 -40 100 60 0 A
port 1 nsew
flabel metal2 300 500 420 700 0 FreeSans 160 0 0 0 B
port 2 nsew
<< end >>
