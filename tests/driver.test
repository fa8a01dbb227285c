set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sim driver.tcl]
namespace import tcltest::*

proc driver_log {args} {
    set values [dict create \
        on_rise_ns 0.86 off_fall_ns 1.06 off_rise_ns 0.84 on_fall_ns 1.05 make_delay_ns 2.5 break_delay_ns 2.6 sense_peak_v 1.2 \
        make_crossing_v 1.19 make_source_v 0.47 make_threshold_v 0.51 \
        break_crossing_v 1.19 break_source_v 0.60 break_threshold_v 0.52]
    foreach {name value} $args {
        if {$value eq "-"} {
            dict unset values $name
        } else {
            dict set values $name $value
        }
    }
    set lines {}
    dict for {name value} $values {
        lappend lines "$name = $value"
    }
    return [join $lines \n]
}

proc margins {figures} {
    lmap name {make_margin_v break_margin_v} {format %.3f [dict get $figures $name]}
}

test driver-margins {the margins are the crossing less the switch source and threshold} -body {
    margins [lofts::driver::figures [driver_log]]
} -result {0.210 0.070}

test driver-margin-short {a crossing 10 mV under the source plus a threshold gives -0.010} -body {
    margins [lofts::driver::figures [driver_log make_crossing_v 0.97 break_source_v 0.68]]
} -result {-0.010 -0.010}

test driver-meas-lines {the padded lines of meas are not taken for the printed figures} -body {
    margins [lofts::driver::figures "make_source_v      =  9.9e-01\n[driver_log]"]
} -result {0.210 0.070}

test driver-missing {a log without a figure fails} -body {
    lofts::driver::figures [driver_log break_threshold_v -]
} -returnCodes error -result {driver: no break_threshold_v in the log}

test driver-garbled {a garbled figure fails} -body {
    lofts::driver::figures [driver_log on_rise_ns 8.6l3e-01]
} -returnCodes error -result {driver: on_rise_ns '8.6l3e-01' is not a number}

test driver-twice {a figure printed twice fails} -body {
    lofts::driver::figures "[driver_log]\nmake_crossing_v = 1.0"
} -returnCodes error -result {driver: make_crossing_v printed twice}
