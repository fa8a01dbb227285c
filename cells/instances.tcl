params dac/ssi_dac_params.spice

lofts_mirror_small {
    primitive cascode_mirror
    ring p
    parameters {
        unit lofts_nfet_unit
        rows 1 columns 4 cascode_rows 1 cascode_columns 4
        reference {mirror 2 cascode 2}
        branches {P {mirror 2 cascode 2 output 0}}
    }
}

# the tiled mirror puts every unit in parallel, while the DAC stacks M2 and M1 two units high, so
# this instance is not yet the DAC's mirror
lofts_mirror_dac {
    primitive cascode_mirror
    ring p
    parameters {
        unit lofts_nfet_unit
        rows 3 columns 17 cascode_rows 1 cascode_columns 21
        reference {mirror m2_units cascode m4_units}
        branches {
            P {mirror m1_units cascode m3_units output m5p_units}
            N {mirror m1_units cascode m3_units output m5n_units}
        }
    }
}

lofts_pair_n2 {
    primitive interdigitated_pair
    ring p
    parameters {unit lofts_nfet_unit units 2}
}

lofts_pair_n5 {
    primitive interdigitated_pair
    ring p
    parameters {unit lofts_nfet_unit units m1_units}
}

lofts_pair_p2 {
    primitive interdigitated_pair
    ring n
    parameters {unit lofts_pfet_unit units 2}
}

lofts_mim_4 {
    primitive mim_array
    ring p
    parameters {unit lofts_cmim_unit rows 2 columns 2 groups {BOT 4}}
}

# the 42 units of C and 15 trim units of a half fill three rows of 19
lofts_mim_dac {
    primitive mim_array
    ring p
    parameters {
        unit lofts_cmim_unit
        rows 3 columns 19
        groups {VSS c_units BOTTOM0 trim0_units BOTTOM1 trim1_units BOTTOM2 trim2_units BOTTOM3 trim3_units}
    }
}

lofts_mim_decouple {
    primitive mim_array
    ring p
    parameters {unit lofts_cmim_unit rows 4 columns 7 groups {VSS decouple_units}}
}

