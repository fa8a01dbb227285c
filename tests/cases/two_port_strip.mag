magic
tech ihp-sg13g2
magscale 1 2
<< metal1 >>
rect 0 0 200 60
<< labels >>
rlabel metal1 0 0 100 60 0 VSS
port 1 nsew
rlabel metal1 100 0 200 60 0 VDD
port 2 nsew
<< end >>
