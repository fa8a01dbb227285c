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
let mb_gm = @n.xdut.xp.xmb.nsg13_lv_nmos[gm]
let ml_sfl = @n.xdut.xp.xml.nsg13_lv_pmos[sfl]
let ml_sid = @n.xdut.xp.xml.nsg13_lv_pmos[sid]
let ml_ef = @n.xdut.xp.xml.nsg13_lv_pmos[lp_ef]
let m5_gm = @n.xdut.xp.xm5.nsg13_lv_nmos[gm]
print mb_gm ml_sfl ml_sid ml_ef m5_gm

* ngspice reports an input source without an AC value as a failed convergence
alter @vref[acmag] = 1
noise v(outp_current) vref lin 1 10k 10k 1
print frequency onoise_spectrum
print onoise_n.xdut.xp.xm1.nsg13_lv_nmos onoise_n.xdut.xp.xm3.nsg13_lv_nmos onoise_n.xdut.xp.xm5.nsg13_lv_nmos
print onoise_n.xdut.xm4.nsg13_lv_nmos onoise_n.xdut.xm2.nsg13_lv_nmos onoise_n.xdut.xp.xso.nsg13_lv_nmos
print onoise_n.xdut.xp.xmb.nsg13_lv_nmos onoise_n.xdut.xp.xml.nsg13_lv_pmos onoise_n.xdut.xmq.nsg13_lv_pmos
print onoise_n.xdut.xm8.nsg13_lv_nmos onoise_n.xdut.xp.xm6.nsg13_lv_nmos
.endc
.end
