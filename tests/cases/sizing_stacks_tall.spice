* M2 three units high
.subckt reference IREF MIRROR VSS
XM4 IREF IREF MIRROR VSS sg13_lv_nmos w={cascode_w} l={cascode_l} ng=1 m={m4_units}
XM2 MIRROR MIRROR M2_SERIES1 VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m2_units}
XM2S1 M2_SERIES1 MIRROR M2_SERIES0 VSS sg13_lv_nmos
+ w={unit_w} l={unit_l} ng=1 m={m2_units}
XM2S0 M2_SERIES0 MIRROR VSS VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m2_units}
.ends
