* M1 two units high in one half and one in the other
.subckt half_p A1 MIRROR VSS
XM1 A1 MIRROR M1_SERIES VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m1_units}
XM1S M1_SERIES MIRROR VSS VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m1_units}
.ends
.subckt half_n A1 MIRROR VSS
XM1 A1 MIRROR VSS VSS sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m1_units}
.ends
