namespace eval lofts {
    # drain and source nets of each unit of noise_devices, as ngspice names them from the top level
    variable noise_nodes {
        xdut.xp.xm1 {xdut.xp.a1 xdut.xp.m1_series}
        xdut.xp.xm1s {xdut.xp.m1_series 0}
        xdut.xp.xm3 {xdut.topp xdut.xp.a1}
        xdut.xp.xm5 {xdut.xp.output_stack 0}
        xdut.xm4 {iref xdut.mirror}
        xdut.xm2 {xdut.mirror xdut.m2_series}
        xdut.xm2s {xdut.m2_series 0}
        xdut.xp.xso {xdut.xp.drain outp}
        xdut.xp.xmb {xdut.xp.boost_stack xdut.xp.boost_series}
        xdut.xp.xmbs {xdut.xp.boost_series 0}
        xdut.xp.xml {xdut.xp.boost xdut.xp.load_series2}
        xdut.xp.xmls2 {xdut.xp.load_series2 xdut.xp.load_series1}
        xdut.xp.xmls1 {xdut.xp.load_series1 xdut.xp.load_series0}
        xdut.xp.xmls0 {xdut.xp.load_series0 vdd}
        xdut.xmq {xdut.boost_bias xdut.q_series2}
        xdut.xmqs2 {xdut.q_series2 xdut.q_series1}
        xdut.xmqs1 {xdut.q_series1 xdut.q_series0}
        xdut.xmqs0 {xdut.q_series0 vdd}
        xdut.xm8 {xdut.bias_stack xdut.m8_series}
        xdut.xm8s {xdut.m8_series 0}
        xdut.xp.xm6 {xdut.xp.drain xdut.xp.output_stack}
    }

    # white noise of ngspice 45's trnoise draws on a pool that is filled from the process id before
    # the seed is read, so it differs from run to run whatever the seed. Gaussian trrandom values
    # repeat for a given seed.
    variable noise_seed 1

    # the plateau record, 512 values held for 2 us each, gives 97 periodogram bins from 5 to 100 kHz
    variable plateau_step 2e-6
    variable plateau_samples 512
    variable plateau_band {5e3 100e3}

    # the pulse runs hold each noise value for 10 ns, against a pulse of about 140 ns, and count the
    # pulses after two periods of settling
    variable charge_step 10e-9
    variable settling_periods 2
    variable charge_pulses 40
    variable duration_pulses 8

    # M2 moves the gates of M1 and M8 together, so the same noise shortens the pulse while it raises
    # its plateau, which a sum in power cannot describe. The switch would carry its source into OUTP while it is
    # off, where its channel has no noise.
    variable charge_omitted {m2_pa switch_pa}

    # the M1 stack from the rail up, whose noise alone drives the duration run
    variable duration_stack {m1s m1}

    # the node check allows 1 mV between the nets of a source and the drain voltage of its unit
    variable node_tolerance 1e-3
}

# unit instances of noise_devices, each with its short name, its kind, its drain and source nets and
# the name of its .noise line
proc lofts::noise_units {} {
    variable noise_devices
    variable noise_nodes
    set units {}
    foreach name [concat {*}[dict values $noise_devices]] {
        if {![regexp {^onoise_n\.(\S+\.x(\w+))\.nsg13_lv_(nmos|pmos)$} $name -> instance short kind]} {
            error "lofts: cannot read the instance of $name"
        }
        if {![dict exists $noise_nodes $instance]} {
            error "lofts: no nets for the noise source of $instance"
        }
        lappend units [dict create name $short instance $instance kind $kind nodes [dict get $noise_nodes $instance] \
            onoise $name]
    }
    return $units
}

# the units of noise_devices without those of some figures
proc lofts::units_except {omitted} {
    variable noise_devices
    foreach figure $omitted {
        if {![dict exists $noise_devices $figure]} {
            error "lofts: no noise figure $figure"
        }
    }
    set left [concat {*}[dict values [dict remove $noise_devices {*}$omitted]]]
    lmap unit [lofts::noise_units] {expr {[dict get $unit onoise] in $left ? $unit : [continue]}}
}

