* nmos switch between A and B, with a half-width dummy on each side driven by GB
.subckt lofts_nswitch A B G GB VSUB
XM A G B VSUB sg13_lv_nmos w=0.3u l=0.13u ng=1
XDA A GB A VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1
XDB B GB B VSUB sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends
