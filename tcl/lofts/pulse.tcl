namespace eval lofts {
    variable plateau_from 20e-9
    variable plateau_to 60e-9

    # the steering drivers switch within the first few ns of phase 2, and the glitch is taken
    # against the current just after they have settled
    variable glitch_to 8e-9
    variable glitch_reference 10e-9

    # the plateau is judged from 20 ns until 20 ns before the current falls below 90 % of its
    # value at 20 ns, which leaves out the knee of the fall
    variable fall_level 0.9
    variable fall_margin 20e-9
}

# clock timing of the DAC benches, and the measured period: the last one, a quarter period late
proc lofts::bench_timing {path} {
    set params [lofts::read_params $path]
    foreach name {ts edge nonoverlap periods} {
        if {![dict exists $params $name]} {
            error "lofts: $path gives no $name"
        }
    }
    set ts [dict get $params ts]
    set periods [dict get $params periods]
    if {$ts <= 0 || $periods < 3 || $periods != int($periods)} {
        error "lofts: $path needs ts above 0 and a whole number of periods of at least 3"
    }
    dict set params phase_start [expr {($periods - 0.5) * $ts}]
    dict set params phase_end [expr {$periods * $ts}]
    dict set params window_start [expr {($periods - 0.75) * $ts}]
    dict set params window_end [expr {($periods + 0.25) * $ts}]
    return $params
}

proc lofts::pulse_figures {table timing} {
    variable plateau_from
    variable plateau_to
    variable glitch_to
    variable glitch_reference
    variable fall_level
    variable fall_margin
    set times [dict get $table time]
    set output [dict get $table iout]
    set from [dict get $timing window_start]
    set to [dict get $timing window_end]
    set ts [dict get $timing ts]

    set charge [lofts::pulse_charge $times $output $timing]
    set peak [lofts::maximum $times $output $from $to]
    set edge_time [expr {[dict get $timing phase_end] - [dict get $timing edge]}]
    set edge_current [lofts::value_at $times $output $edge_time]
    set start [dict get $timing phase_start]
    set plateau [lofts::average $times $output [expr {$start + $plateau_from}] [expr {$start + $plateau_to}]]

    # steering glitch
    set start_current [lofts::value_at $times $output [expr {$start + 0.2e-9}]]
    set early_current [lofts::value_at $times $output [expr {$start + 1e-9}]]
    set reference [lofts::value_at $times $output [expr {$start + $glitch_reference}]]
    if {$reference <= 0} {
        error "lofts: the current [format %.3g $reference] A [expr {$glitch_reference * 1e9}] ns into phase 2 is not positive"
    }
    set glitch [lofts::maximum $times $output $start [expr {$start + $glitch_to}]]

    # plateau droop, the greatest move either way from the current 20 ns into phase 2
    set plateau_start [expr {$start + $plateau_from}]
    set level [lofts::value_at $times $output $plateau_start]
    if {$level <= 0} {
        error "lofts: the current [format %.3g $level] A [expr {$plateau_from * 1e9}] ns into phase 2 is not positive"
    }
    set fall [lofts::first_below $times $output $plateau_start $to [expr {$fall_level * $level}]]
    set plateau_end [expr {$fall - $fall_margin}]
    if {$plateau_end <= $plateau_start} {
        error "lofts: the current falls below [expr {round($fall_level * 100)}] % of its value [expr {$plateau_from * 1e9}] ns into phase 2 within [expr {$fall_margin * 1e9}] ns"
    }
    set move [expr {max([lofts::maximum $times $output $plateau_start $plateau_end] - $level, \
        $level - [lofts::minimum $times $output $plateau_start $plateau_end])}]

    set clamp [lofts::clamp_charge $times [dict get $table ivref] $timing]

    set supply 0.0
    foreach name {ivdd ivref ivcm} {
        set supply [expr {$supply + abs([lofts::average $times [dict get $table $name] $from $to])}]
    }

    return [dict create \
        peak_ratio [expr {$peak / ($charge / ($ts / 2.0))}] \
        supply_ua [expr {$supply * 1e6}] \
        residual_pct [expr {100.0 * $edge_current / $peak}] \
        plateau_ua [expr {$plateau * 1e6}] \
        charge_pc [expr {$charge * 1e12}] \
        edge_ua [expr {$edge_current * 1e6}] \
        start_ua [expr {$start_current * 1e6}] \
        early_ua [expr {$early_current * 1e6}] \
        glitch_ratio [expr {$glitch / $reference}] \
        clamp_pc [expr {$clamp * 1e12}] \
        droop_pct [expr {100.0 * $move / $level}] \
        plateau_end_ns [expr {($plateau_end - $start) * 1e9}]]
}

# charge of the measured period
proc lofts::pulse_charge {times values timing} {
    set charge [lofts::integral $times $values [dict get $timing window_start] [dict get $timing window_end]]
    if {$charge <= 0} {
        error "lofts: the pulse charge [format %.3g $charge] C is not positive"
    }
    return $charge
}

# the clamps push their current into VREF, against the sense of ivref, in the phase 1 before the
# measured phase 2
proc lofts::clamp_charge {times ivref timing} {
    set start [dict get $timing phase_start]
    expr {-[lofts::integral $times $ivref [expr {$start - [dict get $timing ts] / 2.0}] $start]}
}

