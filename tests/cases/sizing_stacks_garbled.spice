* the lower unit of M2 without its bulk
.subckt reference IREF MIRROR VSS
XM2 MIRROR MIRROR M2_SERIES VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m2_units}
XM2S M2_SERIES MIRROR VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m2_units}
.ends
