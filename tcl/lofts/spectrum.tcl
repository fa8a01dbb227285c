namespace eval lofts {
    # a band average of fewer periodogram bins spreads by more than 1 / sqrt(50), 14 %
    variable least_bins 50
}

# values of a waveform at count points a step apart from a first time, interpolated
proc lofts::uniform_samples {times values from step count} {
    if {![string is double -strict $step] || $step <= 0} {
        error "lofts: the sample step '$step' is not a positive number"
    }
    if {![string is entier -strict $count] || $count < 2} {
        error "lofts: the sample count '$count' is not a whole number of at least 2"
    }
    set last [expr {$from + ($count - 1) * $step}]
    if {$from < [lindex $times 0] || $last > [lindex $times end]} {
        error "lofts: samples from $from to $last lie outside the data ([lindex $times 0] to [lindex $times end])"
    }
    set sample_times {}
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$from + $index * $step}]
        lappend sample_times $time
        lappend samples [lofts::value_at $times $values $time]
    }
    return [list $sample_times $samples]
}

# one-sided power spectral density of a uniform record, averaged over the periodogram bins from low to
# high, by a plain DFT of those bins after the mean is taken out
proc lofts::band_density {times values low high} {
    variable least_bins
    set count [llength $times]
    if {$count < 2 || [llength $values] != $count} {
        error "lofts: a record needs at least two times and as many values, not $count times and [llength $values] values"
    }
    foreach value [concat $times $values] {
        if {![lofts::finite_number $value]} {
            error "lofts: '$value' in the record is not a number"
        }
    }
    set step [expr {double([lindex $times 1] - [lindex $times 0])}]
    if {$step <= 0} {
        error "lofts: the record does not run forward in time"
    }
    for {set index 1} {$index < $count} {incr index} {
        set offset [expr {([lindex $times $index] - [lindex $times 0]) / $step - $index}]
        if {abs($offset) > 1e-6} {
            error "lofts: the record is not uniform, point $index lies [format %.3g $offset] steps off its place"
        }
    }
    if {$low <= 0 || $high <= $low} {
        error "lofts: the band from $low to $high Hz is not a band above 0"
    }
    if {$high >= 0.5 / $step} {
        error "lofts: the band reaches [format %g $high] Hz, at or above the Nyquist frequency [format %g [expr {0.5 / $step}]] Hz"
    }

    set duration [expr {$count * $step}]
    set first [expr {int(ceil($low * $duration - 1e-9))}]
    set last [expr {int(floor($high * $duration + 1e-9))}]
    set bins [expr {$last - $first + 1}]
    if {$bins < $least_bins} {
        error "lofts: a record of [format %g $duration] s holds $bins bins from [format %g $low] to [format %g $high] Hz, fewer than $least_bins"
    }

    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set centred [lmap value $values {expr {$value - $mean}}]
    set pi [expr {acos(-1)}]
    set total 0.0
    for {set bin $first} {$bin <= $last} {incr bin} {
        set angle [expr {2 * $pi * $bin / $count}]
        set rotate_cos [expr {cos($angle)}]
        set rotate_sin [expr {sin($angle)}]
        set cos 1.0
        set sin 0.0
        set real 0.0
        set imaginary 0.0
        foreach value $centred {
            set real [expr {$real + $value * $cos}]
            set imaginary [expr {$imaginary - $value * $sin}]
            set next [expr {$cos * $rotate_cos - $sin * $rotate_sin}]
            set sin [expr {$sin * $rotate_cos + $cos * $rotate_sin}]
            set cos $next
        }
        set total [expr {$total + 2.0 * ($real * $real + $imaginary * $imaginary) * $step / $count}]
    }
    return [dict create density [expr {$total / $bins}] bins $bins low [expr {$first / $duration}] high [expr {$last / $duration}]]
}
