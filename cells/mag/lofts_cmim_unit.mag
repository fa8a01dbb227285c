magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal5 >>
rect -120 -120 1020 1020
<< mimcap >>
rect 0 0 900 40
rect 0 40 40 860
rect 860 40 900 860
rect 0 860 900 900
<< mimcapcontact >>
rect 40 40 860 860
<< labels >>
flabel metal6 40 40 860 860 0 FreeSans 160 0 0 0 TOP
port 1 nsew
flabel metal5 -120 -120 1020 -40 0 FreeSans 160 0 0 0 BOT
port 2 nsew
<< end >>
