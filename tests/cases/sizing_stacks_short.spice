* M2 one unit high
.subckt reference IREF MIRROR VSS
XM4 IREF IREF MIRROR VSS sg13_lv_nmos w={cascode_w} l={cascode_l} ng=1 m={m4_units}
XM2 MIRROR MIRROR VSS VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m2_units}
.ends
