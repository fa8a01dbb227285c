params instances_params.spice

# a comment line between entries
small_pair {
    primitive interdigitated_pair
    ring p
    # a comment line inside an entry
    parameters {unit lofts_nfet_unit units 2}
}
