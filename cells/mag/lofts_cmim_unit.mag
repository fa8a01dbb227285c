magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal5 >>
rect -120 -120 1120 1120
<< mimcap >>
rect 0 0 1000 40
rect 0 40 40 960
rect 960 40 1000 960
rect 0 960 1000 1000
<< mimcapcontact >>
rect 40 40 960 960
<< labels >>
flabel metal6 40 40 960 960 0 FreeSans 160 0 0 0 TOP
port 1 nsew
flabel metal5 -120 -120 1120 -40 0 FreeSans 160 0 0 0 BOT
port 2 nsew
<< end >>
