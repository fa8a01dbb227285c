* the parameter file of attempt 8 at commit 088802f, which tests/extracted.test reads
.param unit_w=2u unit_l=2u cascode_w=2u cascode_l=2u
.param m1_units=10 m2_units=10 m3_units=5 m4_units=5 m5p_units=10 m5n_units=10
.param m7_units=4 p_units=2 charge_units=11 replica_units=5 m6_units=5 m8_units=4 m9_units=2 q_units=4 booster_units=4 booster_cascode_units=1 load_units=4 compensation_units=7 clamp_units=1
.param switch_w=0.3u switch_l=0.13u
.param limit_pmos_l=1.5u limit_nmos_l=4u sense_pmos_w=1u sense_nmos_w=0.15u sense_nmos_l=1u delay_w=2u delay_l=3u
.param cap_w=4.5u cap_l=4.5u c_units=37 trim0_units=1 trim1_units=2 trim2_units=4 trim3_units=8
.param decouple_units=26
