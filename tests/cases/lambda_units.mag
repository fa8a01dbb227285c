magic
tech ihp-sg13g2
timestamp 0
<< metal5 >>
rect -310 -310 310 310
<< end >>
