magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal2 >>
rect 300 500 420 700
<< metal1 >>
rect -20 -40 100 60
<< end >>
