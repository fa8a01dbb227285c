* MIM unit above a ptap row
.include lofts_cmim_unit.spice
.subckt lofts_check_cmim_unit TOP BOT VSS
X1 TOP BOT lofts_cmim_unit
.ends
