params tests/cases/instances_params.spice

lofts_h3_0 {
    primitive interdigitated_pair
    ring p
    parameters {unit lofts_nfet_unit units 2}
}
