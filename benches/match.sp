Match bench, the DAC's common-centroid mirror and an interdigitated pair of its unit
.include $ROOT/dac/ssi_dac_params.spice
.csparam m1_units=m1_units m2_units=m2_units

VDD vdd 0 {vdd}

* mirror with Iref0 sunk into IREF and its outputs held at their levels in the DAC
* the row judges half P, and half N is printed beside it
IREF vdd iref 10u
VTOPP topp 0 0.75
VTOPN topn 0 0.75
VDRAINP drainp 0 0.6
VDRAINN drainn 0 0.6
XMIRROR iref mirror 0 topp a1p drainp topn a1n drainn lofts_mirror_dac

* pair with A diode-connected at the current of its units and B held at the same gate and drain voltage
IPAIR vdd da {m1_units*1u}
EPAIR copy 0 da 0 1
VPAIR copy db 0
XPAIR da db da 0 0 lofts_pair_n5

.control
op
let iref = 10e-6
let drawn = m1_units / m2_units
let mirror_p = -i(vtopp) / (drawn * iref)
let mirror_n = -i(vtopn) / (drawn * iref)
let pair_a = m1_units * 1e-6
let pair_b = i(vpair)
let mirror_pct = (mirror_p - 1) * 100
let mirror_n_pct = (mirror_n - 1) * 100
print mirror_pct mirror_n_pct
let pair_pct = (pair_b - pair_a) / ((pair_a + pair_b) / 2) * 100
print pair_pct
.endc
.end
