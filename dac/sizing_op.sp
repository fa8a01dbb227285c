bare devices of one DAC half at the plateau bias, for the sizing code
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ssi_dac_params.spice
.temp 27

* dac/sizing.tcl writes the bias, and Iref1 and the charging current from the W/L of the stacks,
* into the folder that ngspice runs in. ngspice looks for an include beside the deck first and then
* in that folder.
.include sizing_bias.spice

* reference stack
Iref 0 iref {iref0}
XM4 iref iref mirror 0 sg13_lv_nmos w={cascode_w} l={cascode_l} ng=1 m={m4_units}
XM2 mirror mirror m2_series 0 sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m2_units}
XM2S m2_series mirror 0 0 sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m2_units}

* clamp replica on VREF through its switch, carrying the charging current less Iref1
Iclamp 0 chg {charging - iref1}
XMR chg chg clamp 0 sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={replica_units}
XSR clamp vgate vclamp 0 sg13_lv_nmos w={switch_w} l={switch_l} ng=1
Vgate vgate 0 {vdd}
Vclamp vclamp 0 {vref}

* bias of the booster load
Vdd vdd 0 {vdd}
XM8 bias_stack mirror m8_series 0 sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m8_units}
XM8S m8_series mirror 0 0 sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m8_units}
XM9 boost_bias iref bias_stack 0 sg13_lv_nmos w={cascode_w} l={cascode_l} ng=1 m={m9_units}
XMQ boost_bias boost_bias q_series2 vdd sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={q_units}
XMQS2 q_series2 boost_bias q_series1 vdd sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={q_units}
XMQS1 q_series1 boost_bias q_series0 vdd sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={q_units}
XMQS0 q_series0 boost_bias vdd vdd sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={q_units}

* discharge branch on the plateau, top plate at the charging level
Etop top 0 chg 0 1
XM3 top boost a1 0 sg13_lv_nmos w={cascode_w} l={cascode_l} ng=1 m={m3_units}
XM1 a1 mirror m1_series 0 sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m1_units}
XM1S m1_series mirror 0 0 sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m1_units}
Vdrain drain 0 {vcm}
XM6 drain iref output_stack 0 sg13_lv_nmos w={cascode_w} l={cascode_l} ng=1 m={m6_units}
XM5 output_stack a1 0 0 sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={m5p_units}

* booster, which holds a1 at the gate voltage of M2 and sets the gate of M3
XMB booster_stack a1 booster_series 0 sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={booster_units}
XMBS booster_series a1 0 0 sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m={booster_units}
XMBC boost iref booster_stack 0 sg13_lv_nmos w={cascode_w} l={cascode_l} ng=1 m={booster_cascode_units}
XML boost boost_bias load_series2 vdd sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={load_units}
XMLS2 load_series2 boost_bias load_series1 vdd sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={load_units}
XMLS1 load_series1 boost_bias load_series0 vdd sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={load_units}
XMLS0 load_series0 boost_bias vdd vdd sg13_lv_pmos w={unit_w} l={unit_l} ng=1 m={load_units}

* M3 in deep triode, drain and source on a copy of a1, gate at its plateau voltage
Ecopy copy 0 a1 0 1
XM3T copy boost copy 0 sg13_lv_nmos w={cascode_w} l={cascode_l} ng=1 m={m3_units}

* M3 in deep triode carrying Iref1, source at the threshold of M5
Ideep 0 deep_drain {iref1}
XM3D deep_drain boost deep_source 0 sg13_lv_nmos w={cascode_w} l={cascode_l} ng=1 m={m3_units}
Vdeep deep_source 0 0

* one MIM unit charged at 1 V/us, so that 1 nA of current is 1 fF
XC ctop 0 cap_cmim w={cap_w} l={cap_l}
VC ctop 0 pwl(0 0 1u 1)

.control
set num_threads=1
op
let vchg = v(chg)
let va1 = v(a1)
let vmirror = v(mirror)
let vth5 = @n.xm5.nsg13_lv_nmos[vth]
let vdsat3 = @n.xm3.nsg13_lv_nmos[vdss]
let cg5 = @n.xm5.nsg13_lv_nmos[cgg]
let cgb = @n.xmb.nsg13_lv_nmos[cgg] + @n.xmbs.nsg13_lv_nmos[cgg]
let cch3 = @n.xm3t.nsg13_lv_nmos[cgs] + @n.xm3t.nsg13_lv_nmos[cgd]
print vchg va1 vmirror vth5 vdsat3 cg5 cgb cch3

* triode copy at vth5
alter vdeep dc = $&vth5
op
let vds3_deep = v(deep_drain) - v(deep_source)
print vds3_deep

tran 10n 1u
meas tran unit_current avg i(VC) from=0.2u to=0.8u
let c_unit = -unit_current * 1e-6
print c_unit
.endc
.end
