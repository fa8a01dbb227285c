params instances_params.spice

small_pair {
    primitive interdigitated_pair
    ring p
    parameters {unit lofts_nfet_unit units 2}
}

wrong_pair {
    primitive interdigitated_pair
    ring n
    parameters {unit lofts_nfet_unit units 2}
}
