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

* operating point of the devices in the hand check, the stacks of MB and ML from the top
let mb_gm = @n.xdut.xp.xmb.nsg13_lv_nmos[gm]
let mb_gmb = @n.xdut.xp.xmb.nsg13_lv_nmos[gmb]
let mb_gds = @n.xdut.xp.xmb.nsg13_lv_nmos[gds]
let mbs_gm = @n.xdut.xp.xmbs.nsg13_lv_nmos[gm]
let mbs_gmb = @n.xdut.xp.xmbs.nsg13_lv_nmos[gmb]
let mbs_gds = @n.xdut.xp.xmbs.nsg13_lv_nmos[gds]
print mb_gm mb_gmb mb_gds mbs_gm mbs_gmb mbs_gds
let ml_gm = @n.xdut.xp.xml.nsg13_lv_pmos[gm]
let ml_gmb = @n.xdut.xp.xml.nsg13_lv_pmos[gmb]
let ml_gds = @n.xdut.xp.xml.nsg13_lv_pmos[gds]
let ml_sfl = @n.xdut.xp.xml.nsg13_lv_pmos[sfl]
let ml_sid = @n.xdut.xp.xml.nsg13_lv_pmos[sid]
let ml_ef = @n.xdut.xp.xml.nsg13_lv_pmos[lp_ef]
print ml_gm ml_gmb ml_gds ml_sfl ml_sid ml_ef
let mls2_gm = @n.xdut.xp.xmls2.nsg13_lv_pmos[gm]
let mls2_gmb = @n.xdut.xp.xmls2.nsg13_lv_pmos[gmb]
let mls2_gds = @n.xdut.xp.xmls2.nsg13_lv_pmos[gds]
let mls2_sfl = @n.xdut.xp.xmls2.nsg13_lv_pmos[sfl]
let mls2_sid = @n.xdut.xp.xmls2.nsg13_lv_pmos[sid]
let mls2_ef = @n.xdut.xp.xmls2.nsg13_lv_pmos[lp_ef]
print mls2_gm mls2_gmb mls2_gds mls2_sfl mls2_sid mls2_ef
let mls1_gm = @n.xdut.xp.xmls1.nsg13_lv_pmos[gm]
let mls1_gmb = @n.xdut.xp.xmls1.nsg13_lv_pmos[gmb]
let mls1_gds = @n.xdut.xp.xmls1.nsg13_lv_pmos[gds]
let mls1_sfl = @n.xdut.xp.xmls1.nsg13_lv_pmos[sfl]
let mls1_sid = @n.xdut.xp.xmls1.nsg13_lv_pmos[sid]
let mls1_ef = @n.xdut.xp.xmls1.nsg13_lv_pmos[lp_ef]
print mls1_gm mls1_gmb mls1_gds mls1_sfl mls1_sid mls1_ef
let mls0_gm = @n.xdut.xp.xmls0.nsg13_lv_pmos[gm]
let mls0_gmb = @n.xdut.xp.xmls0.nsg13_lv_pmos[gmb]
let mls0_gds = @n.xdut.xp.xmls0.nsg13_lv_pmos[gds]
let mls0_sfl = @n.xdut.xp.xmls0.nsg13_lv_pmos[sfl]
let mls0_sid = @n.xdut.xp.xmls0.nsg13_lv_pmos[sid]
let mls0_ef = @n.xdut.xp.xmls0.nsg13_lv_pmos[lp_ef]
print mls0_gm mls0_gmb mls0_gds mls0_sfl mls0_sid mls0_ef
let m5_gm = @n.xdut.xp.xm5.nsg13_lv_nmos[gm]
print m5_gm

* ngspice reports an input source without an AC value as a failed convergence
alter @vref[acmag] = 1
noise v(outp_current) vref lin 1 10k 10k 1
print frequency onoise_spectrum
print onoise_n.xdut.xp.xm1.nsg13_lv_nmos onoise_n.xdut.xp.xm1s.nsg13_lv_nmos onoise_n.xdut.xp.xm3.nsg13_lv_nmos
print onoise_n.xdut.xp.xm5.nsg13_lv_nmos onoise_n.xdut.xp.xm6.nsg13_lv_nmos onoise_n.xdut.xp.xso.nsg13_lv_nmos
print onoise_n.xdut.xm4.nsg13_lv_nmos onoise_n.xdut.xm2.nsg13_lv_nmos onoise_n.xdut.xm2s.nsg13_lv_nmos
print onoise_n.xdut.xp.xmb.nsg13_lv_nmos onoise_n.xdut.xp.xmbs.nsg13_lv_nmos
print onoise_n.xdut.xp.xml.nsg13_lv_pmos onoise_n.xdut.xp.xmls2.nsg13_lv_pmos
print onoise_n.xdut.xp.xmls1.nsg13_lv_pmos onoise_n.xdut.xp.xmls0.nsg13_lv_pmos
print onoise_n.xdut.xmq.nsg13_lv_pmos onoise_n.xdut.xmqs2.nsg13_lv_pmos
print onoise_n.xdut.xmqs1.nsg13_lv_pmos onoise_n.xdut.xmqs0.nsg13_lv_pmos
print onoise_n.xdut.xm8.nsg13_lv_nmos onoise_n.xdut.xm8s.nsg13_lv_nmos
.endc
.end
