* nmos switch inside a substrate ring
.include lofts_nswitch.spice
.subckt lofts_ring_nswitch A B G GB VSS
X1 A B G GB VSS lofts_nswitch
.ends
