* pmos switch above an ntap row, the wells merged
.include lofts_pswitch.spice
.subckt lofts_check_pswitch A B G GB VDD
X1 A B G GB VDD lofts_pswitch
.ends
