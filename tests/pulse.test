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
} -result {peak_ratio 1 supply_ua 5 residual_pct 100 plateau_ua 10 charge_pc 1.953 edge_ua 10 start_ua 10 early_ua 10 glitch_ratio 1 clamp_pc -0.9766 droop_pct 0 plateau_end_ns 175.3}

test pulse-negative {a pulse of negative charge fails} -body {
    lofts::pulse_figures [ideal_table $timing -10e-6] $timing
} -returnCodes error -match glob -result {lofts: the pulse charge * C is not positive}

test pulse-short-data {data that ends before the window fails} -body {
    set table [ideal_table $timing]
    dict set table time [lreplace [dict get $table time] end end [expr {[dict get $timing window_end] - 1e-9}]]
    lofts::pulse_figures $table $timing
} -returnCodes error -match glob -result {*lies outside the data*}

# steering glitch and clamp charge

# a spike of the given height 2 ns into phase 2, 0.1 ns wide
proc spiked_table {timing height} {
    set table [ideal_table $timing]
    set start [dict get $timing phase_start]
    set times [dict get $table time]
    set output [dict get $table iout]
    dict set table time [linsert $times 3 [expr {$start + 1.9e-9}] [expr {$start + 2e-9}] [expr {$start + 2.1e-9}]]
    dict set table iout [linsert $output 3 10e-6 $height 10e-6]
    foreach name {ivdd ivref ivcm} {
        set values [dict get $table $name]
        dict set table $name [linsert $values 3 {*}[lrepeat 3 [lindex $values 0]]]
    }
    return $table
}

# the VREF current over 193.3125 ns of the last phase 1 before the measured phase 2, zero elsewhere
proc clamped_table {timing current} {
    set table [ideal_table $timing]
    set start [dict get $timing phase_start]
    set from [expr {$start - [dict get $timing ts] / 2.0 + 1e-9}]
    set to [expr {$start - 1e-9}]
    dict set table time [linsert [dict get $table time] 1 $from $from $to $to]
    dict set table iout [linsert [dict get $table iout] 1 0 0 0 0]
    foreach name {ivdd ivcm} {
        dict set table $name [linsert [dict get $table $name] 1 0 0 0 0]
    }
    dict set table ivref [list 0 0 $current $current 0 0 0 0 0 0]
    return $table
}

test pulse-glitch-past {a spike 3.1 % over the current that follows is read as 1.031} -body {
    format %.4g [dict get [lofts::pulse_figures [spiked_table $timing 10.31e-6] $timing] glitch_ratio]
} -result 1.031

test pulse-glitch-inside {a spike 2.9 % over the current that follows is read as 1.029} -body {
    format %.4g [dict get [lofts::pulse_figures [spiked_table $timing 10.29e-6] $timing] glitch_ratio]
} -result 1.029

test pulse-glitch-start {the currents 0.2 ns and 1 ns into phase 2 of a pulse that starts 0.5 ns late} -body {
    set table [ideal_table $timing]
    set start [dict get $timing phase_start]
    dict set table time [lreplace [dict get $table time] 1 2 [expr {$start + 0.5e-9}] [expr {$start + 0.5e-9}]]
    rounded [dict filter [lofts::pulse_figures $table $timing] key start_ua early_ua]
} -result {start_ua 0 early_ua 10}

test pulse-glitch-no-current {a pulse that has ended 10 ns into phase 2 fails} -body {
    set table [ideal_table $timing]
    set start [dict get $timing phase_start]
    dict set table time [lreplace [dict get $table time] 3 4 [expr {$start + 5e-9}] [expr {$start + 5e-9}]]
    lofts::pulse_figures $table $timing
} -returnCodes error -result {lofts: the current 0 A 10.0 ns into phase 2 is not positive}

test pulse-clamp-below {2.84 uA into VREF returns 0.549 pC, just under 0.55 pC} -body {
    format %.4g [dict get [lofts::pulse_figures [clamped_table $timing -2.84e-6] $timing] clamp_pc]
} -result 0.549