# the units of noise_devices with some short names
proc lofts::units_named {names} {
    set units [lmap unit [lofts::noise_units] {expr {[dict get $unit name] in $names ? $unit : [continue]}}]
    if {[llength $units] != [llength $names]} {
        error "lofts: the units [join $names {, }] are not all units of noise_devices"
    }
    return $units
}

# drain noise density of one unit at a frequency, its flicker density at 1 Hz over f to the power ef
# plus its thermal density, from the values the noise deck printed
proc lofts::drain_density {values name frequency} {
    foreach quantity {sfl sid ef} {
        if {![dict exists $values ${name}_$quantity]} {
            error "lofts: no value ${name}_$quantity for the drain noise of $name"
        }
        set $quantity [dict get $values ${name}_$quantity]
    }
    if {$sfl < 0 || $sid < 0 || $ef <= 0} {
        error "lofts: the drain noise of $name has sfl = $sfl, sid = $sid and ef = $ef"
    }
    set density [expr {$sfl / pow($frequency, $ef) + $sid}]
    if {$density <= 0} {
        error "lofts: the drain noise density of $name is not above 0"
    }
    return $density
}

proc lofts::density_names {units} {
    set names {}
    foreach unit $units {
        foreach quantity {sfl sid ef} {
            lappend names [dict get $unit name]_$quantity
        }
    }
    return $names
}

# .noise density at OUTP of a list of units, the sum of the squares of their lines
proc lofts::output_density {values units} {
    set power 0.0
    foreach unit $units {
        set name [dict get $unit onoise]
        if {![dict exists $values $name]} {
            error "lofts: no value $name for the output noise of [dict get $unit name]"
        }
        set power [expr {$power + [dict get $values $name] ** 2}]
    }
    return $power
}

# a Gaussian value held for step has the one-sided density 2 step sigma^2 well below 1 / step
proc lofts::held_sigma {density step} {
    if {![string is double -strict $density] || $density <= 0} {
        error "lofts: the density '$density' is not a positive number"
    }
    if {![string is double -strict $step] || $step <= 0} {
        error "lofts: the hold time '$step' is not a positive number"
    }
    expr {sqrt($density / (2.0 * $step))}
}

# a source across each unit from drain to source, white with the unit's drain density at frequency
proc lofts::noise_source_lines {units values frequency step} {
    set lines {}
    foreach unit $units {
        set sigma [lofts::held_sigma [lofts::drain_density $values [dict get $unit name] $frequency] $step]
        lassign [dict get $unit nodes] drain source
        lappend lines [format "INOISE_%s %s %s dc 0 trrandom(2 %.6g 0 %.6g 0)" \
            [string toupper [dict get $unit name]] $drain $source $step $sigma]
    }
    return $lines
}

# a control block that prints, for each source, its voltage less the drain voltage of its unit. PSP
# gives the drain voltage of a pmos unit, and of a unit whose drain sits below its source, as a
# positive number, so the sizes are compared.
proc lofts::node_check_lines {units} {
    set lines [list .control op]
    foreach unit $units {
        set voltages [lmap node [dict get $unit nodes] {expr {$node eq "0" ? "0" : "v($node)"}}]
        set vds "@n.[dict get $unit instance].nsg13_lv_[dict get $unit kind]\[vds\]"
        lappend lines "let check_[dict get $unit name] = abs([lindex $voltages 0] - [lindex $voltages 1]) - abs($vds)"
        lappend lines "print check_[dict get $unit name]"
    }
    lappend lines .endc
    return $lines
}

# a source on a net that the netlist lacks would hold a node of its own at 0 V
proc lofts::check_source_nodes {text path units} {
    variable node_tolerance
    set names [lmap unit $units {string cat check_ [dict get $unit name]}]
    dict for {name value} [lofts::log_values $text $path $names] {
        if {abs($value) > $node_tolerance} {
            error "lofts: the noise source of [string range $name 6 end] sits [format %.4g $value] V off the drain voltage of its unit in $path"
        }
    }
}

