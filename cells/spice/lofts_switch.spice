* nmos switch between A and B, with a half-width dummy on each side driven by GB
.subckt lofts_switch A B G GB VSUB
XM A G B VSUB sg13_lv_nmos w=1u l=0.13u ng=1
XDA A GB A VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1
XDB B GB B VSUB sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
