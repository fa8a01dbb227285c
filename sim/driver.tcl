source [file join [file dirname [file dirname [file normalize [info script]]]] dac trim.tcl]

namespace eval lofts::driver {
    variable names {
        on_rise_ns off_fall_ns off_rise_ns on_fall_ns make_delay_ns break_delay_ns sense_peak_v
        make_crossing_v make_source_v make_threshold_v break_crossing_v break_source_v break_threshold_v
    }
    variable temperatures {-40 27 125}
}

# the figures that the driver deck printed, every one of them once
proc lofts::driver::figures {text} {
    variable names
    set figures [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $lines] == 0} {
            error "driver: no $name in the log"
        }
        if {[llength $lines] > 2} {
            error "driver: $name printed twice"
        }
        set value [lindex $lines 1]
        if {![lofts::finite_number $value]} {
            error "driver: $name '$value' is not a number"
        }
        dict set figures $name $value
    }

    # the gate that turns on must lie a threshold above the switch source where the gates cross
    dict set figures make_margin_v [expr {[dict get $figures make_crossing_v] - [dict get $figures make_source_v] - [dict get $figures make_threshold_v]}]
    dict set figures break_margin_v [expr {[dict get $figures break_crossing_v] - [dict get $figures break_source_v] - [dict get $figures break_threshold_v]}]
    return $figures
}

proc lofts::driver::run {name temperature} {
    set root $lofts::trim::root
    set corners [lofts::trim::read_corners [file join $root [dict get $lofts::trim::inputs limits]]]
    set inputs [dict replace $lofts::trim::inputs temperature $temperature]
    set folder [file join $root build driver ${name}_$temperature]
    file delete -force $folder
    file mkdir $folder
    set code [lofts::trim_code [file join $root dac trim_table.txt] $name]
    set run [lofts::write_bench_deck [file join $root sim driver.sp] [file join $folder driver.sp] \
        [lofts::trim::header [lofts::trim::find_corner $corners $name] $inputs] $code]
    return [figures [lofts::run_ngspice $run $folder driver.log 900]]
}

proc lofts::driver::main {} {
    variable temperatures
    set root $lofts::trim::root
    set corners [lofts::trim::read_corners [file join $root [dict get $lofts::trim::inputs limits]]]
    puts [format "%-8s %5s %7s %7s %7s %7s %7s %7s %7s %7s %7s %7s" corner temp on_rise off_fall off_rise on_fall \
        make_ns make_v make_mv break_v break_mv sense_v]
    foreach corner $corners {
        foreach temperature $temperatures {
            set name [dict get $corner name]
            set figures [run $name $temperature]
            puts [format "%-8s %5d %7.2f %7.2f %7.2f %7.2f %7.2f %7.3f %7.0f %7.3f %7.0f %7.3f" $name $temperature \
                [dict get $figures on_rise_ns] [dict get $figures off_fall_ns] \
                [dict get $figures off_rise_ns] [dict get $figures on_fall_ns] [dict get $figures make_delay_ns] \
                [dict get $figures make_crossing_v] [expr {[dict get $figures make_margin_v] * 1000}] \
                [dict get $figures break_crossing_v] [expr {[dict get $figures break_margin_v] * 1000}] \
                [dict get $figures sense_peak_v]]
            flush stdout
        }
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {lofts::driver::main} message]} {
        puts stderr $message
        exit 1
    }
}
