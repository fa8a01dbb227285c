set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root dac window.tcl]
namespace import tcltest::*

set window_cases [file join $root tests cases]
set window_limits {peak 1.6 edge 0.05}

# one corner's measurements from lists by code: ratio, cold peak, cold ratio, hot edge change, hot ratio
proc window_corner {ratios peaks colds edges hots} {
    set measurement [dict create]
    set code 0
    foreach ratio $ratios peak $peaks cold $colds edge $edges hot $hots {
        dict set measurement $code [dict create room_ratio $ratio cold_peak_ratio $peak cold_ratio $cold \
            hot_dq_per_ns_pct $edge hot_ratio $hot]
        incr code
    }
    return $measurement
}

proc window_pick {result keys} {
    lmap key $keys {
        set value [dict get $result {*}$key]
        if {[string is double -strict $value] && ![string is entier -strict $value]} {
            set value [format %.6f $value]
        }
        set value
    }
}

# rows of the locked limits

test window-limits {the peak and edge rows of the locked limits} -body {
    lofts::window::limits
} -result {peak 1.6 edge 0.05}

test window-limits-missing {a missing limits file fails} -body {
    lofts::window::read_limit [file join $window_cases no_such_limits.toml] peak_current pulse.peak_ratio
} -returnCodes error -match glob -result {window: cannot read limits from *}

test window-limits-garbled {a max that is not a number fails} -body {
    lofts::window::read_limit [file join $window_cases window_limits_garbled.toml] peak_current pulse.peak_ratio
} -returnCodes error -match glob -result {window: *:8: max of peak_current is not a number ('1.6.0')}

test window-limits-unread {a line of a row that cannot be read fails} -body {
    lofts::window::read_limit [file join $window_cases window_limits_unread.toml] peak_current pulse.peak_ratio
} -returnCodes error -match glob -result {window: *:3: cannot read 'figure: "pulse.peak_ratio"'}

test window-limits-no-max {a row without a max fails} -body {
    lofts::window::read_limit [file join $window_cases window_limits_no_max.toml] peak_current pulse.peak_ratio
} -returnCodes error -match glob -result {window: row peak_current of * has no max}

test window-limits-other-figure {a row that judges another figure fails} -body {
    lofts::window::read_limit [file join $window_cases window_limits_other_figure.toml] peak_current pulse.peak_ratio
} -returnCodes error -match glob -result {window: row peak_current of * does not judge pulse.peak_ratio}

test window-limits-no-row {limits without the row fail} -body {
    lofts::window::read_limit [file join $window_cases window_limits_no_max.toml] edge_charge_per_ns jitter.dq_per_ns_pct
} -returnCodes error -match glob -result {window: * has no row edge_charge_per_ns}

# codes from the trim bits

test window-codes {every code of the trim bits, one past the largest excluded} -body {
    set codes [lofts::window::codes]
    list [llength $codes] [lindex $codes 0] [lindex $codes end] [expr {[lindex $codes end] + 1 == (1 << $lofts::trim_bits)}]
} -result [list [expr {1 << $lofts::trim_bits}] 0 [expr {(1 << $lofts::trim_bits) - 1}] 1]

# job results

test window-collect {the results of a corner by code} -body {
    dict get [lofts::window::collect [file join $window_cases window] tt {0 1}] tt 1
} -result {room_ratio 0.296 cold_peak_ratio 1.58 cold_ratio 0.286 hot_dq_per_ns_pct 0.052 hot_ratio 0.317}

test window-collect-missing {a missing result fails} -body {
    lofts::window::collect [file join $window_cases window] {tt ss_bcs} {0 1}
} -returnCodes error -match glob -result {window: no result for ss_bcs code 1 in *}

test window-collect-garbled {a garbled figure fails} -body {
    lofts::window::collect [file join $window_cases window] sf {0 1}
} -returnCodes error -match glob -result {window: *code_1.txt:4: cold_peak_ratio is not a number ('1.6x')}

test window-result-no-figure {a result without one figure fails} -body {
    lofts::window::collect [file join $window_cases window] fs 0
} -returnCodes error -match glob -result {window: *code_0.txt has no hot_ratio}

test window-result-nan {a figure that is not finite fails} -body {
    lofts::window::collect [file join $window_cases window] ff_wcs 0
} -returnCodes error -match glob -result {window: *code_0.txt:6: hot_dq_per_ns_pct is not a number ('nan')}

test window-result-other-corner {a result of another corner fails} -body {
    lofts::window::collect [file join $window_cases window] ff_bcs 0
} -returnCodes error -match glob -result {window: *code_0.txt holds tt code 0, not ff_bcs code 0}

test window-result-twice {a figure given twice fails} -body {
    lofts::window::collect [file join $window_cases window] ss_wcs 0
} -returnCodes error -match glob -result {window: *code_0.txt:6: room_ratio given twice}

# boundaries, which the last point that misses sets

