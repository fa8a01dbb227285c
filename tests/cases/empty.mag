magic
tech ihp-sg13g2
<< end >>