test pulse-clamp-above {2.851 uA into VREF returns 0.5511 pC, just over 0.55 pC} -body {
    format %.4g [dict get [lofts::pulse_figures [clamped_table $timing -2.851e-6] $timing] clamp_pc]
} -result 0.5511

test pulse-clamp-from-vref {current drawn from VREF gives a negative clamp charge} -body {
    format %.4g [dict get [lofts::pulse_figures [clamped_table $timing 2.84e-6] $timing] clamp_pc]
} -result -0.549

# plateau droop

# a pulse through the given points of ns into phase 2 and uA, ending in a 1 ns fall after the last
proc shaped_table {timing points} {
    set start [dict get $timing phase_start]
    set times [list 0 $start]
    set output [list 0 0]
    foreach {ns ua} $points {
        lappend times [expr {$start + $ns * 1e-9}]
        lappend output [expr {$ua * 1e-6}]
    }
    lappend times [expr {[lindex $times end] + 1e-9}] [expr {[dict get $timing window_end] + 1e-9}]
    lappend output 0 0
    set zeros [lrepeat [llength $times] 0]
    return [dict create time $times iout $output ivdd $zeros ivref $zeros ivcm $zeros]
}

proc droop {timing points} {
    format %.4g [dict get [lofts::pulse_figures [shaped_table $timing $points] $timing] droop_pct]
}

test pulse-droop-past {a plateau that sinks 2.01 % is read as 2.01} -body {
    droop $timing {0 10 20 10 40 9.799 140 9.799}
} -result 2.01

test pulse-droop-inside {a plateau that sinks 1.99 % is read as 1.99} -body {
    droop $timing {0 10 20 10 40 9.801 140 9.801}
} -result 1.99

test pulse-droop-dip-first {a dip of 2.5 % before a rise of 1.5 % is read as 2.5} -body {
    droop $timing {0 10 20 10 40 9.75 70 10.15 140 10.15}
} -result 2.5

test pulse-droop-rise-first {a rise of 2.5 % before a dip of 1.5 % is read as 2.5} -body {
    droop $timing {0 10 20 10 40 10.25 70 9.85 140 9.85}
} -result 2.5

test pulse-droop-knee {the last 20 ns before the fall reaches 90 % are left out} -body {
    set table [shaped_table $timing {0 10 100 10 140 0}]
    rounded [dict filter [lofts::pulse_figures $table $timing] key droop_pct plateau_end_ns]
} -result {droop_pct 0 plateau_end_ns 84}

test pulse-droop-no-fall {a pulse that never falls to 90 % fails} -body {
    lofts::pulse_figures [shaped_table $timing {0 10 20 10 300 9.5}] $timing
} -returnCodes error -match glob -result {lofts: the values stay at or above 9e-06 from *}

test pulse-droop-short {a pulse that falls to 90 % within 20 ns of the plateau start fails} -body {
    lofts::pulse_figures [shaped_table $timing {0 10 20 10 35 10}] $timing
} -returnCodes error -result {lofts: the current falls below 90 % of its value 20.0 ns into phase 2 within 20.0 ns}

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

# charge of the halves

# ideal pulses of the given currents into OUTP and OUTN over the measured phase 2, and a VREF
# current over the phase 1 before it
proc halves_table {timing current_p current_n {clamp -2.851e-6}} {
    set table [clamped_table $timing $clamp]
    set output [dict get $table iout]
    dict set table ioutp [lmap value $output {expr {$value * $current_p / 10e-6}}]
    dict set table ioutn [lmap value $output {expr {$value * $current_n / 10e-6}}]
    return $table
}

test pulse-halves-equal {equal halves give no difference} -body {
    rounded [lofts::halves_figures [halves_table $timing 10e-6 10e-6] $timing]
} -result {dq_pct 0 charge_p_pc 1.953 charge_n_pc 1.953 clamp_pc 0.5511}