test window-boundary-between {the boundary is interpolated between the codes that straddle the limit} -body {
    window_pick [lofts::window::boundary {{0 0.28 1.70} {1 0.29 1.62} {2 0.30 1.58} {3 0.31 1.50}} 1.6] {state ratio codes}
} -result {between 0.295000 {1 2}}

test window-boundary-at-limit {a figure at the limit holds the row, so every code holds it} -body {
    window_pick [lofts::window::boundary {{0 0.28 1.6} {1 0.29 1.5}} 1.6] {state ratio codes}
} -result {every 0.280000 0}

test window-boundary-past-limit {a figure just past the limit at the first code moves the boundary off it} -body {
    window_pick [lofts::window::boundary {{0 0.28 1.6001} {1 0.29 1.5}} 1.6] {state ratio codes}
} -result {between 0.280010 {0 1}}

test window-boundary-edge-past {the edge figure just past its limit at the top code, walked from the top} -body {
    window_pick [lofts::window::boundary {{3 0.31 0.0501} {2 0.30 0.0401} {1 0.29 0.03} {0 0.28 0.02}} 0.05] {state ratio codes}
} -result {between 0.309900 {2 3}}

test window-boundary-none {a row that no code holds has no boundary and gives its least figure} -body {
    window_pick [lofts::window::boundary {{0 0.28 1.72} {1 0.29 1.65} {2 0.30 1.68}} 1.6] {state ratio least least_code}
} -result {none {} 1.650000 1}

test window-boundary-end {a row that the end code misses has no boundary though an inner code holds it} -body {
    window_pick [lofts::window::boundary {{0 0.28 1.72} {1 0.29 1.55} {2 0.30 1.61}} 1.6] {state ratio least least_code}
} -result {end {} 1.550000 1}

test window-boundary-last-miss {of two misses the later one sets the boundary} -body {
    window_pick [lofts::window::boundary {{0 0.28 1.7} {1 0.29 1.5} {2 0.30 1.7} {3 0.31 1.5}} 1.6] {state ratio codes}
} -result {between 0.305000 {2 3}}

# one corner's window

set window_base [window_corner {0.300 0.301 0.302 0.303} {1.61 1.59 1.50 1.40} {0.2995 0.3005 0.3015 0.3025} \
    {0.01 0.02 0.04 0.06} {0.3005 0.3015 0.3025 0.3035}]

test window-corner {boundaries, window, step and drift of one corner} -body {
    window_pick [lofts::window::corner_window $window_base $window_limits] \
        {{low ratio} {high ratio} window step step_codes drift span near wider}
} -result {0.300500 0.302500 0.002000 0.001000 {0 1} 0.000500 {0 1 2 3} 1 1}

test window-corner-inside {a drift just inside the window less one step leaves it wider} -body {
    dict set window_base 1 cold_ratio [expr {0.301 - 0.000999}]
    window_pick [lofts::window::corner_window $window_base $window_limits] {drift drift_code drift_label wider}
} -result {0.000999 1 cold 1}

test window-corner-past {a drift just past the window less one step leaves it no wider} -body {
    dict set window_base 1 cold_ratio [expr {0.301 - 0.001001}]
    window_pick [lofts::window::corner_window $window_base $window_limits] {drift drift_code drift_label wider}
} -result {0.001001 1 cold 0}

test window-corner-step-first {the largest step is picked when it comes first} -body {
    set measurement [window_corner {0.300 0.302 0.303 0.304} {1.5 1.5 1.5 1.5} {0.3 0.302 0.303 0.304} \
        {0.01 0.01 0.01 0.01} {0.3 0.302 0.303 0.304}]
    window_pick [lofts::window::corner_window $measurement $window_limits] {step step_codes}
} -result {0.002000 {0 1}}

test window-corner-step-last {the largest step is picked when it comes last} -body {
    set measurement [window_corner {0.300 0.301 0.302 0.304} {1.5 1.5 1.5 1.5} {0.3 0.301 0.302 0.304} \
        {0.01 0.01 0.01 0.01} {0.3 0.301 0.302 0.304}]
    window_pick [lofts::window::corner_window $measurement $window_limits] {step step_codes}
} -result {0.002000 {2 3}}

test window-corner-drift-cold {a larger cold drift is picked over a smaller hot one} -body {
    set measurement [window_corner {0.30 0.31} {1.5 1.5} {0.296 0.31} {0.01 0.01} {0.30 0.313}]
    window_pick [lofts::window::corner_window $measurement $window_limits] {drift drift_code drift_label}
} -result {0.004000 0 cold}

test window-corner-drift-hot {a larger hot drift is picked over a smaller cold one} -body {
    set measurement [window_corner {0.30 0.31} {1.5 1.5} {0.297 0.31} {0.01 0.01} {0.30 0.314}]
    window_pick [lofts::window::corner_window $measurement $window_limits] {drift drift_code drift_label}
} -result {0.004000 1 hot}