# current out of the drain end of a stack of units in series, for a gate voltage vg and a noise
# current in each unit from drain to source, with the drain end and the source rail held still. The
# units go from the rail up, each as gm, gmb, gds and its noise current. Node voltages are taken from
# the rail, downward for a pmos stack, so that one form serves both kinds, and each is carried up the
# stack as a + b i.
proc lofts::stack_current {units vg} {
    set a 0.0
    set b 0.0
    foreach unit [lrange $units 0 end-1] {
        lassign $unit gm gmb gds noise
        set g [expr {$gm + $gmb + $gds}]
        set a [expr {($g * $a - $gm * $vg - $noise) / $gds}]
        set b [expr {(1 + $g * $b) / $gds}]
    }
    lassign [lindex $units end] gm gmb gds noise
    set g [expr {$gm + $gmb + $gds}]
    expr {($gm * $vg + $noise - $g * $a) / (1 + $g * $b)}
}

# the share of each unit's noise current that leaves the drain end of a stack, units named from the
# rail up
proc lofts::stack_shares {values names} {
    set conductances [dict create]
    foreach name $names {
        foreach quantity {gm gmb gds} {
            if {![dict exists $values ${name}_$quantity]} {
                error "lofts: no value ${name}_$quantity for the stack [join $names {, }]"
            }
        }
        dict set conductances $name [list [dict get $values ${name}_gm] [dict get $values ${name}_gmb] [dict get $values ${name}_gds]]
    }
    set shares {}
    foreach name $names {
        set units [lmap unit $names {list {*}[dict get $conductances $unit] [expr {$unit eq $name ? 1.0 : 0.0}]}]
        lappend shares [lofts::stack_current $units 0]
    }
    return $shares
}

proc lofts::stack_density {values names frequency} {
    set power 0.0
    foreach name $names share [lofts::stack_shares $values $names] {
        set power [expr {$power + $share ** 2 * [lofts::drain_density $values $name $frequency]}]
    }
    return $power
}

# charge of each period from first to last, each taken like the measured period of the benches from
# a quarter period before its phase 2 to a quarter period after it ends
proc lofts::period_charges {times values ts first last} {
    if {![string is entier -strict $first] || ![string is entier -strict $last] || $first < 1 || $last < $first} {
        error "lofts: periods from '$first' to '$last' are not a run of whole numbers from 1"
    }
    set charges {}
    for {set period $first} {$period <= $last} {incr period} {
        lappend charges [lofts::integral $times $values [expr {($period - 0.75) * $ts}] [expr {($period + 0.25) * $ts}]]
    }
    return $charges
}

