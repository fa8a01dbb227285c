SSI DAC noise bench, static plateau of half P
.include supplies.spice

* phase 2 with the output switch held on
VPHI1 phi1 0 0
VPHI1B phi1b 0 {vdd}
VPHI2 phi2 0 {vdd}
VPHI2B phi2b 0 0
VDP dp 0 {vdd}
VDPB dpb 0 0
VDN dn 0 0
VDNB dnb 0 {vdd}

* top plates held at the charging level in place of C
* ngspice joins a top-level node named xdut.topp to the net TOPP inside the DAC
VTOPP xdut.topp 0 {plateau_level}
VTOPN xdut.topn 0 {plateau_level}

* OUTP current as 1 V per A
HOUTP outp_current 0 voutp 1

.control
op
let static_ua = -i(voutp) * 1e6
let topp_ua = -i(vtopp) * 1e6
let topn_ua = -i(vtopn) * 1e6
print static_ua topp_ua topn_ua

* operating point of the devices in the hand check
let m1_gm = @n.xdut.xp.xm1.nsg13_lv_nmos[gm]
let m1_gds = @n.xdut.xp.xm1.nsg13_lv_nmos[gds]
let m1_sfl = @n.xdut.xp.xm1.nsg13_lv_nmos[sfl]
let m1_sid = @n.xdut.xp.xm1.nsg13_lv_nmos[sid]
let m1_ef = @n.xdut.xp.xm1.nsg13_lv_nmos[lp_ef]
let m3_gm = @n.xdut.xp.xm3.nsg13_lv_nmos[gm]
let m3_gmb = @n.xdut.xp.xm3.nsg13_lv_nmos[gmb]
let m3_gds = @n.xdut.xp.xm3.nsg13_lv_nmos[gds]
let m3_sfl = @n.xdut.xp.xm3.nsg13_lv_nmos[sfl]
let m3_sid = @n.xdut.xp.xm3.nsg13_lv_nmos[sid]
let m3_ef = @n.xdut.xp.xm3.nsg13_lv_nmos[lp_ef]
let m5_gm = @n.xdut.xp.xm5.nsg13_lv_nmos[gm]
let m5_gds = @n.xdut.xp.xm5.nsg13_lv_nmos[gds]
let switch_gm = @n.xdut.xp.xso.nsg13_lv_nmos[gm]
let switch_gmb = @n.xdut.xp.xso.nsg13_lv_nmos[gmb]
let switch_gds = @n.xdut.xp.xso.nsg13_lv_nmos[gds]
print m1_gm m1_gds m1_sfl m1_sid m1_ef m3_gm m3_gmb m3_gds m3_sfl m3_sid m3_ef
print m5_gm m5_gds switch_gm switch_gmb switch_gds

* ngspice reports an input source without an AC value as a failed convergence
alter @vref[acmag] = 1
noise v(outp_current) vref lin 1 10k 10k 1
print frequency onoise_spectrum
print onoise_n.xdut.xp.xm1.nsg13_lv_nmos onoise_n.xdut.xp.xm3.nsg13_lv_nmos onoise_n.xdut.xp.xm5.nsg13_lv_nmos
print onoise_n.xdut.xm4.nsg13_lv_nmos onoise_n.xdut.xm2.nsg13_lv_nmos onoise_n.xdut.xp.xso.nsg13_lv_nmos
.endc
.end