test window-corner-near {step and drift are taken near the window, not at far codes} -body {
    set measurement [window_corner {0.28 0.30 0.301 0.302 0.303 0.33} {1.8 1.7 1.59 1.5 1.5 1.5} \
        {0.25 0.30 0.301 0.302 0.303 0.36} {0.01 0.02 0.03 0.04 0.06 0.09} {0.31 0.30 0.301 0.3025 0.303 0.30}]
    window_pick [lofts::window::corner_window $measurement $window_limits] {span step step_codes drift drift_code near}
} -result {{1 2 3 4} 0.001000 {1 2} 0.000500 3 1}

test window-corner-no-window {a corner whose peak row no code holds takes step and drift over every code} -body {
    set measurement [window_corner {0.28 0.30 0.301} {1.8 1.7 1.65} {0.28 0.30 0.301} {0.01 0.02 0.03} {0.28 0.30 0.31}]
    set result [lofts::window::corner_window $measurement $window_limits]
    list {*}[window_pick $result {{low state} window span step drift near wider}] [lofts::window::describe_boundary [dict get $result low] peak]
} -result {none {} {0 1 2} 0.020000 0.009000 0 0 {no code holds the peak row, the least figure is 1.65 at code 2}}

test window-corner-empty {a corner whose boundaries cross has a negative window} -body {
    set measurement [window_corner {0.30 0.31 0.32} {1.7 1.65 1.5} {0.30 0.31 0.32} {0.04 0.06 0.07} {0.30 0.31 0.32}]
    window_pick [lofts::window::corner_window $measurement $window_limits] {{low ratio} {high ratio} window wider}
} -result {0.313333 0.305000 -0.008333 0}

test window-corner-flat {a ratio that does not grow with the code fails} -body {
    lofts::window::corner_window [window_corner {0.30 0.31 0.31} {1.5 1.5 1.5} {0.3 0.31 0.31} {0.01 0.01 0.01} {0.3 0.31 0.31}] $window_limits
} -returnCodes error -result {window: the ratio at room temperature does not grow from code 1 to code 2}

test window-corner-one-code {a corner of one code fails} -body {
    lofts::window::corner_window [window_corner 0.30 1.5 0.3 0.01 0.3] $window_limits
} -returnCodes error -result {window: a corner needs at least two codes}

# overlap of the corners

proc window_bounds {args} {
    set windows [dict create]
    foreach {name low high} $args {
        dict set windows $name [dict create low [dict create ratio $low] high [dict create ratio $high]]
    }
    return $windows
}

test window-overlap {the greatest low and the least high, with the target at the centre} -body {
    window_pick [lofts::window::overlap [window_bounds a 0.30 0.33 b 0.31 0.34 c 0.29 0.32]] \
        {low low_corner high high_corner overlap target below above}
} -result {0.310000 b 0.320000 c 0.010000 0.315000 0.005000 0.005000}

test window-overlap-reversed {the same corners in the reverse order give the same overlap} -body {
    window_pick [lofts::window::overlap [window_bounds c 0.29 0.32 b 0.31 0.34 a 0.30 0.33]] \
        {low low_corner high high_corner overlap target}
} -result {0.310000 b 0.320000 c 0.010000 0.315000}

test window-overlap-empty {an empty overlap is negative and has no target} -body {
    window_pick [lofts::window::overlap [window_bounds a 0.30 0.31 b 0.32 0.34]] {low low_corner high high_corner overlap target}
} -result {0.320000 b 0.310000 a -0.010000 {}}

test window-overlap-missing {a corner without a boundary leaves no overlap} -body {
    window_pick [lofts::window::overlap [window_bounds a 0.30 0.31 b {} 0.34]] {overlap target missing}
} -result {{} {} {{b low}}}

# the table

test window-table {the table names its generator first and ends with the target} -body {
    set measurements [lofts::window::collect [file join $window_cases window] tt {0 1}]
    set windows [dict create tt [lofts::window::corner_window [dict get $measurements tt] $window_limits]]
    set lines [lofts::window::table_lines $measurements $windows [lofts::window::overlap $windows] $window_limits]
    list [lindex $lines 0] [lindex $lines end]
} -result {{* written by dac/window.tcl (make window), do not edit by hand} {target 0.2953, margin 0.0002 below and 0.0002 above}}

test window-table-missing {a table whose overlap lacks a boundary still gives the others and says which is missing} -body {
    set measurements [lofts::window::collect [file join $window_cases window] tt {0 1}]
    set windows [dict create tt [lofts::window::corner_window [dict get $measurements tt] {peak 1.6 edge 0.03}]]
    lrange [lofts::window::table_lines $measurements $windows [lofts::window::overlap $windows] $window_limits] end-1 end
} -result {{low 0.2951 at tt} {no overlap, because these boundaries are missing: tt high}}
