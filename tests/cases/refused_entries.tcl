pair_nfet_n_ring {
    primitive interdigitated_pair
    ring n
    parameters {unit lofts_nfet_unit units 2}
}

pair_pfet_p_ring {
    primitive interdigitated_pair
    ring p
    parameters {unit lofts_pfet_unit units 2}
}

mirror_n_ring {
    primitive cascode_mirror
    ring n
    parameters {
        unit lofts_nfet_unit
        rows 1 columns 4 cascode_rows 1 cascode_columns 4
        reference {mirror 2 cascode 2}
        branches {P {mirror 2 cascode 2 output 0}}
    }
}

mim_n_ring {
    primitive mim_array
    ring n
    parameters {unit lofts_cmim_unit rows 2 columns 2 groups {BOT 4}}
}

mim_uncentred {
    primitive mim_array
    ring p
    parameters {unit lofts_cmim_unit rows 2 columns 2 groups {A 1 B 2}}
}

mirror_three_branches {
    primitive cascode_mirror
    ring p
    parameters {
        unit lofts_nfet_unit
        rows 1 columns 8 cascode_rows 1 cascode_columns 8
        reference {mirror 2 cascode 2}
        branches {P {mirror 2 cascode 2 output 0} N {mirror 2 cascode 2 output 0} Q {mirror 2 cascode 2 output 0}}
    }
}

mim_twelve_nets {
    primitive mim_array
    ring p
    parameters {unit lofts_cmim_unit rows 5 columns 5 groups {A 2 B 2 C 2 D 2 E 2 F 2 G 2 H 2 I 2 J 2 K 2}}
}

mirror_odd_two_by_four {
    primitive cascode_mirror
    ring p
    parameters {
        unit lofts_nfet_unit
        rows 2 columns 4 cascode_rows 1 cascode_columns 4
        reference {mirror 3 cascode 2}
        branches {P {mirror 3 cascode 2 output 0}}
    }
}

mirror_pfet {
    primitive cascode_mirror
    ring n
    parameters {
        unit lofts_pfet_unit
        rows 1 columns 4 cascode_rows 1 cascode_columns 4
        reference {mirror 2 cascode 2}
        branches {P {mirror 2 cascode 2 output 0}}
    }
}

mim_split {
    primitive mim_array
    ring p
    parameters {unit lofts_cmim_unit rows 1 columns 5 groups {A 2}}
}

pair_odd {
    primitive interdigitated_pair
    ring p
    parameters {unit lofts_nfet_unit units 9}
}
