params instances_params.spice

small_pair {
    primitive interdigitated_pair
    ring p
    parameters {unit lofts_nfet_unit units 2}
}

named_pair {
    primitive interdigitated_pair
    ring n
    parameters {unit lofts_pfet_unit units m1_units}
}
