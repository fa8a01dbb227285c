* nfet unit above its ptap row
.include lofts_nfet_unit.spice
.subckt lofts_check_nfet_unit D G S VSS
X1 D G S VSS lofts_nfet_unit
.ends
