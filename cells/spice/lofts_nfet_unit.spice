* nfet mirror unit with a tied-off dummy finger on each side
.subckt lofts_nfet_unit D G S B
XM D G S B sg13_lv_nmos w=2u l=2u ng=1
XDL D B B B sg13_lv_nmos w=2u l=2u ng=1
XDR S B B B sg13_lv_nmos w=2u l=2u ng=1
.ends
