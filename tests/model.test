set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root dac model.tcl]
namespace import tcltest::*

proc model_file {name text} {
    set path [file join [configure -tmpdir] $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# a row of worst figures and the limits it is judged by
proc model_result {edge peak noise halves droop supply area headroom {plateau 10.0}} {
    set row [dict create corner tt temp 27 edge $edge peak $peak noise_pa $noise halves $halves droop $droop \
        supply_ua $supply plateau_ua $plateau]
    dict create rows [list $row] area [dict create total $area] headroom [dict create charging $headroom] \
        ci_minutes 30 extracted_ci_minutes 60 c_units 40
}
set model_limits {edge 0.05 peak 1.6 noise_pa 6 halves 3 supply_ua 50 area 20000 droop 2}

test model-worst-orders {the worst of two unequal rows is found in both orders, greatest and least} -body {
    set low [dict create corner ss temp -40 noise_pa 4.0]
    set high [dict create corner ff temp 125 noise_pa 7.0]
    list [lofts::model::worst [list $low $high] noise_pa max] [lofts::model::worst [list $high $low] noise_pa max] \
        [lofts::model::worst [list $low $high] noise_pa min] [lofts::model::worst [list $high $low] noise_pa min]
} -result {{7.0 {ff 125 C}} {7.0 {ff 125 C}} {4.0 {ss -40 C}} {4.0 {ss -40 C}}}

test model-worst-empty {no rows fail} -body {
    lofts::model::worst {} noise_pa max
} -returnCodes error -result {model: no row holds noise_pa}

test model-summary-inside {a point just inside every limit misses nothing} -body {
    dict get [lofts::model::summary [model_result 0.0499 1.599 5.99 2.99 1.99 49.9 19999 0.001] $model_limits] misses
} -result {}

test model-summary-past {a point just past every limit misses every row} -body {
    dict get [lofts::model::summary [model_result 0.0501 1.601 6.01 3.01 2.01 50.1 20001 -0.001 10.51] $model_limits] misses
} -result {edge peak noise_pa halves droop supply_ua area plateau headroom}

test model-summary-plateau-low {a plateau just under 9.5 uA is a miss} -body {
    dict get [lofts::model::summary [model_result 0.01 1.5 5 2 1 40 10000 0.1 9.49] $model_limits] misses
} -result plateau

test model-interpolate {the curve is interpolated inside and held at its ends} -body {
    set curve {{0.0 0.0} {0.1 1.0} {0.2 3.0}}
    list [lofts::model::interpolate $curve -1] [format %.6f [lofts::model::interpolate $curve 0.15]] [lofts::model::interpolate $curve 1]
} -result {0.0 2.000000 3.0}

test model-log-missing {a figure that the deck did not print fails} -body {
    lofts::model::parse_log "m5_gm = 1e-4\n" devices.log {m5_gm m5_id}
} -returnCodes error -result {model: no m5_id in devices.log}

test model-log-garbled {a garbled figure fails} -body {
    lofts::model::parse_log "m5_gm = nan\n" devices.log m5_gm
} -returnCodes error -result {model: m5_gm = 'nan' in devices.log is not a number}

test model-log-twice {a figure printed twice fails} -body {
    lofts::model::parse_log "m5_gm = 1e-4\nm5_gm = 2e-4\n" devices.log m5_gm
} -returnCodes error -result {model: m5_gm printed twice in devices.log}

test model-curve-garbled {a garbled line of a curve fails} -body {
    lofts::model::read_curve [model_file curve.txt " v-sweep m5_current\n 0 1e-9\n 0.1 x\n"]
} -returnCodes error -match glob -result {model: unparsed line in *curve.txt:  0.1 x}

test model-curve-short {a curve of one point fails} -body {
    lofts::model::read_curve [model_file short.txt " v-sweep m5_current\n 0 1e-9\n"]
} -returnCodes error -match glob -result {model: the curve *short.txt has fewer than two points}

test model-curve-missing {a missing curve fails} -body {
    lofts::model::read_curve [file join [configure -tmpdir] nothing.txt]
} -returnCodes error -match glob -result {*nothing.txt*}

test model-point-topology {a topology flag other than 0 or 1 fails} -body {
    lofts::model::point {unit_w 2u unit_l 2u cascode_w 2u cascode_l 2u cap_w 4.5u cap_l 4.5u m2_units 10 m5p_units 10 m1_units 10} {booster yes}
} -returnCodes error -result {model: booster = yes is neither 0 nor 1}

test model-point-garbled {a size that is not a number fails} -body {
    lofts::model::point {unit_w 2u unit_l 2u cascode_w 2u cascode_l 2u cap_w 4.5u cap_l 4.5u m2_units 10 m5p_units 10 m1_units 10} {c_units 4x}
} -returnCodes error -result {model: c_units = '4x' is not a number}

test model-point-height {a stack height that is not a whole number fails} -body {
    lofts::model::point {unit_w 2u unit_l 2u cascode_w 2u cascode_l 2u cap_w 4.5u cap_l 4.5u m2_units 10 m5p_units 10 m1_units 10} {heights {m5p_units 1.5}}
} -returnCodes error -result {model: the stack height 1.5 of m5p_units is not a whole number of units}

test model-designs-garbled {a design without overrides fails} -body {
    lofts::model::read_designs [model_file designs.tcl "one {about \"a point\"}\n"]
} -returnCodes error -match glob -result {model: design one of *designs.tcl has no about and overrides}

test model-netlist-count {the flattened count takes every unit of every subcircuit} -body {
    set path [model_file count.spice ".subckt inner A B\nX1 A B B B sg13_lv_nmos w=1u l=1u\nX2 A B cap_cmim w=1u l=1u\n.ends\n.subckt outer A B\nXa A B inner\nXb A B inner\nX3 A B A B sg13_lv_pmos w=1u l=1u\n.ends\n"]
    lofts::model::netlist_devices $path outer
} -result 5

test model-netlist-unknown {a device of an unknown model fails} -body {
    set path [model_file unknown.spice ".subckt outer A B\nX1 A B A B nokit_nmos w=1u l=1u\n.ends\n"]
    lofts::model::netlist_devices $path outer
} -returnCodes error -match glob -result {model: no model or subcircuit nokit_nmos in *unknown.spice}

# a trim of each half leaves the quantisation of its step, 3 root 2 times step over root 12, when
# no device changes its share with temperature
test model-trimmed-step {a trim of 1 % steps leaves 1.22 % from its step alone} -body {
    set rows {M5 {per_mv 0.5 sigma_mv 1.0 pct 0.5}}
    format %.3f [lofts::model::trimmed_figure 0.01 $rows $rows]
} -result 1.225

# a straight turn-off curve and a flat M1, so the pulse can be followed by hand: the knee comes at
# C times the swing over I1, and a pull-down at half the plateau cuts the fall
proc model_line_data {} {
    set curve5 {}
    for {set step 0} {$step <= 40} {incr step} {
        set gate [expr {0.3 + $step * 0.005}]
        lappend curve5 [list $gate [expr {max(0.0, ($gate - 0.3) / 0.2 * 10e-6)}]]
    }
    dict create curve5 $curve5 curve1 {{0.0 5e-6} {1.0 5e-6}} vmirror 0.5
}
set model_nodes {fraction 0 a1 0.5 ca1 0.0 vchg 0.9 i1 5e-6 vdsat3 0.1 ctop 1.5e-12 plateau 10e-6}

test model-pulse-knee {the knee lies at C times the swing over I1} -body {
    set point {pull_down 0}
    format %.1f [expr {[dict get [lofts::model::pulse $point [model_line_data] $model_nodes] knee] * 1e9}]
} -result 90.0

test model-pulse-pull-down {a pull-down at half the plateau removes the current long before the phase end} -body {
    set shape [lofts::model::pulse {pull_down 1} [model_line_data] [dict replace $model_nodes fraction 0.5]]
    list [format %.1f [expr {[dict get $shape tripped] * 1e9}]] [dict get $shape end_current]
} -result {120.0 0.0}

test model-pulse-no-swing {a charging level under a1 and the saturation voltage of M3 fails} -body {
    lofts::model::pulse {pull_down 0} [model_line_data] [dict replace $model_nodes vchg 0.55]
} -returnCodes error -result {model: the charging level 0.550 V is not above a1 plus the saturation voltage of M3, 0.600 V}

test model-nearest-orders {the least of two unequal distances is chosen in both orders} -body {
    list [lofts::model::nearest {a b} {dict get {a 0.2 b 0.1}}] [lofts::model::nearest {b a} {dict get {a 0.2 b 0.1}}]
} -result {b b}

# the area of one laid-out array against the model's tile times the units that the model charges
# for it, which a factor of 2 in the tile would move far past 25 %
test model-area-decouple {the model's area of a decoupling array lies within 25 % of lofts_mim_decouple} -body {
    set params [lofts::sizing::read_params [file join $root dac ssi_dac_params.spice]]
    lassign [lofts::mag_bbox [file join $root build mag lofts_mim_decouple.mag]] left bottom right top
    set drawn [expr {($right - $left) * ($top - $bottom)}]
    set predicted [expr {[dict get $params decouple_units] * [dict get $lofts::model::tiles mim_unit]}]
    set ratio [expr {$predicted / $drawn}]
    expr {abs($ratio - 1) < 0.25 ? "within" : "off by ratio $ratio"}
} -result within