test pulse-halves-p-larger {half P 1 % above half N gives +0.995 %} -body {
    format %.4g [dict get [lofts::halves_figures [halves_table $timing 10.1e-6 10e-6] $timing] dq_pct]
} -result 0.995

test pulse-halves-n-larger {half N 1 % above half P gives -0.995 %} -body {
    format %.4g [dict get [lofts::halves_figures [halves_table $timing 10e-6 10.1e-6] $timing] dq_pct]
} -result -0.995

test pulse-halves-clamp {2.84 uA into VREF returns 0.549 pC, just under 0.55 pC} -body {
    format %.4g [dict get [lofts::halves_figures [halves_table $timing 10e-6 10e-6 -2.84e-6] $timing] clamp_pc]
} -result 0.549

test pulse-halves-negative {a half with a negative charge fails} -body {
    lofts::halves_figures [halves_table $timing 10e-6 -10e-6] $timing
} -returnCodes error -match glob -result {lofts: the pulse charge -1.95e-12 C is not positive}

# Iref0 moved by the bias step

# pulses of 10 uA at the low bias and of the given current at the high, with the end of the high one
# moved by the given ns
proc bias_figures {timing high {end_ns 0} {step 0.01}} {
    set low [ideal_table $timing]
    set table [ideal_table $timing $high]
    set end [expr {[dict get $timing phase_end] + $end_ns * 1e-9}]
    dict set table time [lreplace [dict get $table time] 3 4 $end $end]
    rounded [lofts::bias_figures $low $table $step $timing]
}

test pulse-bias-fixed-width {a pulse whose width does not move changes its charge as its peak} -body {
    bias_figures $timing 10.2e-6
} -result {charge_to_peak 1 charge_sensitivity 0.9901 peak_sensitivity 0.9901 charge_pc 1.973}

# 10.2 uA for 192.5125 ns against 10 uA for 195.3125 ns is 1.96363 against 1.95313 pC, a change
# of 0.010505 over a sum of 3.91676 pC, or 0.2682 of the step of 0.01
test pulse-bias-cancelled {a pulse that shortens as its current rises keeps most of its charge} -body {
    bias_figures $timing 10.2e-6 -2.8
} -result {charge_to_peak 0.2708 charge_sensitivity 0.2681 peak_sensitivity 0.9901 charge_pc 1.958}

test pulse-bias-overcancelled {a charge that falls as the peak rises keeps its sense apart} -body {
    bias_figures $timing 10.2e-6 -4.8
} -result {charge_to_peak 0.2566 charge_sensitivity -0.254 peak_sensitivity 0.9901 charge_pc 1.948}

test pulse-bias-peak-falls {a peak that falls as Iref0 rises fails} -body {
    bias_figures $timing 9.8e-6
} -returnCodes error -match glob -result {lofts: the peak does not rise with Iref0 (1e-05 A at the low bias, 9.8e-06 A at the high)}

test pulse-bias-peak-still {a peak that does not move fails} -body {
    bias_figures $timing 10e-6 -1
} -returnCodes error -match glob -result {lofts: the peak does not rise with Iref0*}

test pulse-bias-peak-barely {a peak that rises by a thousandth of the step passes} -body {
    dict get [bias_figures $timing 10.0002e-6] peak_sensitivity
} -result 0.001

test pulse-bias-no-step {a bias step of zero fails} -body {
    bias_figures $timing 10.2e-6 0 0
} -returnCodes error -result {lofts: the bias step '0' must be a positive number}

# reports of the benches from the waveforms in a folder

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

