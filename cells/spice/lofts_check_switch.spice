* switch above a ptap row
.include lofts_switch.spice
.subckt lofts_check_switch A B G GB VSS
X1 A B G GB VSS lofts_switch
.ends
