SSI DAC static plateau, S1 closed and the output steered to OUTP
.include supplies.spice

* phase 1 and the output switch held on
VPHI1 phi1 0 {vdd}
VPHI1B phi1b 0 0
VPHI2 phi2 0 0
VPHI2B phi2b 0 {vdd}
VDP dp 0 {vdd}
VDPB dpb 0 0
VDN dn 0 0
VDNB dnb 0 {vdd}

.control
op
let static_ua = -i(voutp) * 1e6
let charge_level = v(xdut.topp)
let source_vsd = v(vdd) - v(xdut.xp.source)
let source_vdsat = abs(@n.xdut.xp.xmc.nsg13_lv_pmos[vdss])
print static_ua charge_level source_vsd source_vdsat
.endc
.end
