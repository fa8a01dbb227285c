SSI DAC transient noise of the static plateau of half P
.include ../benches/supplies.spice

* the set-up of the noise bench, phase 2 with the output switch held on and the top plates held at
* the charging level in place of C
VPHI1 phi1 0 0
VPHI1B phi1b 0 {vdd}
VPHI2 phi2 0 {vdd}
VPHI2B phi2b 0 0
VDP dp 0 {vdd}
VDPB dpb 0 0
VDN dn 0 0
VDNB dnb 0 {vdd}
VTOPP xdut.topp 0 {plateau_level}
VTOPN xdut.topn 0 {plateau_level}

* the measurement code gives the noise sources, which hold each value for noise_step, and the
* record of noise_samples steps
.options method=gear reltol=1e-4
.csparam step={noise_step}
.csparam stop={noise_samples*noise_step}
.control
set wr_singlescale
set wr_vecnames
tran $&step $&stop 0 $&step
let iout = -i(voutp)
wrdata plateau_noise.txt iout
.endc
.end