# mean and sample standard deviation
proc lofts::spread {values} {
    set count [llength $values]
    if {$count < 3} {
        error "lofts: a spread needs at least 3 values, not $count"
    }
    foreach value $values {
        if {![lofts::finite_number $value]} {
            error "lofts: '$value' is not a number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [dict create mean $mean deviation [expr {sqrt($sum / ($count - 1))}] count $count]
}

# integral of the square of a pulse over a current, the time over which a white noise current that
# follows the pulse adds up
proc lofts::squared_width {times values from to current} {
    if {$current <= 0} {
        error "lofts: the current [format %.4g $current] A is not positive"
    }
    lofts::integral $times [lmap value $values {expr {($value / $current) ** 2}}] $from $to
}

# the charge change of each period that a noise current taken from C by the discharge branch gives,
# if the pulse follows the charge taken from C. A charge q taken by time t moves every later part of
# the pulse q / iref1 earlier, so the change is minus the integral of the noiseless current times the
# noise current, over iref1. The noiseless pulse is that of its period reference, moved by whole periods.
proc lofts::duration_charges {times noise pulse_times pulse_values reference ts first last iref1} {
    if {$iref1 <= 0} {
        error "lofts: the discharge current [format %.4g $iref1] A is not positive"
    }
    set charges {}
    for {set period $first} {$period <= $last} {incr period} {
        set from [expr {($period - 0.75) * $ts}]
        set to [expr {($period + 0.25) * $ts}]
        set shift [expr {($period - $reference) * $ts}]
        lassign [lofts::_window $times $noise $from $to] window_times window_noise
        set products [lmap time $window_times value $window_noise {
            expr {$value * [lofts::value_at $pulse_times $pulse_values [expr {$time - $shift}]]}
        }]
        lappend charges [expr {-[lofts::integral $window_times $products $from $to] / $iref1}]
    }
    return $charges
}

# slope through the origin of one list's deviations from its mean against another's, and their
# correlation
proc lofts::fit_slope {measured predicted} {
    if {[llength $measured] != [llength $predicted] || [llength $measured] < 3} {
        error "lofts: a fit needs at least 3 pairs, not [llength $measured] and [llength $predicted] values"
    }
    set measured_mean [dict get [lofts::spread $measured] mean]
    set predicted_mean [dict get [lofts::spread $predicted] mean]
    set cross 0.0
    set measured_square 0.0
    set predicted_square 0.0
    foreach x $measured y $predicted {
        set x [expr {$x - $measured_mean}]
        set y [expr {$y - $predicted_mean}]
        set cross [expr {$cross + $x * $y}]
        set measured_square [expr {$measured_square + $x * $x}]
        set predicted_square [expr {$predicted_square + $y * $y}]
    }
    if {$predicted_square == 0 || $measured_square == 0} {
        error "lofts: a fit needs values that differ"
    }
    return [dict create slope [expr {$cross / $predicted_square}] correlation [expr {$cross / sqrt($measured_square * $predicted_square)}]]
}

# the transient-noise cross-check of the noise bench at one corner, with the kit header and trim code
# of that corner: the plateau density of a transient with a white source across each unit against
# .noise, the spread of the pulse charge against its spectrum and duration terms, and the charge
# change that M1's noise gives against the change that its recorded noise predicts
proc lofts::transient_noise {root folder header code} {
    variable noise_frequency
    variable noise_devices
    variable noise_seed
    variable plateau_step
    variable plateau_samples
    variable plateau_band
    variable charge_step
    variable settling_periods
    variable charge_pulses
    variable duration_pulses
    variable charge_omitted
    variable duration_stack
    file delete -force $folder
    file mkdir $folder
    set timing [lofts::bench_timing [file join $root benches timing.spice]]
    set ts [dict get $timing ts]

    # charging level, .noise and operating point of the noise bench
    set run [lofts::write_bench_deck [file join $root benches static.sp] [file join $folder static.sp] $header $code]
    set level [lofts::plateau_level [lofts::run_ngspice $run $folder static.log 300] [file join $folder static.log]]
    set run [lofts::write_bench_deck [file join $root benches noise.sp] [file join $folder noise.sp] [list {*}$header ".param plateau_level=$level"] $code]
    set text [lofts::run_ngspice $run $folder noise.log 300]
    set noise [lofts::noise_figures $text [file join $folder noise.log] $level]
    set units [lofts::noise_units]
    set names [list {*}[lofts::density_names $units] {*}[concat {*}[dict values $noise_devices]] m1_ids]
    foreach name $duration_stack {
        lappend names ${name}_gm ${name}_gmb ${name}_gds
    }
    set values [lofts::log_values $text [file join $folder noise.log] $names]
    set static [expr {[dict get $noise static_ua] * 1e-6}]

    # plateau, sampled in the middle of each held value
    set lines [list {*}$header ".param plateau_level=$level" ".options seed=$noise_seed" \
        ".param noise_step=$plateau_step noise_samples=$plateau_samples" \
        {*}[lofts::noise_source_lines $units $values $noise_frequency $plateau_step] {*}[lofts::node_check_lines $units]]
    set run [lofts::write_bench_deck [file join $root sim plateau_noise.sp] [file join $folder plateau_noise.sp] $lines $code]
    set text [lofts::run_ngspice $run $folder plateau_noise.log 600]
    lofts::check_source_nodes $text [file join $folder plateau_noise.log] $units
    set table [lofts::read_table [file join $folder plateau_noise.txt] iout]
    lassign [lofts::uniform_samples [dict get $table time] [dict get $table iout] [expr {$plateau_step / 2.0}] $plateau_step $plateau_samples] sample_times samples
    set band [lofts::band_density $sample_times $samples {*}$plateau_band]
    set spectrum [lofts::output_density $values $units]

    # noiseless pulse
    set quiet [file join $folder quiet]
    file mkdir $quiet
    set periods [expr {$settling_periods + 1}]
    set run [lofts::write_bench_deck [file join $root sim charge_noise.sp] [file join $quiet charge_noise.sp] [list {*}$header ".param noise_periods=$periods"] $code]
    lofts::run_ngspice $run $quiet charge_noise.log 900
    set pulse [lofts::read_table [file join $quiet charge_noise.txt] iout]
    set pulse_times [dict get $pulse time]
    set pulse_values [dict get $pulse iout]
    set width [lofts::squared_width $pulse_times $pulse_values [expr {($periods - 0.75) * $ts}] [expr {($periods + 0.25) * $ts}] $static]

    # pulse charge with every source but those left out
    set charge_units [lofts::units_except $charge_omitted]
    set first [expr {$settling_periods + 1}]
    set last [expr {$settling_periods + $charge_pulses}]
    set lines [list {*}$header ".options seed=$noise_seed" ".param noise_periods=$last" \
        {*}[lofts::noise_source_lines $charge_units $values $noise_frequency $charge_step]]
    set run [lofts::write_bench_deck [file join $root sim charge_noise.sp] [file join $folder charge_noise.sp] $lines $code]
    lofts::run_ngspice $run $folder charge_noise.log 1800
    set table [lofts::read_table [file join $folder charge_noise.txt] iout]
    set charge [lofts::spread [lofts::period_charges [dict get $table time] [dict get $table iout] $ts $first $last]]
    set plateau_density [lofts::output_density $values $charge_units]
    set stack_density [lofts::stack_density $values $duration_stack $noise_frequency]
    set iref1 [dict get $values m1_ids]
    set spectrum_term [expr {0.5 * $plateau_density * $width}]
    set duration_term [expr {($static / $iref1) ** 2 * 0.5 * $stack_density * $width}]

    # pulse charge with the sources of the M1 stack alone, whose currents the deck writes
    set stack_units [lofts::units_named $duration_stack]
    set last [expr {$settling_periods + $duration_pulses}]
    set lines [list {*}$header ".options seed=$noise_seed" ".param noise_periods=$last" \
        {*}[lofts::noise_source_lines $stack_units $values $noise_frequency $charge_step]]
    set run [lofts::write_bench_deck [file join $root sim duration_noise.sp] [file join $folder duration_noise.sp] $lines $code]
    lofts::run_ngspice $run $folder duration_noise.log 900
    set columns [lmap name $duration_stack {string cat noise_ $name}]
    set table [lofts::read_table [file join $folder duration_noise.txt] [list iout {*}$columns]]
    set stack_noise [lrepeat [llength [dict get $table time]] 0.0]
    foreach column $columns share [lofts::stack_shares $values $duration_stack] {
        set stack_noise [lmap sum $stack_noise value [dict get $table $column] {expr {$sum + $share * $value}}]
    }
    set measured [lofts::period_charges [dict get $table time] [dict get $table iout] $ts $first $last]
    set predicted [lofts::duration_charges [dict get $table time] $stack_noise $pulse_times $pulse_values $periods $ts $first $last $iref1]
    set fit [lofts::fit_slope $measured $predicted]

    return [dict create \
        plateau_transient_pa [expr {sqrt([dict get $band density]) * 1e12}] \
        plateau_noise_pa [expr {sqrt($spectrum) * 1e12}] \
        plateau_ratio [expr {[dict get $band density] / $spectrum}] \
        plateau_bins [dict get $band bins] \
        static_ua [dict get $noise static_ua] \
        width_ns [expr {$width * 1e9}] \
        charge_plateau_pa [expr {sqrt($plateau_density) * 1e12}] \
        m1_stack_pa [expr {sqrt($stack_density) * 1e12}] \
        iref1_ua [expr {$iref1 * 1e6}] \
        charge_pulses [dict get $charge count] \
        charge_fc [expr {[dict get $charge deviation] * 1e15}] \
        spectrum_fc [expr {sqrt($spectrum_term) * 1e15}] \
        duration_fc [expr {sqrt($duration_term) * 1e15}] \
        predicted_fc [expr {sqrt($spectrum_term + $duration_term) * 1e15}] \
        charge_ratio [expr {[dict get $charge deviation] ** 2 / ($spectrum_term + $duration_term)}] \
        duration_pulses [llength $measured] \
        duration_measured_fc [expr {[dict get [lofts::spread $measured] deviation] * 1e15}] \
        duration_predicted_fc [expr {[dict get [lofts::spread $predicted] deviation] * 1e15}] \
        duration_slope [dict get $fit slope] \
        duration_correlation [dict get $fit correlation]]
}
