* written by the sizing code (dac/sizing.tcl), do not edit by hand
.param unit_w=2u unit_l=2u cascode_w=2u cascode_l=2u
.param m1_units=10 m2_units=10 m3_units=10 m4_units=10 m5p_units=10 m5n_units=10
.param switch_w=1u switch_l=0.13u
.param cap_w=5u cap_l=5u c_units=32 trim0_units=1 trim1_units=2 trim2_units=4 trim3_units=8
.param decouple_units=26
