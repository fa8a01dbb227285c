magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< nwell >>
rect -48 -48 248 108
<< nsubdiff >>
rect 0 0 200 14
rect 0 14 18 46
rect 182 14 200 46
rect 0 46 200 60
<< nsubdiffcont >>
rect 18 14 182 46
<< metal1 >>
rect 0 0 200 14
rect 0 14 18 46
rect 182 14 200 46
rect 0 46 200 60
<< labels >>
flabel metal1 0 0 200 60 0 FreeSans 160 0 0 0 VDD
port 1 nsew
<< end >>
