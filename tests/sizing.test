set sizing_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $sizing_root dac sizing.tcl]
namespace import tcltest::*

set sizing_cases [file join $sizing_root tests cases]
set sizing_scratch [file join $sizing_root build sizing tests]
file delete -force $sizing_scratch
file mkdir $sizing_scratch

proc sizing_inputs {args} {
    dict merge $lofts::sizing::inputs $args
}

proc sizing_log {folder name} {
    set handle [open [file join $folder $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc sizing_read {name} {
    sizing_log $::sizing_cases $name
}

proc sizing_ns {value} {
    format %.4f [expr {$value * 1e9}]
}

# hand calculation at Iref1 = 5 uA (k = 1 at Iref0 = 5 uA), a charging level of 0.8 V and a 40 ns margin
#   tsat per unit = 31 fF * ((0.8 - 0.3 - 0.125) + (0.125 - 0.025)) V / 5 uA = 2.945 ns
#   tsat of cch3 = 0.15 pF * (0.125 - 0.025) V / 5 uA = 3 ns
#   tlin per unit = 31 fF * (0.3 - 0.23) V / 5 uA = 0.434 ns
#   tlin of cg5, cgb and cch3 = (0.2 + 0.05 + 0.15) pF * 0.07 V / 5 uA = 5.6 ns
#   window = 390.625 ns / 2 - 40 ns = 155.3125 ns
#   units = floor((155.3125 - 3 - 5.6) / (2.945 + 0.434)) = floor(43.42) = 43, of which 8 are trim
#   tsat = 43 * 2.945 + 3 = 129.635 ns, tlin = 43 * 0.434 + 5.6 = 24.262 ns, together 153.897 ns
# so 43 units fit up to a margin of 195.3125 - 153.897 = 41.4155 ns,
# and 9 units (one fixed and 8 of trim) need 9 * 3.379 + 8.6 = 39.011 ns, a margin of at most 156.3015 ns
set sizing_hand {vchg 0.8 va1 0.3 vth5 0.23 vdsat3 0.125 vds3_deep 0.025 cg5 0.2e-12 cgb 0.05e-12 cch3 0.15e-12 c_unit 31e-15}

test sizing-hand-times {tsat and tlin of 43 units match the hand calculation} -body {
    set times [lofts::sizing::times $sizing_hand [sizing_inputs] 1 43]
    list [sizing_ns [dict get $times tsat]] [sizing_ns [dict get $times tlin]]
} -result {129.6350 24.2620}

test sizing-hand-units {the hand operating point chooses 43 units at mid-code} -body {
    lofts::sizing::choose_units $sizing_hand [sizing_inputs margin_ns 40] 1
} -result 43

test sizing-hand-k {k = 2 doubles Iref1 and halves both times} -body {
    set times [lofts::sizing::times $sizing_hand [sizing_inputs] 2 43]
    list [sizing_ns [dict get $times tsat]] [sizing_ns [dict get $times tlin]]
} -result {64.8175 12.1310}

test sizing-hand-vref {the fall starts from vchg, so VREF itself leaves the times alone} -body {
    set times [lofts::sizing::times $sizing_hand [sizing_inputs vref 1.1] 1 43]
    list [sizing_ns [dict get $times tsat]] [sizing_ns [dict get $times tlin]]
} -result {129.6350 24.2620}

test sizing-margin-inside {a margin just inside the limit keeps 43 units} -body {
    lofts::sizing::choose_units $sizing_hand [sizing_inputs margin_ns 41.41] 1
} -result 43

test sizing-margin-past {a margin just past the limit leaves the window one unit too small for 43} -body {
    lofts::sizing::choose_units $sizing_hand [sizing_inputs margin_ns 41.42] 1
} -result 42

test sizing-margin-least {a margin just inside the least window keeps one fixed unit} -body {
    lofts::sizing::choose_units $sizing_hand [sizing_inputs margin_ns 156.30] 1
} -result 9

test sizing-margin-none {a margin that no whole number of units fits fails} -body {
    lofts::sizing::choose_units $sizing_hand [sizing_inputs margin_ns 156.31] 1
} -returnCodes error -result {sizing: no whole number of MIM units fits the timing window, 9 units (one fixed and 8 of trim) need 39.01 ns and 39.00 ns are left before the margin}

test sizing-margin-phase {a margin longer than phase 2 fails} -body {
    lofts::sizing::choose_units $sizing_hand [sizing_inputs margin_ns 200] 1
} -returnCodes error -match glob -result {sizing: no whole number of MIM units fits the timing window, *}

# trim range and step against C at mid-code, 8 of 15 units switched in
test sizing-trim-widest {46 units give -17.4 % to +15.2 % in steps of 2.17 %} -body {
    set trim [lofts::sizing::check_trim 46 [sizing_inputs]]
    lmap name {low high step} {format %.2f [expr {[dict get $trim $name] * 100}]}
} -result {-17.39 15.22 2.17}

test sizing-trim-short {47 units reach only +14.9 %} -body {
    lofts::sizing::check_trim 47 [sizing_inputs]
} -returnCodes error -result {sizing: the trim units reach +14.89 % of C, short of +15 %}

test sizing-trim-short-low {47 units with the mid-code at 7 reach only -14.9 %} -body {
    lofts::sizing::check_trim 47 [sizing_inputs trim_code 7]
} -returnCodes error -result {sizing: the trim units reach -14.89 % of C, short of -15 %}

test sizing-trim-low-inside {46 units with the mid-code at 7 reach -15.2 % and +17.4 %} -body {
    set trim [lofts::sizing::check_trim 46 [sizing_inputs trim_code 7]]
    lmap name {low high} {format %.2f [expr {[dict get $trim $name] * 100}]}
} -result {-15.22 17.39}

test sizing-trim-finest {34 units give steps of 2.94 %} -body {
    format %.2f [expr {[dict get [lofts::sizing::check_trim 34 [sizing_inputs]] step] * 100}]
} -result 2.94

test sizing-trim-coarse {33 units give steps just over 3 %} -body {
    lofts::sizing::check_trim 33 [sizing_inputs]
} -returnCodes error -result {sizing: the trim step is 3.03 % of C, over 3 %}

test sizing-trim-not-binary {trim units that are not binary fail} -body {
    lofts::sizing::check_trim 40 [sizing_inputs trim_units {1 2 4 7}]
} -returnCodes error -result {sizing: the trim units {1 2 4 7} are not binary}

test sizing-trim-code {a trim code beyond four bits fails} -body {
    lofts::sizing::check_trim 40 [sizing_inputs trim_code 16]
} -returnCodes error -result {sizing: trim code 16 is outside 0 to 15}

# mirror units, as the schematic has them: Iref1 of 5 uA, a charging current of 11 uA and a booster load
# of 2 uA on MB of W/L 2. M1, M2, M7, M8 and MB are two units high, ML and MQ four.
set sizing_units {m1_units 10 m2_units 10 m3_units 5 m4_units 5 m5p_units 10 m5n_units 10 m6_units 5 m7_units 4
    p_units 2 charge_units 11 m8_units 4 m9_units 2 q_units 4 booster_units 4 booster_cascode_units 1 load_units 4}

test sizing-units-plain {the units of the schematic give k = 1, a 2:1 mirror and a charging current of 2.2 Iref0} -body {
    set mirror [lofts::sizing::check_units $sizing_units [sizing_inputs]]
    dict set mirror charge_ratio [format %.4f [dict get $mirror charge_ratio]]
} -result {k 1.0 mirror_ratio 2.0 m5_units 10 charge_ratio 2.2000}

test sizing-units-real {the parameter file of the schematic passes} -body {
    set params [lofts::sizing::read_params [file join $sizing_root dac ssi_dac_params.spice]]
    dict get [lofts::sizing::check_units $params [sizing_inputs]] k
} -result 1.0

test sizing-units-k {twenty units of M1 with twice the charging current give k = 2} -body {
    dict get [lofts::sizing::check_units [dict merge $sizing_units {m1_units 20 charge_units 22}] [sizing_inputs]] k
} -result 2.0

test sizing-units-halves-pn {more units of M5 in half P than in half N fail} -body {
    lofts::sizing::check_units [dict merge $sizing_units {m5p_units 20}] [sizing_inputs]
} -returnCodes error -result {sizing: M5 has 20 units in half P and 10 in half N, they must be equal}

test sizing-units-halves-np {more units of M5 in half N than in half P fail} -body {
    lofts::sizing::check_units [dict merge $sizing_units {m5n_units 20}] [sizing_inputs]
} -returnCodes error -result {sizing: M5 has 10 units in half P and 20 in half N, they must be equal}

test sizing-units-tens {M5 of eleven units fails} -body {
    lofts::sizing::check_units [dict merge $sizing_units {m5p_units 11 m5n_units 11 m2_units 11}] [sizing_inputs]
} -returnCodes error -result {sizing: M5 has 11 units, not a multiple of ten}

test sizing-units-plateau-high {a 2:1 mirror at Iref0 = 10 uA fails} -body {
    lofts::sizing::check_units $sizing_units [sizing_inputs iref0 10e-6]
} -returnCodes error -result {sizing: M5 of W/L 10 units over M2 of W/L 5 units gives a plateau of 20 uA at Iref0 = 10 uA, not 10 uA}

# M2 of twenty units two high has the W/L of M5
test sizing-units-plateau-low {a 1:1 mirror at Iref0 = 5 uA fails} -body {
    lofts::sizing::check_units [dict merge $sizing_units {m1_units 20 m2_units 20 m7_units 8}] [sizing_inputs]
} -returnCodes error -result {sizing: M5 of W/L 10 units over M2 of W/L 10 units gives a plateau of 5 uA at Iref0 = 5 uA, not 10 uA}

test sizing-units-plateau-bias {a 1:1 mirror at Iref0 = 10 uA gives the plateau} -body {
    dict get [lofts::sizing::check_units [dict merge $sizing_units {m1_units 20 m2_units 20 m7_units 8}] [sizing_inputs iref0 10e-6]] mirror_ratio
} -result 1.0

# ten units of M5 over ten of M2 would be the 2:1 mirror if M2 were one unit high
test sizing-units-stack-height {the unit counts of the schematic with M2 taken one unit high give a 1:1 mirror and fail} -body {
    set saved $lofts::sizing::stacks
    dict set lofts::sizing::stacks m2_units 1
    set code [catch {lofts::sizing::check_units $sizing_units [sizing_inputs]} message]
    set lofts::sizing::stacks $saved
    list $code $message
} -result {1 {sizing: M5 of W/L 10 units over M2 of W/L 10 units gives a plateau of 5 uA at Iref0 = 5 uA, not 10 uA}}

# a booster bias from M8 of W/L 20 into MQ of W/L 10, so that one unit of M8 is 5 % of the load
set sizing_fine [dict merge $sizing_units {m8_units 40 m9_units 20 q_units 40}]

test sizing-units-booster-equal {a booster load of 2 uA from M8 of W/L 20 into MQ of W/L 10 passes} -body {
    dict get [lofts::sizing::check_units $sizing_fine [sizing_inputs]] k
} -result 1.0

test sizing-units-booster-above {a booster load 5 % above the density of M2 fails} -body {
    lofts::sizing::check_units [dict merge $sizing_fine {m8_units 42}] [sizing_inputs]
} -returnCodes error -result {sizing: a booster load of 2.1 uA (M8, MQ and ML of W/L 21, 10 and 1 units) runs MB of W/L 2 units at 1.05 uA per unit and M2 at 1 uA per unit, so the booster would not hold a1 at the gate voltage of M2}

test sizing-units-booster-below {a booster load 5 % below the density of M2 fails} -body {
    lofts::sizing::check_units [dict merge $sizing_fine {m8_units 38}] [sizing_inputs]
} -returnCodes error -result {sizing: a booster load of 1.9 uA (M8, MQ and ML of W/L 19, 10 and 1 units) runs MB of W/L 2 units at 0.95 uA per unit and M2 at 1 uA per unit, so the booster would not hold a1 at the gate voltage of M2}

test sizing-units-booster-units {three units of MB two high on a 2 uA load fail} -body {
    lofts::sizing::check_units [dict merge $sizing_units {booster_units 3}] [sizing_inputs]
} -returnCodes error -result {sizing: a booster load of 2 uA (M8, MQ and ML of W/L 2, 1 and 1 units) runs MB of W/L 1.5 units at 1.333333 uA per unit and M2 at 1 uA per unit, so the booster would not hold a1 at the gate voltage of M2}

test sizing-units-booster-load {five units of ML four high on MQ of four fail} -body {
    lofts::sizing::check_units [dict merge $sizing_units {load_units 5}] [sizing_inputs]
} -returnCodes error -result {sizing: a booster load of 2.5 uA (M8, MQ and ML of W/L 2, 1 and 1.25 units) runs MB of W/L 2 units at 1.25 uA per unit and M2 at 1 uA per unit, so the booster would not hold a1 at the gate voltage of M2}

test sizing-units-bias-inside {Iref0 off by 0.5 ppm still gives the plateau} -body {
    dict get [lofts::sizing::check_units $sizing_units [sizing_inputs iref0 5.0000025e-6]] mirror_ratio
} -result 2.0

test sizing-units-bias-past {Iref0 off by 2 ppm fails} -body {
    lofts::sizing::check_units $sizing_units [sizing_inputs iref0 5.00001e-6]
} -returnCodes error -result {sizing: M5 of W/L 10 units over M2 of W/L 5 units gives a plateau of 10.00002 uA at Iref0 = 5.00001 uA, not 10 uA}

test sizing-units-bias-past-low {Iref0 low by 2 ppm fails} -body {
    lofts::sizing::check_units $sizing_units [sizing_inputs iref0 4.99999e-6]
} -returnCodes error -result {sizing: M5 of W/L 10 units over M2 of W/L 5 units gives a plateau of 9.99998 uA at Iref0 = 4.99999 uA, not 10 uA}

test sizing-units-missing {a parameter file without M2 fails} -body {
    lofts::sizing::check_units [dict remove $sizing_units m2_units] [sizing_inputs]
} -returnCodes error -result {sizing: no m2_units in the parameter file}

test sizing-units-charge-missing {a parameter file without MC fails} -body {
    lofts::sizing::check_units [dict remove $sizing_units charge_units] [sizing_inputs]
} -returnCodes error -result {sizing: no charge_units in the parameter file}

test sizing-units-booster-missing {a parameter file without MB fails} -body {
    lofts::sizing::check_units [dict remove $sizing_units booster_units] [sizing_inputs]
} -returnCodes error -result {sizing: no booster_units in the parameter file}

test sizing-units-load-missing {a parameter file without ML fails} -body {
    lofts::sizing::check_units [dict remove $sizing_units load_units] [sizing_inputs]
} -returnCodes error -result {sizing: no load_units in the parameter file}

test sizing-units-garbled {a unit count that is not a whole number fails} -body {
    lofts::sizing::check_units [dict merge $sizing_units {q_units 1.5}] [sizing_inputs]
} -returnCodes error -result {sizing: q_units = 1.5 in the parameter file is not a whole number of units}

# M7 of W/L 1 gives 1 uA into MP of ten units
test sizing-units-charge-above {a charging current of 5.1 uA over Iref1 = 5 uA passes} -body {
    format %.4f [dict get [lofts::sizing::check_units [dict merge $sizing_units {m7_units 2 p_units 10 charge_units 51}] [sizing_inputs]] charge_ratio]
} -result 1.0200

test sizing-units-charge-equal {a charging current equal to Iref1 fails} -body {
    lofts::sizing::check_units [dict merge $sizing_units {m7_units 2 p_units 10 charge_units 50}] [sizing_inputs]
} -returnCodes error -result {sizing: the charging current of 5 uA (M7 of W/L 1, MP of 10 and MC of 50 units) is not above Iref1 = 5 uA, so the clamp would carry nothing}

test sizing-units-charge-below {a charging current below Iref1 fails} -body {
    lofts::sizing::check_units [dict merge $sizing_units {charge_units 4}] [sizing_inputs]
} -returnCodes error -result {sizing: the charging current of 4 uA (M7 of W/L 2, MP of 2 and MC of 4 units) is not above Iref1 = 5 uA, so the clamp would carry nothing}

# cascode densities against M4, which carries Iref0 on five units. M6 and MBC carry twice that
# density in the schematic, so sizing-cascodes-real is a listed miss.
set sizing_cascoded [dict merge $sizing_units {m6_units 10 booster_cascode_units 2}]

test sizing-cascodes-real {the parameter file of the schematic holds every cascode at the density of M4} -body {
    lofts::sizing::check_cascodes [lofts::sizing::read_params [file join $sizing_root dac ssi_dac_params.spice]]
} -result {}

test sizing-cascodes-schematic {the unit counts of the schematic put M6 and MBC at twice the density of M4} -body {
    lofts::sizing::check_cascodes $sizing_units
} -returnCodes error -result {sizing: cascodes off the current density of M4, in times that density: M6 on M5 at 2, MBC on MB at 2}

test sizing-cascodes-equal {M6 of ten units and MBC of two pass} -body {
    lofts::sizing::check_cascodes $sizing_cascoded
} -result {}

test sizing-cascodes-m3 {M3 of twenty units fails} -body {
    lofts::sizing::check_cascodes [dict merge $sizing_cascoded {m3_units 20}]
} -returnCodes error -result {sizing: cascodes off the current density of M4, in times that density: M3 on M1 at 0.25}

test sizing-cascodes-m4-more {one unit of M4 more fails on every other cascode} -body {
    lofts::sizing::check_cascodes [dict merge $sizing_cascoded {m4_units 6}]
} -returnCodes error -result {sizing: cascodes off the current density of M4, in times that density: M3 on M1 at 1.2, M9 on M8 at 1.2, M6 on M5 at 1.2, MBC on MB at 1.2}

test sizing-cascodes-m4-fewer {one unit of M4 fewer fails on every other cascode} -body {
    lofts::sizing::check_cascodes [dict merge $sizing_cascoded {m4_units 4}]
} -returnCodes error -result {sizing: cascodes off the current density of M4, in times that density: M3 on M1 at 0.8, M9 on M8 at 0.8, M6 on M5 at 0.8, MBC on MB at 0.8}

test sizing-cascodes-m9-more {one unit of M9 more than M8 of W/L 20 needs fails} -body {
    lofts::sizing::check_cascodes [dict merge $sizing_cascoded {m8_units 40 m9_units 21}]
} -returnCodes error -result {sizing: cascodes off the current density of M4, in times that density: M9 on M8 at 0.9524}

test sizing-cascodes-m9-fewer {one unit of M9 fewer than M8 of W/L 20 needs fails} -body {
    lofts::sizing::check_cascodes [dict merge $sizing_cascoded {m8_units 40 m9_units 19}]
} -returnCodes error -result {sizing: cascodes off the current density of M4, in times that density: M9 on M8 at 1.053}

test sizing-cascodes-m9-equal {M9 of twenty units on M8 of W/L 20 passes} -body {
    lofts::sizing::check_cascodes [dict merge $sizing_cascoded {m8_units 40 m9_units 20}]
} -result {}

test sizing-cascodes-missing {a parameter file without M4 fails} -body {
    lofts::sizing::check_cascodes [dict remove $sizing_cascoded m4_units]
} -returnCodes error -result {sizing: no m4_units in the parameter file}

test sizing-cascodes-m6-missing {a parameter file without M6 fails} -body {
    lofts::sizing::check_cascodes [dict remove $sizing_cascoded m6_units]
} -returnCodes error -result {sizing: no m6_units in the parameter file}

test sizing-cascodes-garbled {a garbled count of MBC fails} -body {
    lofts::sizing::check_cascodes [dict merge $sizing_cascoded {booster_cascode_units two}]
} -returnCodes error -result {sizing: booster_cascode_units = two in the parameter file is not a whole number of units}

# stack heights of the sizing code against the netlists

test sizing-stacks-netlist {the schematic stacks its devices as the sizing code has them} -body {
    set heights [lofts::sizing::check_stacks [file join $sizing_root dac ssi_dac.spice]]
    lmap name {m2_units m1_units m7_units m8_units booster_units load_units q_units m5_units m6_units booster_cascode_units} {
        dict get $heights $name
    }
} -result {2 2 2 2 2 4 4 1 1 1}

test sizing-stacks-op {the op deck stacks its devices as the schematic} -body {
    set names {m1_units m2_units m8_units booster_units load_units q_units}
    set heights [lofts::sizing::check_stacks [file join $sizing_root dac sizing_op.sp] $names]
    lmap name [concat $names m5p_units m6_units] {dict get $heights $name}
} -result {2 2 2 2 4 4 1 1}

test sizing-stacks-short {M2 one unit high fails} -body {
    lofts::sizing::check_stacks [file join $sizing_cases sizing_stacks_short.spice] m2_units
} -returnCodes error -match glob -result {sizing: */sizing_stacks_short.spice stacks m2_units 1 high, the sizing code 2}

test sizing-stacks-tall {M2 three units high, on a continued line, fails} -body {
    lofts::sizing::check_stacks [file join $sizing_cases sizing_stacks_tall.spice] m2_units
} -returnCodes error -match glob -result {sizing: */sizing_stacks_tall.spice stacks m2_units 3 high, the sizing code 2}

test sizing-stacks-missing {a netlist without MQ fails} -body {
    lofts::sizing::check_stacks [file join $sizing_cases sizing_stacks_short.spice] q_units
} -returnCodes error -match glob -result {sizing: no device of */sizing_stacks_short.spice takes its m from q_units}

test sizing-stacks-uneven {M1 two high in one subcircuit and one in another fails} -body {
    lofts::sizing::netlist_stacks [file join $sizing_cases sizing_stacks_uneven.spice]
} -returnCodes error -match glob -result {sizing: m1_units sets stacks of 2 and 1 units in */sizing_stacks_uneven.spice}

test sizing-stacks-gate {a stack whose units have two gates fails} -body {
    lofts::sizing::netlist_stacks [file join $sizing_cases sizing_stacks_gate.spice]
} -returnCodes error -match glob -result {sizing: XM2 stands on XM2S in */sizing_stacks_gate.spice with another gate}

test sizing-stacks-garbled {a device line without its bulk fails} -body {
    lofts::sizing::netlist_stacks [file join $sizing_cases sizing_stacks_garbled.spice]
} -returnCodes error -match glob -result {sizing: unparsed device line in */sizing_stacks_garbled.spice: XM2S M2_SERIES MIRROR VSS sg13_lv_nmos *}

test sizing-stacks-count-garbled {a unit count that is not one name fails} -body {
    lofts::sizing::netlist_stacks [file join $sizing_cases sizing_stacks_count.spice]
} -returnCodes error -match glob -result {sizing: unparsed unit count in */sizing_stacks_count.spice: XM2 *}

test sizing-stacks-no-counts {a netlist without unit counts fails} -body {
    lofts::sizing::netlist_stacks [file join $sizing_cases sizing_bench_no_control.sp]
} -returnCodes error -match glob -result {sizing: no device of */sizing_bench_no_control.sp takes its m from a unit count}

test sizing-stacks-absent {a netlist that does not exist fails} -body {
    lofts::sizing::netlist_stacks [file join $sizing_cases sizing_nonetlist.spice]
} -returnCodes error -match glob -result {sizing: no netlist */sizing_nonetlist.spice}

# static supply split of the schematic, in uA
#   Iref0 5, PBIAS branch 2 from M7 of W/L 2, BOOST_BIAS branch 2, booster loads 2 and 2
#   charging sources 11 uA each for half a period, 5.5 and 5.5
#   M5 of half P 10 uA in phase 1, 5, and M5 of half N 10 uA all period, 10
#   total 39
proc sizing_supply {params inputs} {
    set split [lofts::sizing::supply_split $params $inputs]
    set currents [lmap current [dict values $split] {format %.2f [expr {$current * 1e6}]}]
    list [dict keys $split] $currents [format %.2f [expr {[tcl::mathop::+ {*}[dict values $split]] * 1e6}]]
}

test sizing-supply-schematic {the schematic draws 39 uA} -body {
    sizing_supply $sizing_units [sizing_inputs]
} -result {{iref0 pbias_branch boost_bias_branch booster_load_p booster_load_n charging_source_p charging_source_n m5_plateau_p m5_plateau_n} {5.00 2.00 2.00 2.00 2.00 5.50 5.50 5.00 10.00} 39.00}

# hand case with every part distinct, 1 uA per unit of W/L of M2 from Iref0 = 4 uA on M2 of W/L 4
#   PBIAS branch 3 from M7 of W/L 3, BOOST_BIAS branch 1 from M8 of W/L 1
#   booster loads 1 * 5 / 2 = 2.5 each from ML of W/L 5 and MQ of W/L 2
#   charging sources 3 * 6 / 2 = 9 uA each for half a period, 4.5 each
#   M5 of 8 units, 4 in phase 1 of half P and 8 all period in half N
#   total 4 + 3 + 1 + 2.5 + 2.5 + 4.5 + 4.5 + 4 + 8 = 34
set sizing_hand_split {m2_units 8 m7_units 6 p_units 2 charge_units 6 m8_units 2 q_units 8 load_units 20 m5p_units 8 m5n_units 8}

test sizing-supply-hand {a hand case with every part distinct draws 34 uA} -body {
    lindex [sizing_supply $sizing_hand_split [sizing_inputs iref0 4e-6]] 1
} -result {4.00 3.00 1.00 2.50 2.50 4.50 4.50 4.00 8.00}

test sizing-supply-hand-total {the hand case totals 34 uA} -body {
    lindex [sizing_supply $sizing_hand_split [sizing_inputs iref0 4e-6]] 2
} -result 34.00

test sizing-supply-halves {unequal M5 counts give each half its own part, in both orders} -body {
    set one [lofts::sizing::supply_split [dict merge $sizing_units {m5p_units 20}] [sizing_inputs]]
    set other [lofts::sizing::supply_split [dict merge $sizing_units {m5n_units 20}] [sizing_inputs]]
    lmap split [list $one $other] {
        lmap name {m5_plateau_p m5_plateau_n} {format %.2f [expr {[dict get $split $name] * 1e6}]}
    }
} -result {{10.00 10.00} {5.00 20.00}}

test sizing-supply-missing {a parameter file without the booster load fails} -body {
    lofts::sizing::supply_split [dict remove $sizing_units load_units] [sizing_inputs]
} -returnCodes error -result {sizing: no load_units in the parameter file}

test sizing-supply-garbled {a garbled count of MQ fails} -body {
    lofts::sizing::supply_split [dict merge $sizing_units {q_units one}] [sizing_inputs]
} -returnCodes error -result {sizing: q_units = one in the parameter file is not a whole number of units}

test sizing-supply-no-bias {inputs without Iref0 fail} -body {
    lofts::sizing::supply_split $sizing_units [dict remove [sizing_inputs] iref0]
} -returnCodes error -result {sizing: no iref0 in the inputs}

test sizing-supply-bias-garbled {a garbled Iref0 fails} -body {
    lofts::sizing::supply_split $sizing_units [sizing_inputs iref0 5uA]
} -returnCodes error -result {sizing: Iref0 = 5uA is not a positive current}

test sizing-supply-bias-zero {an Iref0 of 0 A fails} -body {
    lofts::sizing::supply_split $sizing_units [sizing_inputs iref0 0]
} -returnCodes error -result {sizing: Iref0 = 0 is not a positive current}

# device data from the op run
test sizing-op-good {a real op log gives all nine values} -body {
    set device [lofts::sizing::parse_values [sizing_read sizing_op_good.txt] $lofts::sizing::device_names good]
    lofts::sizing::check_device $device
    list [dict size $device] [dict get $device vchg] [dict get $device cgb] [dict get $device vds3_deep] [dict get $device c_unit]
} -result {9 0.7127941 4.060621e-14 0.03348408 3.1095e-14}

test sizing-op-vchg-missing {an op log without vchg fails} -body {
    lofts::sizing::parse_values [sizing_read sizing_op_vchg_missing.txt] $lofts::sizing::device_names missing
} -returnCodes error -result {sizing: no value of vchg in missing}

test sizing-op-vchg-garbled {an op log with a garbled vchg fails} -body {
    lofts::sizing::parse_values [sizing_read sizing_op_vchg_garbled.txt] $lofts::sizing::device_names garbled
} -returnCodes error -result {sizing: vchg = '7.127941e-01 V' in garbled is not a number}

test sizing-op-missing {an op log without cch3 fails} -body {
    lofts::sizing::parse_values [sizing_read sizing_op_missing.txt] $lofts::sizing::device_names missing
} -returnCodes error -result {sizing: no value of cch3 in missing}

test sizing-op-garbled {an op log with a garbled cch3 fails} -body {
    lofts::sizing::parse_values [sizing_read sizing_op_garbled.txt] $lofts::sizing::device_names garbled
} -returnCodes error -result {sizing: cch3 = '1.340276e-13x' in garbled is not a number}

test sizing-op-cgb-missing {an op log without cgb fails} -body {
    lofts::sizing::parse_values [sizing_read sizing_op_cgb_missing.txt] $lofts::sizing::device_names missing
} -returnCodes error -result {sizing: no value of cgb in missing}

test sizing-op-cgb-garbled {an op log with a garbled cgb fails} -body {
    lofts::sizing::parse_values [sizing_read sizing_op_cgb_garbled.txt] $lofts::sizing::device_names garbled
} -returnCodes error -result {sizing: cgb = '4.060621e-14 F' in garbled is not a number}

test sizing-op-deep-missing {an op log without vds3_deep fails} -body {
    lofts::sizing::parse_values [sizing_read sizing_op_deep_missing.txt] $lofts::sizing::device_names missing
} -returnCodes error -result {sizing: no value of vds3_deep in missing}

test sizing-op-deep-garbled {an op log with a garbled vds3_deep fails} -body {
    lofts::sizing::parse_values [sizing_read sizing_op_deep_garbled.txt] $lofts::sizing::device_names garbled
} -returnCodes error -result {sizing: vds3_deep = '3.348408e-02V' in garbled is not a number}

test sizing-op-nan {an op log with vth5 = nan fails} -body {
    lofts::sizing::parse_values [sizing_read sizing_op_nan.txt] $lofts::sizing::device_names nan
} -returnCodes error -result {sizing: vth5 = 'nan' in nan is not a number}

test sizing-op-twice {an op log that prints va1 twice fails} -body {
    lofts::sizing::parse_values [sizing_read sizing_op_twice.txt] $lofts::sizing::device_names twice
} -returnCodes error -result {sizing: va1 is printed 2 times in twice}

test sizing-op-empty {an empty op log fails} -body {
    lofts::sizing::parse_values {} $lofts::sizing::device_names empty
} -returnCodes error -result {sizing: no value of vchg in empty}

test sizing-device-missing {device data without c_unit fails} -body {
    lofts::sizing::times [dict remove $sizing_hand c_unit] [sizing_inputs] 1 43
} -returnCodes error -result {sizing: no c_unit in the device data}

test sizing-device-vchg-missing {device data without vchg fails} -body {
    lofts::sizing::times [dict remove $sizing_hand vchg] [sizing_inputs] 1 43
} -returnCodes error -result {sizing: no vchg in the device data}

test sizing-device-vchg-garbled {device data with a garbled vchg fails} -body {
    lofts::sizing::times [dict replace $sizing_hand vchg 0.8V] [sizing_inputs] 1 43
} -returnCodes error -result {sizing: vchg = '0.8V' in the device data is not a number}

test sizing-device-garbled {device data with a garbled vdsat3 fails} -body {
    lofts::sizing::times [dict replace $sizing_hand vdsat3 0.125V] [sizing_inputs] 1 43
} -returnCodes error -result {sizing: vdsat3 = '0.125V' in the device data is not a number}

test sizing-device-deep-missing {device data without vds3_deep fails} -body {
    lofts::sizing::times [dict remove $sizing_hand vds3_deep] [sizing_inputs] 1 43
} -returnCodes error -result {sizing: no vds3_deep in the device data}

test sizing-device-deep-garbled {device data with a garbled vds3_deep fails} -body {
    lofts::sizing::times [dict replace $sizing_hand vds3_deep 25mV] [sizing_inputs] 1 43
} -returnCodes error -result {sizing: vds3_deep = '25mV' in the device data is not a number}

test sizing-device-deep-zero {a deep triode drain voltage of 0 V fails} -body {
    lofts::sizing::times [dict replace $sizing_hand vds3_deep 0] [sizing_inputs] 1 43
} -returnCodes error -result {sizing: vds3_deep = 0 must be above 0}

test sizing-device-deep-least {a deep triode drain voltage of 1 uV gives the times} -body {
    set times [lofts::sizing::times [dict replace $sizing_hand vds3_deep 1e-6] [sizing_inputs] 1 43]
    list [sizing_ns [dict get $times tsat]] [sizing_ns [dict get $times tlin]]
} -result {137.0497 24.2620}

test sizing-device-deep-most {a deep triode drain voltage 1 mV under vdsat3 gives the times} -body {
    set times [lofts::sizing::times [dict replace $sizing_hand vds3_deep 0.124] [sizing_inputs] 1 43]
    list [sizing_ns [dict get $times tsat]] [sizing_ns [dict get $times tlin]]
} -result {100.2716 24.2620}

test sizing-device-deep-saturation {a deep triode drain voltage equal to vdsat3 fails} -body {
    lofts::sizing::times [dict replace $sizing_hand vds3_deep 0.125] [sizing_inputs] 1 43
} -returnCodes error -result {sizing: the deep triode drain voltage vds3_deep = 0.125 V of M3 is not below its saturation voltage vdsat3 = 0.125 V}

test sizing-device-threshold {a plateau gate voltage at the threshold of M5 fails} -body {
    lofts::sizing::times [dict replace $sizing_hand va1 0.23] [sizing_inputs] 1 43
} -returnCodes error -result {sizing: the plateau gate voltage va1 = 0.23 V is not above the threshold vth5 = 0.23 V of M5}

test sizing-device-negative {a negative gate capacitance of M5 fails} -body {
    lofts::sizing::times [dict replace $sizing_hand cg5 -1e-15] [sizing_inputs] 1 43
} -returnCodes error -result {sizing: cg5 = -1e-15 must not be below 0}

test sizing-device-cgb-missing {device data without cgb fails} -body {
    lofts::sizing::times [dict remove $sizing_hand cgb] [sizing_inputs] 1 43
} -returnCodes error -result {sizing: no cgb in the device data}

test sizing-device-cgb-negative {a negative gate capacitance of MB fails} -body {
    lofts::sizing::times [dict replace $sizing_hand cgb -1e-15] [sizing_inputs] 1 43
} -returnCodes error -result {sizing: cgb = -1e-15 must not be below 0}

test sizing-device-cgb-zero {no gate capacitance of MB leaves tlin of cg5 and cch3} -body {
    set times [lofts::sizing::times [dict replace $sizing_hand cgb 0] [sizing_inputs] 1 43]
    sizing_ns [dict get $times tlin]
} -result 23.5620

test sizing-device-unit {a MIM unit of 0 F fails} -body {
    lofts::sizing::times [dict replace $sizing_hand c_unit 0] [sizing_inputs] 1 43
} -returnCodes error -result {sizing: c_unit = 0 must be above 0}

test sizing-device-vchg-above {a charging level 1 mV above va1 + vdsat3 gives the times} -body {
    set times [lofts::sizing::times [dict replace $sizing_hand vchg 0.426] [sizing_inputs] 1 43]
    list [sizing_ns [dict get $times tsat]] [sizing_ns [dict get $times tlin]]
} -result {29.9266 24.2620}

test sizing-device-vchg-level {a charging level at va1 + vdsat3 fails} -body {
    lofts::sizing::times [dict replace $sizing_hand vchg 0.425] [sizing_inputs] 1 43
} -returnCodes error -result {sizing: the charging level vchg = 0.425 V is not above va1 + vdsat3 = 0.425 V}

test sizing-device-vchg-below {a charging level below va1 + vdsat3 fails} -body {
    lofts::sizing::times [dict replace $sizing_hand vchg 0.4] [sizing_inputs] 1 43
} -returnCodes error -result {sizing: the charging level vchg = 0.4 V is not above va1 + vdsat3 = 0.425 V}

test sizing-device-vchg-zero {a charging level of 0 V fails} -body {
    lofts::sizing::times [dict replace $sizing_hand vchg 0] [sizing_inputs] 1 43
} -returnCodes error -result {sizing: vchg = 0 must be above 0}

# parameter file
test sizing-params-real {the parameter file of the schematic reads} -body {
    set params [lofts::sizing::read_params [file join $sizing_root dac ssi_dac_params.spice]]
    lmap name {unit_w m5p_units trim3_units charge_units replica_units} {dict get $params $name}
} -result {2u 10 8 11 5}

test sizing-params-absent {a parameter file that does not exist fails} -body {
    lofts::sizing::read_params [file join $sizing_cases sizing_nofile.txt]
} -returnCodes error -match glob -result {sizing: no parameter file */sizing_nofile.txt}

test sizing-params-garbled {a line that is not a parameter fails} -body {
    lofts::sizing::read_params [file join $sizing_cases sizing_params_garbled.txt]
} -returnCodes error -match glob -result {sizing: unparsed line 3 in */sizing_params_garbled.txt: c_units=52}

test sizing-params-fraction {half a unit fails} -body {
    lofts::sizing::read_params [file join $sizing_cases sizing_params_fraction.txt]
} -returnCodes error -match glob -result {sizing: c_units = 52.5 in * is not a whole number of units}

test sizing-params-twice {a parameter set twice fails} -body {
    lofts::sizing::read_params [file join $sizing_cases sizing_params_twice.txt]
} -returnCodes error -match glob -result {sizing: parameter c_units set twice in */sizing_params_twice.txt}

test sizing-params-empty {a parameter file of comments alone fails} -body {
    lofts::sizing::read_params [file join $sizing_cases sizing_params_empty.txt]
} -returnCodes error -match glob -result {sizing: no parameters in */sizing_params_empty.txt}

test sizing-params-spaced {a parameter written with spaces around its sign fails} -body {
    lofts::sizing::read_params [file join $sizing_cases sizing_params_spaced.txt]
} -returnCodes error -match glob -result {sizing: unparsed item 'c_units' on line 2 in */sizing_params_spaced.txt}

test sizing-params-zero {no unit of C fails} -body {
    lofts::sizing::read_params [file join $sizing_cases sizing_params_zero.txt]
} -returnCodes error -match glob -result {sizing: c_units = 0 in * is not a whole number of units}

test sizing-params-one {one unit of C reads} -body {
    lofts::sizing::read_params [file join $sizing_cases sizing_params_one.txt]
} -result {c_units 1}

test sizing-params-write {rewriting keeps every name and sets the header and the new units} -body {
    set path [file join $sizing_scratch params.spice]
    file copy -force [file join $sizing_root dac ssi_dac_params.spice] $path
    set before [lofts::sizing::read_params $path]
    set after [lofts::sizing::write_params $path {c_units 38 trim0_units 1}]
    set handle [open $path r]
    set first [gets $handle]
    close $handle
    list $first [expr {[dict keys $before] eq [dict keys $after]}] [dict get $after c_units] \
        [dict get $after unit_w]
} -result {{* written by the sizing code (dac/sizing.tcl), do not edit by hand} 1 38 2u}

test sizing-params-unknown {rewriting a name the file lacks fails} -body {
    set path [file join $sizing_scratch params.spice]
    file copy -force [file join $sizing_root dac ssi_dac_params.spice] $path
    lofts::sizing::write_params $path {c_count 38}
} -returnCodes error -match glob -result {sizing: */params.spice has no parameter c_count}

test sizing-params-whole {rewriting with a fraction of a unit fails} -body {
    set path [file join $sizing_scratch params.spice]
    file copy -force [file join $sizing_root dac ssi_dac_params.spice] $path
    lofts::sizing::write_params $path {c_units 38.5}
} -returnCodes error -result {sizing: c_units = 38.5 is not a whole number of units}

# pulse deck and the ngspice runs
test sizing-deck-bench {the pulse deck keeps the bench, sets the mid-code and adds the crossings} -body {
    set deck [lofts::sizing::pulse_deck [file join $sizing_root benches pulse.sp] [sizing_inputs] $sizing_hand]
    list [regexp -line {^\.include /\S+/benches/timing.spice$} $deck] \
        [regexp -line {^\.include /\S+/benches/supplies.spice$} $deck] \
        [regexp -line {^\.param trim_bit0=0 trim_bit1=0 trim_bit2=0 trim_bit3=1$} $deck] \
        [regexp -line {^meas tran saturation_end when vds3=0.025 fall=1 td=\$&open$} $deck] \
        [regexp -line {^meas tran fall_end when v\(xdut.xp.a1\)=0.23 fall=1 td=\$&open$} $deck] \
        [regexp -line "^alter vref dc=[dict get [sizing_inputs] vref]\$" $deck]
} -result {1 1 1 1 1 1}

test sizing-deck-no-control {a bench without a control block fails} -body {
    lofts::sizing::pulse_deck [file join $sizing_cases sizing_bench_no_control.sp] [sizing_inputs] $sizing_hand
} -returnCodes error -match glob -result {sizing: */sizing_bench_no_control.sp must hold one control block with one tran}

test sizing-pulse-fake {a pulse log without tlin fails} -body {
    lofts::sizing::parse_values [sizing_read sizing_pulse_fake.txt] {tsat_simulated_ns tlin_simulated_ns} fake
} -returnCodes error -result {sizing: no value of tlin_simulated_ns in fake}

test sizing-pulse-negative {a pulse log with a negative tsat fails} -body {
    lofts::sizing::pulse_times [sizing_read sizing_pulse_negative.txt] negative
} -returnCodes error -result {sizing: tsat_simulated_ns = -123.4495 in negative is not a positive time}

test sizing-pulse-times {a pulse log with both times reads} -body {
    set text [string map {{= -1.234495e+02} {= 1.234495e+02}} [sizing_read sizing_pulse_negative.txt]]
    lofts::sizing::pulse_times $text positive
} -result {tsat_simulated_ns 123.4495 tlin_simulated_ns 30.226}

test sizing-deck-absent {a pulse bench that does not exist fails} -body {
    lofts::sizing::pulse_deck [file join $sizing_cases sizing_nobench.sp] [sizing_inputs] $sizing_hand
} -returnCodes error -match glob -result {sizing: no pulse bench */sizing_nobench.sp}

test sizing-run-no-deck {a deck that does not exist fails} -body {
    lofts::run_ngspice [file join $sizing_cases sizing_nodeck.sp] $sizing_scratch nodeck.log 10
} -returnCodes error -match glob -result {lofts: no ngspice deck */sizing_nodeck.sp}

test sizing-run-no-kit {a kit root without the kit fails} -body {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) /nokit
    catch {lofts::run_ngspice [file join $sizing_cases sizing_broken.sp] $sizing_scratch nokit.log 10} message
    if {$saved eq ""} {unset ::env(PDK_ROOT)} else {set ::env(PDK_ROOT) $saved}
    set message
} -result {lofts: no ngspice setup of the kit at /nokit/ihp-sg13g2/libs.tech/ngspice/.spiceinit}

test sizing-run-broken {needs ngspice, a deck that ngspice rejects fails} -body {
    lofts::run_ngspice [file join $sizing_cases sizing_broken.sp] $sizing_scratch broken.log 30
} -returnCodes error -match glob -result {lofts: ngspice failed with exit status 1 on */sizing_broken.sp, see */broken.log}

test sizing-run-slow {needs ngspice, a run over its time limit fails} -body {
    lofts::run_ngspice [file join $sizing_cases sizing_slow.sp] $sizing_scratch slow.log 1
} -returnCodes error -match glob -result {lofts: ngspice timed out after 1 s on */sizing_slow.sp, see */slow.log}

test sizing-run-error-line {needs ngspice, a run that ends normally after an error fails} -body {
    lofts::run_ngspice [file join $sizing_cases sizing_error_line.sp] $sizing_scratch error.log 30
} -returnCodes error -match glob -result {lofts: ngspice reported 'Error: RHS "v(nonode) * 2" invalid' on */sizing_error_line.sp, see */error.log}

test sizing-errors-start {an error at the start of a line is found} -body {
    lofts::ngspice_errors "Circuit: deck\nError: no such vector iout\nNo. of Data Rows : 0"
} -result {{Error: no such vector iout}}

test sizing-errors-after-progress {an error after a progress line and its carriage return is found} -body {
    lofts::ngspice_errors "Reference value :  1.23000e-07\rError: RHS \"-i(voutp)\" invalid\n"
} -result {{Error: RHS "-i(voutp)" invalid}}

test sizing-errors-after-digit {an error right after the last digit of a progress line is found} -body {
    lofts::ngspice_errors " Reference value :  1.26602e-06Error: pmos: no such variable.\n"
} -result {{Error: pmos: no such variable.}}

test sizing-errors-none {a log with warnings only gives no error} -body {
    lofts::ngspice_errors "Warning: Dynamic gmin stepping failed\nNo. of Data Rows : 1833\nErrors are counted: 0"
} -result {}

test sizing-run-op {needs ngspice, the op deck gives device data in the range of the kit} -body {
    set device [lofts::sizing::run_op [file join $sizing_scratch op] [sizing_inputs]]
    dict with device {}
    list [expr {$vchg > 0.7 && $vchg < 0.9}] [expr {$va1 > 0.2 && $va1 < 0.4}] [expr {$vth5 > 0.1 && $vth5 < $va1}] \
        [expr {$vdsat3 > 0.05 && $vdsat3 < 0.2}] [expr {$vds3_deep > 0.02 && $vds3_deep < 0.05}] \
        [expr {$cg5 > 1e-14 && $cg5 < 1e-12}] [expr {$cgb > 1e-15 && $cgb < $cg5}] [expr {$cch3 > 1e-14 && $cch3 < 1e-12}] \
        [expr {abs($c_unit - 31.1e-15) < 1e-15}]
} -result {1 1 1 1 1 1 1 1 1}

# MB is a stack of two with twice its units of gate area, the lower unit in triode, so its gate
# capacitance per unit of gate area lies between that of M5 in saturation and 3/2 of it. One unit of
# the stack alone, or both counted twice, falls outside.
test sizing-run-op-booster {needs ngspice, the booster holds a1 at the gate voltage of M2} -body {
    set folder [file join $sizing_scratch op_booster]
    set device [lofts::sizing::run_op $folder [sizing_inputs]]
    set mirror [lofts::sizing::parse_values [sizing_log $folder sizing_op.log] vmirror log]
    set params [lofts::sizing::read_params [file join $sizing_root dac ssi_dac_params.spice]]
    set area [expr {[lofts::sizing::height booster_units] * [dict get $params booster_units]}]
    set ratio [expr {[dict get $device cgb] / [dict get $device cg5] * [dict get $params m5p_units] / $area}]
    set offset [expr {[dict get $device va1] - [dict get $mirror vmirror]}]
    list [expr {abs($offset) < 2e-3 ? "held" : "a1 is $offset V off"}] [expr {$ratio >= 1 && $ratio <= 1.5 ? "scaled" : "ratio $ratio"}]
} -result {held scaled}

# the replica's source rises with VREF, and its gate a little more for the body effect
# the clamp's body effect and the drop of its switch make the level rise faster than VREF
test sizing-run-op-vref {needs ngspice, the charging level follows VREF} -body {
    set low [lofts::sizing::run_op [file join $sizing_scratch op_low] [sizing_inputs vref 0.35]]
    set high [lofts::sizing::run_op [file join $sizing_scratch op_high] [sizing_inputs vref 0.45]]
    set rise [expr {[dict get $high vchg] - [dict get $low vchg]}]
    expr {$rise > 0.1 && $rise < 0.2 ? "follows" : "rises by $rise V"}
} -result follows

test sizing-run-pulse {needs ngspice, the pulse run at the sizing's bias ends both times inside phase 2} -body {
    set device [lofts::sizing::run_op [file join $sizing_scratch op] [sizing_inputs]]
    set simulated [lofts::sizing::run_pulse [file join $sizing_scratch pulse] [sizing_inputs] $device]
    set sum [expr {[dict get $simulated tsat_simulated_ns] + [dict get $simulated tlin_simulated_ns]}]
    expr {$sum < 0.5e9 / [dict get [sizing_inputs] fs] ? "inside" : "ends $sum ns after phase 2 starts"}
} -result inside
