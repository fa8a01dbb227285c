params instances_params.spice

small_pair {
    primitive interdigitated_pair
    ring deep
    parameters {unit lofts_nfet_unit units 2}
}
