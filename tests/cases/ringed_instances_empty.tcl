params tests/cases/instances_params.spice
