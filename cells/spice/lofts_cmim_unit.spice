* one MIM unit, top plate first
.subckt lofts_cmim_unit TOP BOT
XC TOP BOT cap_cmim w=4.5u l=4.5u
.ends