# charge of each half into its own output, and the clamp charge of both
proc lofts::halves_figures {table timing} {
    set times [dict get $table time]
    foreach half {p n} {
        set charge($half) [lofts::pulse_charge $times [dict get $table iout$half] $timing]
    }
    set mean [expr {($charge(p) + $charge(n)) / 2.0}]
    return [dict create \
        dq_pct [expr {100.0 * ($charge(p) - $charge(n)) / $mean}] \
        charge_p_pc [expr {$charge(p) * 1e12}] \
        charge_n_pc [expr {$charge(n) * 1e12}] \
        clamp_pc [expr {[lofts::clamp_charge $times [dict get $table ivref] $timing] * 1e12}]]
}

# relative change of the charge over that of the peak, from runs with Iref0 moved down and up by
# a relative step. The charge may move either way, and its sense is kept in charge_sensitivity.
proc lofts::bias_figures {low high step timing} {
    if {![lofts::finite_number $step] || $step <= 0} {
        error "lofts: the bias step '$step' must be a positive number"
    }
    set from [dict get $timing window_start]
    set to [dict get $timing window_end]
    foreach run {low high} {
        set table [set $run]
        set times [dict get $table time]
        set output [dict get $table iout]
        set charge($run) [lofts::pulse_charge $times $output $timing]
        set peak($run) [lofts::maximum $times $output $from $to]
    }
    set charge_change [expr {($charge(high) - $charge(low)) / ($charge(high) + $charge(low)) / $step}]
    set peak_change [expr {($peak(high) - $peak(low)) / ($peak(high) + $peak(low)) / $step}]
    if {$peak_change <= 0} {
        error "lofts: the peak does not rise with Iref0 ([format %.3g $peak(low)] A at the low bias, [format %.3g $peak(high)] A at the high)"
    }
    return [dict create \
        charge_to_peak [expr {abs($charge_change) / $peak_change}] \
        charge_sensitivity $charge_change \
        peak_sensitivity $peak_change \
        charge_pc [expr {($charge(high) + $charge(low)) / 2.0 * 1e12}]]
}

# charge change for the phase-end edge moved early and late, the worse of the two
proc lofts::edge_figures {early nominal late shift edge_current} {
    foreach {name value} [list early $early nominal $nominal late $late shift $shift edge_current $edge_current] {
        if {![lofts::finite_number $value]} {
            error "lofts: $name '$value' is not a number"
        }
    }
    if {$nominal <= 0} {
        error "lofts: the nominal pulse charge $nominal is not positive"
    }
    if {$shift <= 0} {
        error "lofts: the edge shift $shift must be positive"
    }
    set worse [expr {max(abs($late - $nominal), abs($nominal - $early))}]
    return [dict create \
        dq_per_ns_pct [expr {100.0 * $worse / $nominal / ($shift * 1e9)}] \
        edge_dq_fc [expr {$worse * 1e15}] \
        edge_current_fc [expr {$edge_current * $shift * 1e15}]]
}

proc lofts::print_figures {figures} {
    dict for {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
}

# figures of one bench from the waveforms its deck wrote into a folder
proc lofts::bench_report {bench folder timing} {
    switch -- $bench {
        pulse {
            set table [lofts::read_table [file join $folder pulse.txt] {iout ivdd ivref ivcm}]
            return [lofts::pulse_figures $table $timing]
        }
        charge {
            set table [lofts::read_table [file join $folder charge.txt] iout]
            set charge [lofts::pulse_charge [dict get $table time] [dict get $table iout] $timing]
            return [dict create charge_pc [expr {$charge * 1e12}]]
        }
        halves {
            set table [lofts::read_table [file join $folder halves.txt] {ioutp ioutn ivref}]
            return [lofts::halves_figures $table $timing]
        }
        bias {
            foreach run {low high} {
                set $run [lofts::read_table [file join $folder bias_$run.txt] iout]
            }
            return [lofts::bias_figures $low $high [dict get $timing bias_step] $timing]
        }
        jitter {
            set from [dict get $timing window_start]
            set to [dict get $timing window_end]
            foreach run {early nominal late} {
                set table [lofts::read_table [file join $folder jitter_$run.txt] iout]
                set charge($run) [lofts::integral [dict get $table time] [dict get $table iout] $from $to]
            }
            set edge_time [expr {[dict get $timing phase_end] - [dict get $timing edge]}]
            set table [lofts::read_table [file join $folder jitter_nominal.txt] iout]
            set edge_current [lofts::value_at [dict get $table time] [dict get $table iout] $edge_time]
            return [lofts::edge_figures $charge(early) $charge(nominal) $charge(late) [dict get $timing jitter_shift] $edge_current]
        }
        steering {
            set figures [dict create]
            foreach run {early late} {
                set table [lofts::read_table [file join $folder steering_$run.txt] {iout ivdd ivref ivcm}]
                dict set figures peak_ratio_$run [dict get [lofts::pulse_figures $table $timing] peak_ratio]
            }
            return $figures
        }
        default {
            error "lofts: no bench named $bench"
        }
    }
}
