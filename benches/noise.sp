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

* drain noise of the other units that reach OUTP, and the conductances and current of the M1 stack,
* which size the sources of the transient-noise cross-check
let m1_gm = @n.xdut.xp.xm1.nsg13_lv_nmos[gm]
let m1_gmb = @n.xdut.xp.xm1.nsg13_lv_nmos[gmb]
let m1_gds = @n.xdut.xp.xm1.nsg13_lv_nmos[gds]
let m1_ids = @n.xdut.xp.xm1.nsg13_lv_nmos[ids]
let m1_sfl = @n.xdut.xp.xm1.nsg13_lv_nmos[sfl]
let m1_sid = @n.xdut.xp.xm1.nsg13_lv_nmos[sid]
let m1_ef = @n.xdut.xp.xm1.nsg13_lv_nmos[lp_ef]
print m1_gm m1_gmb m1_gds m1_ids m1_sfl m1_sid m1_ef
let m1s_gm = @n.xdut.xp.xm1s.nsg13_lv_nmos[gm]
let m1s_gmb = @n.xdut.xp.xm1s.nsg13_lv_nmos[gmb]
let m1s_gds = @n.xdut.xp.xm1s.nsg13_lv_nmos[gds]
let m1s_sfl = @n.xdut.xp.xm1s.nsg13_lv_nmos[sfl]
let m1s_sid = @n.xdut.xp.xm1s.nsg13_lv_nmos[sid]
let m1s_ef = @n.xdut.xp.xm1s.nsg13_lv_nmos[lp_ef]
print m1s_gm m1s_gmb m1s_gds m1s_sfl m1s_sid m1s_ef
let m3_sfl = @n.xdut.xp.xm3.nsg13_lv_nmos[sfl]
let m3_sid = @n.xdut.xp.xm3.nsg13_lv_nmos[sid]
let m3_ef = @n.xdut.xp.xm3.nsg13_lv_nmos[lp_ef]
let m5_sfl = @n.xdut.xp.xm5.nsg13_lv_nmos[sfl]
let m5_sid = @n.xdut.xp.xm5.nsg13_lv_nmos[sid]
let m5_ef = @n.xdut.xp.xm5.nsg13_lv_nmos[lp_ef]
print m3_sfl m3_sid m3_ef m5_sfl m5_sid m5_ef
let m6_sfl = @n.xdut.xp.xm6.nsg13_lv_nmos[sfl]
let m6_sid = @n.xdut.xp.xm6.nsg13_lv_nmos[sid]
let m6_ef = @n.xdut.xp.xm6.nsg13_lv_nmos[lp_ef]
let so_sfl = @n.xdut.xp.xso.nsg13_lv_nmos[sfl]
let so_sid = @n.xdut.xp.xso.nsg13_lv_nmos[sid]
let so_ef = @n.xdut.xp.xso.nsg13_lv_nmos[lp_ef]
print m6_sfl m6_sid m6_ef so_sfl so_sid so_ef
let mb_sfl = @n.xdut.xp.xmb.nsg13_lv_nmos[sfl]
let mb_sid = @n.xdut.xp.xmb.nsg13_lv_nmos[sid]
let mb_ef = @n.xdut.xp.xmb.nsg13_lv_nmos[lp_ef]
let mbs_sfl = @n.xdut.xp.xmbs.nsg13_lv_nmos[sfl]
let mbs_sid = @n.xdut.xp.xmbs.nsg13_lv_nmos[sid]
let mbs_ef = @n.xdut.xp.xmbs.nsg13_lv_nmos[lp_ef]
print mb_sfl mb_sid mb_ef mbs_sfl mbs_sid mbs_ef
let m4_sfl = @n.xdut.xm4.nsg13_lv_nmos[sfl]
let m4_sid = @n.xdut.xm4.nsg13_lv_nmos[sid]
let m4_ef = @n.xdut.xm4.nsg13_lv_nmos[lp_ef]
let m2_sfl = @n.xdut.xm2.nsg13_lv_nmos[sfl]
let m2_sid = @n.xdut.xm2.nsg13_lv_nmos[sid]
let m2_ef = @n.xdut.xm2.nsg13_lv_nmos[lp_ef]
let m2s_sfl = @n.xdut.xm2s.nsg13_lv_nmos[sfl]
let m2s_sid = @n.xdut.xm2s.nsg13_lv_nmos[sid]
let m2s_ef = @n.xdut.xm2s.nsg13_lv_nmos[lp_ef]
print m4_sfl m4_sid m4_ef m2_sfl m2_sid m2_ef m2s_sfl m2s_sid m2s_ef
let mq_sfl = @n.xdut.xmq.nsg13_lv_pmos[sfl]
let mq_sid = @n.xdut.xmq.nsg13_lv_pmos[sid]
let mq_ef = @n.xdut.xmq.nsg13_lv_pmos[lp_ef]
let mqs2_sfl = @n.xdut.xmqs2.nsg13_lv_pmos[sfl]
let mqs2_sid = @n.xdut.xmqs2.nsg13_lv_pmos[sid]
let mqs2_ef = @n.xdut.xmqs2.nsg13_lv_pmos[lp_ef]
print mq_sfl mq_sid mq_ef mqs2_sfl mqs2_sid mqs2_ef
let mqs1_sfl = @n.xdut.xmqs1.nsg13_lv_pmos[sfl]
let mqs1_sid = @n.xdut.xmqs1.nsg13_lv_pmos[sid]
let mqs1_ef = @n.xdut.xmqs1.nsg13_lv_pmos[lp_ef]
let mqs0_sfl = @n.xdut.xmqs0.nsg13_lv_pmos[sfl]
let mqs0_sid = @n.xdut.xmqs0.nsg13_lv_pmos[sid]
let mqs0_ef = @n.xdut.xmqs0.nsg13_lv_pmos[lp_ef]
print mqs1_sfl mqs1_sid mqs1_ef mqs0_sfl mqs0_sid mqs0_ef
let m8_sfl = @n.xdut.xm8.nsg13_lv_nmos[sfl]
let m8_sid = @n.xdut.xm8.nsg13_lv_nmos[sid]
let m8_ef = @n.xdut.xm8.nsg13_lv_nmos[lp_ef]
let m8s_sfl = @n.xdut.xm8s.nsg13_lv_nmos[sfl]
let m8s_sid = @n.xdut.xm8s.nsg13_lv_nmos[sid]
let m8s_ef = @n.xdut.xm8s.nsg13_lv_nmos[lp_ef]
print m8_sfl m8_sid m8_ef m8s_sfl m8s_sid m8s_ef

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
