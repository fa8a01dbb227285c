params instances_params.spice

half_pair {
    primitive interdigitated_pair
    ring p
    parameters {unit lofts_nfet_unit units half_units}
}
