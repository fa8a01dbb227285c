params instances_params.spice

other_pair {
    primitive interdigitated_pair
    ring p
    parameters {unit lofts_nfet_unit units m9_units}
}
