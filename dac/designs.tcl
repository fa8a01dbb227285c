# design points of node a1 that the design model maps, each as overrides of the committed parameter
# file. A point with size_capacitor 1 has its fixed MIM units chosen by the model, so that the middle
# trim code meets the trim target at tt and 27 C.

kept {
    about "the committed schematic, attempt 11: the booster of attempt 8, the pull-down of a1 and BOOST, and a clamp switch of 2 um"
    overrides {}
}

attempt_8 {
    about "the one-transistor booster of 2 uA with a clamp switch of 0.3 um, without the pull-down"
    overrides {pull_down 0 clamp_switch_w 0.3u c_units 37}
}

booster_for_noise {
    about "the booster and its bias chain at 5 uA, every device of the mirror four units high and the loads eight high"
    overrides {
        pull_down 0 size_capacitor 1 m2_units 10 m5p_units 20 m1_units 10 m7_units 4 m8_units 10 booster_units 10
        load_units 4 q_units 4
        heights {m1_units 4 m2_units 4 m5p_units 4 m7_units 4 m8_units 4 booster_units 4 load_units 8 q_units 8}
    }
}

lower_gm_id {
    about "no booster, the cascode M3 on IREF, M5, M2 and M1 at a lower gm/Id four units high, M3 and M4 four high"
    overrides {
        booster 0 pull_down 0 size_capacitor 1 m2_units 5 m5p_units 10 m1_units 5 m7_units 2 m3_units 10 m4_units 10
        m6_units 10 replica_units 6 charge_switch_w 1.5u
        heights {m1_units 4 m2_units 4 m5p_units 4 m7_units 4 m3_units 4 m4_units 4 replica_units 4}
    }
}

larger_c_and_i1 {
    about "attempt 8 with I1 of 7.5 uA, a charging source of 16 uA and the C that they need"
    overrides {pull_down 0 clamp_switch_w 0.3u size_capacitor 1 m1_units 15 charge_units 16}
}

trim_each_half {
    about "attempt 8 with a trim of each half at 27 C in steps of 1 %"
    overrides {pull_down 0 clamp_switch_w 0.3u c_units 37 half_trim_step 0.01}
}

lower_gm_id_pull_down {
    about "the lower gm/Id point with a pull-down of a1 at 80 % of the plateau"
    overrides {
        booster 0 size_capacitor 1 m2_units 5 m5p_units 10 m1_units 5 m7_units 2 m3_units 10 m4_units 10 m6_units 10
        replica_units 6 charge_switch_w 1.5u sense_units 4 sense_load_units 2 pull_down_fraction 0.8
        heights {m1_units 4 m2_units 4 m5p_units 4 m7_units 4 m3_units 4 m4_units 4 sense_units 4 replica_units 4 sense_load_units 4}
    }
}

booster_for_noise_pull_down {
    about "the booster sized for noise with the pull-down of a1"
    overrides {
        size_capacitor 1 m2_units 10 m5p_units 20 m1_units 10 m7_units 4 m8_units 10 booster_units 10 load_units 4
        q_units 4 sense_units 2 sense_load_units 1
        heights {m1_units 4 m2_units 4 m5p_units 4 m7_units 4 m8_units 4 booster_units 4 load_units 8 q_units 8 sense_units 4 sense_load_units 12}
    }
}
