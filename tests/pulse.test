set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require lofts
namespace import tcltest::*

set timing [lofts::bench_timing [file join $root benches timing.spice]]

# an ideal return-to-zero pulse of 10 uA over the measured phase 2, with 5 uA from VREF throughout
# repeated times make vertical steps
proc ideal_table {timing {current 10e-6}} {
    set start [dict get $timing phase_start]
    set end [dict get $timing phase_end]
    set times [list 0 $start $start $end $end [expr {[dict get $timing window_end] + 1e-9}]]
    set output [list 0 0 $current $current 0 0]
    return [dict create time $times iout $output ivdd {0 0 0 0 0 0} ivref {5e-6 5e-6 5e-6 5e-6 5e-6 5e-6} ivcm {0 0 0 0 0 0}]
}

proc rounded {figures} {
    dict map {name value} $figures {format %.4g $value}
}

# timing

test pulse-timing-window {the measured period is the last, a quarter period late} -body {
    lmap name {phase_start phase_end window_start window_end} {format %.6g [dict get $timing $name]}
} -result {9.76563e-07 1.17188e-06 8.78906e-07 1.26953e-06}

test pulse-timing-two-periods {two periods, one short of three, fail} -body {
    lofts::bench_timing [file join $root tests cases timing_two_periods.spice]
} -returnCodes error -match glob -result {*needs ts above 0 and a whole number of periods of at least 3}

test pulse-timing-no-ts {a timing file without ts fails} -body {
    lofts::bench_timing [file join $root tests cases timing_no_ts.spice]
} -returnCodes error -match glob -result {*gives no ts}

# pulse figures

test pulse-ideal {an ideal return-to-zero pulse has a peak ratio of 1 and its full current at the edge} -body {
    rounded [lofts::pulse_figures [ideal_table $timing] $timing]
} -result {peak_ratio 1 supply_ua 5 residual_pct 100 plateau_ua 10 charge_pc 1.953 edge_ua 10}

test pulse-negative {a pulse of negative charge fails} -body {
    lofts::pulse_figures [ideal_table $timing -10e-6] $timing
} -returnCodes error -match glob -result {lofts: the pulse charge * C is not positive}

test pulse-short-data {data that ends before the window fails} -body {
    set table [ideal_table $timing]
    dict set table time [lreplace [dict get $table time] end end [expr {[dict get $timing window_end] - 1e-9}]]
    lofts::pulse_figures $table $timing
} -returnCodes error -match glob -result {*lies outside the data*}

# the worse of the early and late edge

test pulse-edge-late-worse {a larger late change is picked} -body {
    rounded [lofts::edge_figures 1.998e-12 2.000e-12 2.003e-12 1e-9 3e-6]
} -result {dq_per_ns_pct 0.15 edge_dq_fc 3 edge_current_fc 3}

test pulse-edge-early-worse {a larger early change is picked} -body {
    rounded [lofts::edge_figures 1.997e-12 2.000e-12 2.002e-12 1e-9 3e-6]
} -result {dq_per_ns_pct 0.15 edge_dq_fc 3 edge_current_fc 3}

test pulse-edge-zero-shift {a zero shift fails} -body {
    lofts::edge_figures 1.997e-12 2.000e-12 2.002e-12 0 3e-6
} -returnCodes error -result {lofts: the edge shift 0 must be positive}

test pulse-edge-no-charge {a nominal charge of zero fails} -body {
    lofts::edge_figures 0 0 0 1e-9 3e-6
} -returnCodes error -result {lofts: the nominal pulse charge 0 is not positive}

test pulse-edge-garbled {a garbled charge fails} -body {
    lofts::edge_figures 1.997e-12 2.0OOe-12 2.002e-12 1e-9 3e-6
} -returnCodes error -result {lofts: nominal '2.0OOe-12' is not a number}

# the measurement scripts that follow the decks

proc write_table {folder file table names} {
    set handle [open [file join $folder $file] w]
    puts $handle "time [join $names]"
    foreach time [dict get $table time] index [lsearch -all [dict get $table time] *] {
        set row [list $time]
        foreach name $names {
            lappend row [lindex [dict get $table $name] $index]
        }
        puts $handle [join $row]
    }
    close $handle
}

proc run_post {script folder} {
    set env_before [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $::root benches $script] 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    return [list $status $output]
}

test pulse-post-ideal {the pulse script prints its figures} -setup {
    set folder [makeDirectory post_ideal]
    write_table $folder pulse.txt [ideal_table $timing] {iout ivdd ivref ivcm}
} -body {
    cd $root
    run_post pulse_post.tcl $folder
} -cleanup {
    removeDirectory post_ideal
} -result {0 {peak_ratio = 1
supply_ua = 5
residual_pct = 100
plateau_ua = 10
charge_pc = 1.95313
edge_ua = 10}}

test pulse-post-missing {the pulse script fails without its waveform} -setup {
    set folder [makeDirectory post_missing]
} -body {
    cd $root
    run_post pulse_post.tcl $folder
} -cleanup {
    removeDirectory post_missing
} -match glob -result {1 {pulse: lofts: cannot read waveform *}}

test pulse-post-garbled {the jitter script fails on a garbled waveform} -setup {
    set folder [makeDirectory post_garbled]
    foreach run {early nominal late} {
        file copy [file join $root tests cases table_garbled.txt] [file join $folder jitter_$run.txt]
    }
} -body {
    cd $root
    run_post jitter_post.tcl $folder
} -cleanup {
    removeDirectory post_garbled
} -match glob -result {1 {jitter: lofts: *'2.0000000Oe-06' is not a number*}}

test pulse-post-steering {the steering script prints both peak ratios} -setup {
    set folder [makeDirectory post_steering]
    write_table $folder steering_early.txt [ideal_table $timing] {iout ivdd ivref ivcm}
    write_table $folder steering_late.txt [ideal_table $timing 20e-6] {iout ivdd ivref ivcm}
} -body {
    cd $root
    run_post steering_post.tcl $folder
} -cleanup {
    removeDirectory post_steering
} -result {0 {peak_ratio_early = 1
peak_ratio_late = 1}}

test pulse-post-steering-missing {the steering script fails without its late run} -setup {
    set folder [makeDirectory post_steering_missing]
    write_table $folder steering_early.txt [ideal_table $timing] {iout ivdd ivref ivcm}
} -body {
    cd $root
    run_post steering_post.tcl $folder
} -cleanup {
    removeDirectory post_steering_missing
} -match glob -result {1 {steering: lofts: cannot read waveform *steering_late.txt*}}
