* nmos switch above a ptap row
.include lofts_nswitch.spice
.subckt lofts_check_nswitch A B G GB VSS
X1 A B G GB VSS lofts_nswitch
.ends
