magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 -132 1500 474
<< end >>
