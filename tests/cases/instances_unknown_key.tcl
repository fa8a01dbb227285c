params instances_params.spice

small_pair {
    primitive interdigitated_pair
    ring p
    spacing 0.3
    parameters {unit lofts_nfet_unit units 2}
}