test pulse-report-ideal {the pulse report of an ideal pulse} -setup {
    set folder [makeDirectory report_ideal]
    write_table $folder pulse.txt [ideal_table $timing] {iout ivdd ivref ivcm}
} -body {
    rounded [lofts::bench_report pulse $folder $timing]
} -cleanup {
    removeDirectory report_ideal
} -result {peak_ratio 1 supply_ua 5 residual_pct 100 plateau_ua 10 charge_pc 1.953 edge_ua 10 start_ua 10 early_ua 10 glitch_ratio 1 clamp_pc -0.9766 droop_pct 0 plateau_end_ns 175.3}

test pulse-report-no-vref {the pulse report fails on a waveform without the VREF current} -setup {
    set folder [makeDirectory report_no_vref]
    write_table $folder pulse.txt [ideal_table $timing] {iout ivdd ivcm}
} -body {
    lofts::bench_report pulse $folder $timing
} -cleanup {
    removeDirectory report_no_vref
} -returnCodes error -match glob -result {lofts: *pulse.txt has no column ivref}

test pulse-report-missing {the pulse report fails without its waveform} -setup {
    set folder [makeDirectory report_missing]
} -body {
    lofts::bench_report pulse $folder $timing
} -cleanup {
    removeDirectory report_missing
} -returnCodes error -match glob -result {lofts: cannot read waveform *pulse.txt}

test pulse-report-charge {the charge report of an ideal pulse} -setup {
    set folder [makeDirectory report_charge]
    write_table $folder charge.txt [ideal_table $timing] iout
} -body {
    rounded [lofts::bench_report charge $folder $timing]
} -cleanup {
    removeDirectory report_charge
} -result {charge_pc 1.953}

test pulse-report-charge-negative {the charge report fails on a pulse of negative charge} -setup {
    set folder [makeDirectory report_charge_negative]
    write_table $folder charge.txt [ideal_table $timing -10e-6] iout
} -body {
    lofts::bench_report charge $folder $timing
} -cleanup {
    removeDirectory report_charge_negative
} -returnCodes error -match glob -result {lofts: the pulse charge -1.95e-12 C is not positive}

test pulse-report-charge-missing {the charge report fails without its waveform} -setup {
    set folder [makeDirectory report_charge_missing]
} -body {
    lofts::bench_report charge $folder $timing
} -cleanup {
    removeDirectory report_charge_missing
} -returnCodes error -match glob -result {lofts: cannot read waveform *charge.txt}

test pulse-report-jitter {the jitter report of three ideal pulses, the late one longer} -setup {
    set folder [makeDirectory report_jitter]
    set table [ideal_table $timing]
    foreach run {early nominal} {
        write_table $folder jitter_$run.txt $table iout
    }
    set times [dict get $table time]
    set end [dict get $timing phase_end]
    dict set table time [lreplace $times 3 4 [expr {$end + 1e-9}] [expr {$end + 1e-9}]]
    write_table $folder jitter_late.txt $table iout
} -body {
    rounded [lofts::bench_report jitter $folder $timing]
} -cleanup {
    removeDirectory report_jitter
} -result {dq_per_ns_pct 0.512 edge_dq_fc 10 edge_current_fc 10}

test pulse-report-jitter-garbled {the jitter report fails on a garbled waveform} -setup {
    set folder [makeDirectory report_garbled]
    foreach run {early nominal late} {
        file copy [file join $root tests cases table_garbled.txt] [file join $folder jitter_$run.txt]
    }
} -body {
    lofts::bench_report jitter $folder $timing
} -cleanup {
    removeDirectory report_garbled
} -returnCodes error -match glob -result {*'2.0000000Oe-06' is not a finite number}

test pulse-report-steering {the steering report gives both peak ratios} -setup {
    set folder [makeDirectory report_steering]
    write_table $folder steering_early.txt [ideal_table $timing] {iout ivdd ivref ivcm}
    write_table $folder steering_late.txt [ideal_table $timing 20e-6] {iout ivdd ivref ivcm}
} -body {
    rounded [lofts::bench_report steering $folder $timing]
} -cleanup {
    removeDirectory report_steering
} -result {peak_ratio_early 1 peak_ratio_late 1}

