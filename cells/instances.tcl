params dac/ssi_dac_params.spice

lofts_pair_n2 {
    primitive interdigitated_pair
    ring p
    parameters {unit lofts_nfet_unit units 2}
}

lofts_pair_n5 {
    primitive interdigitated_pair
    ring p
    parameters {unit lofts_nfet_unit units m1_units}
}

lofts_pair_p2 {
    primitive interdigitated_pair
    ring n
    parameters {unit lofts_pfet_unit units 2}
}
