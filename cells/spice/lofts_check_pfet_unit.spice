* pfet unit above its ntap row
.include lofts_pfet_unit.spice
.subckt lofts_check_pfet_unit D G S VDD
X1 D G S VDD lofts_pfet_unit
.ends
