* pmos switch between A and B, with a half-width dummy on each side driven by GB
.subckt lofts_pswitch A B G GB VWELL
XM A G B VWELL sg13_lv_pmos w=0.3u l=0.13u ng=1
XDA A GB A VWELL sg13_lv_pmos w=0.15u l=0.13u ng=1
XDB B GB B VWELL sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends
