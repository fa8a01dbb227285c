params instances_params.spice

odd_pair {
    primitive interdigitated_pair
    ring p
    parameters {unit lofts_nfet_unit units 9}
}