test pulse-report-steering-missing {the steering report fails without its late run} -setup {
    set folder [makeDirectory report_steering_missing]
    write_table $folder steering_early.txt [ideal_table $timing] {iout ivdd ivref ivcm}
} -body {
    lofts::bench_report steering $folder $timing
} -cleanup {
    removeDirectory report_steering_missing
} -returnCodes error -match glob -result {lofts: cannot read waveform *steering_late.txt}

test pulse-report-halves {the halves report of two ideal pulses} -setup {
    set folder [makeDirectory report_halves]
    write_table $folder halves.txt [halves_table $timing 10.1e-6 10e-6] {ioutp ioutn ivref}
} -body {
    rounded [lofts::bench_report halves $folder $timing]
} -cleanup {
    removeDirectory report_halves
} -result {dq_pct 0.995 charge_p_pc 1.973 charge_n_pc 1.953 clamp_pc 0.5511}

test pulse-report-halves-no-n {the halves report fails on a waveform without the OUTN current} -setup {
    set folder [makeDirectory report_halves_no_n]
    write_table $folder halves.txt [halves_table $timing 10e-6 10e-6] {ioutp ivref}
} -body {
    lofts::bench_report halves $folder $timing
} -cleanup {
    removeDirectory report_halves_no_n
} -returnCodes error -match glob -result {lofts: *halves.txt has no column ioutn}

test pulse-report-bias {the bias report of two ideal pulses} -setup {
    set folder [makeDirectory report_bias]
    write_table $folder bias_low.txt [ideal_table $timing] iout
    write_table $folder bias_high.txt [ideal_table $timing 10.2e-6] iout
} -body {
    rounded [lofts::bench_report bias $folder $timing]
} -cleanup {
    removeDirectory report_bias
} -result {charge_to_peak 1 charge_sensitivity 0.9901 peak_sensitivity 0.9901 charge_pc 1.973}

test pulse-report-bias-garbled {the bias report fails on a garbled waveform} -setup {
    set folder [makeDirectory report_bias_garbled]
    write_table $folder bias_low.txt [ideal_table $timing] iout
    file copy [file join $root tests cases table_garbled.txt] [file join $folder bias_high.txt]
} -body {
    lofts::bench_report bias $folder $timing
} -cleanup {
    removeDirectory report_bias_garbled
} -returnCodes error -match glob -result {*'2.0000000Oe-06' is not a finite number}

test pulse-report-bias-missing {the bias report fails without its high run} -setup {
    set folder [makeDirectory report_bias_missing]
    write_table $folder bias_low.txt [ideal_table $timing] iout
} -body {
    lofts::bench_report bias $folder $timing
} -cleanup {
    removeDirectory report_bias_missing
} -returnCodes error -match glob -result {lofts: cannot read waveform *bias_high.txt}

test pulse-report-unknown {an unknown bench fails} -body {
    lofts::bench_report noise [temporaryDirectory] $timing
} -returnCodes error -result {lofts: no bench named noise}

# the command that signoff runs

proc run_bench {args} {
    cd $::root
    set status [catch {exec env {*}$args tclsh benches/run.tcl pulse 2>@1} output]
    return [list $status $output]
}

test pulse-run-no-folder {the bench command fails outside signoff} -body {
    run_bench -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_CORNER
} -match glob -result {1 {bench: SIGNOFF_DIR is not set*}}

test pulse-run-no-code {the bench command fails at a corner without a trim code} -setup {
    set folder [makeDirectory run_no_code]
} -body {
    run_bench SIGNOFF_DIR=$folder SIGNOFF_HEADER=$folder/header.spice SIGNOFF_NETLIST=$folder/cells.spice SIGNOFF_CORNER=nokit
} -cleanup {
    removeDirectory run_no_code
} -match glob -result {1 {bench: lofts: dac/trim_table.txt has no trim code for corner nokit*}}
