namespace eval lofts {
    # one sigma of each instance in the kit's mismatch model, with W and L in um and m the
    # instance's multiplier. The threshold follows the gate area of the whole instance, while the
    # MIM scale follows the area of one unit, whatever m is.
    variable mismatch {
        nmos_threshold_mv_um 3.9
        pmos_threshold_mv_um 2.2
        capacitor_pct_um 1.0
    }

    variable sensitivity_header "* written by make sensitivity (sim/sensitivity.tcl), do not edit by hand"

    # the table gives its sigmas to four decimals, so those of its rows must agree within twice that
    # rounding
    variable sensitivity_tolerance 0.0001
}

# sigma of one instance's parameter, in mV for delvto and in % for the capacitor's scale
proc lofts::parameter_sigma {kind parameter w l m} {
    variable mismatch
    foreach {name value} [list w $w l $l m $m] {
        if {![lofts::finite_number $value] || $value <= 0} {
            error "lofts: $name '$value' is not a positive number"
        }
    }
    switch -- $kind/$parameter {
        nmos/delvto - pmos/delvto {
            return [expr {[dict get $mismatch ${kind}_threshold_mv_um] / sqrt($w * $l * $m)}]
        }
        cap/scale {
            return [expr {[dict get $mismatch capacitor_pct_um] / sqrt($w * $l)}]
        }
        default {
            error "lofts: no mismatch of $parameter for a device of kind $kind"
        }
    }
}

# root sum of squares over the rows of one half of the charge change per sigma, and the difference
# of two such halves
proc lofts::mismatch_sigma {rows half} {
    set sum 0.0
    set count 0
    foreach row $rows {
        if {![string match $half.* [dict get $row device]]} continue
        set sigma [lofts::parameter_sigma [dict get $row kind] [dict get $row parameter] \
            [dict get $row w] [dict get $row l] [dict get $row m]]
        set sum [expr {$sum + ([dict get $row change_p] * $sigma) ** 2}]
        incr count
    }
    if {$count == 0} {
        error "lofts: no row of half $half"
    }
    set sigma [expr {sqrt($sum)}]
    return [dict create half_pct $sigma difference_pct [expr {sqrt(2.0) * $sigma}]]
}

# the table file, whose sigmas come from its rows as written, so that a reader finds the same
proc lofts::format_sensitivity_table {rows half comments} {
    variable sensitivity_header
    set lines [list $sensitivity_header {*}[lmap comment $comments {string cat "* " $comment}]]
    lappend lines "* device kind parameter w_um l_um m change_p_pct change_n_pct"
    set written {}
    foreach row $rows {
        set row [dict merge $row [dict create \
            w [format %g [dict get $row w]] l [format %g [dict get $row l]] m [format %g [dict get $row m]] \
            change_p [format %.5f [dict get $row change_p]] change_n [format %.5f [dict get $row change_n]]]]
        lappend written $row
        lappend lines [join [lmap key {device kind parameter w l m change_p change_n} {dict get $row $key}]]
    }
    set sigma [lofts::mismatch_sigma $written $half]
    lappend lines "sigma_half_pct = [format %.4f [dict get $sigma half_pct]]"
    lappend lines "sigma_difference_pct = [format %.4f [dict get $sigma difference_pct]]"
    return [join $lines \n]\n
}

proc lofts::read_sensitivity_table {path half} {
    lofts::parse_sensitivity_table [lofts::read_text $path "sensitivity table"] $path $half
}

proc lofts::parse_sensitivity_table {text path half} {
    variable sensitivity_header
    variable sensitivity_tolerance
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne $sensitivity_header} {
        error "lofts: $path:1: the first line is not that of make sensitivity"
    }

    set rows {}
    set stated [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue

        if {[regexp {^(\w+)\s*=\s*(\S*)$} $line -> name value]} {
            if {$name ni {sigma_half_pct sigma_difference_pct}} {
                error "lofts: $path:$number: no line $name is expected"
            }
            if {[dict exists $stated $name]} {
                error "lofts: $path:$number: $name given twice"
            }
            if {![lofts::finite_number $value] || $value <= 0} {
                error "lofts: $path:$number: $name '$value' is not a positive number"
            }
            dict set stated $name [list $value $number]
            continue
        }

        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 8} {
            error "lofts: $path:$number: expected a device, its kind, parameter, w, l, m and two changes"
        }
        set row [dict create]
        foreach key {device kind parameter w l m change_p change_n} word $words {
            dict set row $key $word
        }
        if {![regexp {^x[a-z0-9_.]+$} [dict get $row device]]} {
            error "lofts: $path:$number: '[dict get $row device]' is not a device path"
        }
        foreach key {w l m} {
            if {![lofts::finite_number [dict get $row $key]] || [dict get $row $key] <= 0} {
                error "lofts: $path:$number: $key '[dict get $row $key]' is not a positive number"
            }
        }
        foreach key {change_p change_n} {
            if {![lofts::finite_number [dict get $row $key]]} {
                error "lofts: $path:$number: $key '[dict get $row $key]' is not a number"
            }
        }
        if {[catch {lofts::parameter_sigma [dict get $row kind] [dict get $row parameter] 1 1 1} message]} {
            error "lofts: $path:$number: [string range $message 7 end]"
        }
        foreach other $rows {
            if {[dict get $other device] eq [dict get $row device] && [dict get $other parameter] eq [dict get $row parameter]} {
                error "lofts: $path:$number: [dict get $row device] [dict get $row parameter] given twice"
            }
        }
        lappend rows $row
    }

    foreach name {sigma_half_pct sigma_difference_pct} {
        if {![dict exists $stated $name]} {
            error "lofts: $path has no line $name"
        }
    }
    if {[catch {lofts::mismatch_sigma $rows $half} sigma]} {
        error "lofts: $path: [string range $sigma 7 end]"
    }
    foreach {name key} {sigma_half_pct half_pct sigma_difference_pct difference_pct} {
        lassign [dict get $stated $name] value number
        if {abs($value - [dict get $sigma $key]) > $sensitivity_tolerance} {
            error "lofts: $path:$number: $name $value does not match [format %.4f [dict get $sigma $key]] from the rows"
        }
    }
    return [dict create rows $rows sigma_half_pct [dict get $sigma half_pct] sigma_difference_pct [dict get $sigma difference_pct]]
}

# one figure of every mismatch sample that signoff ran into a folder, in the order of the samples
proc lofts::sample_values {folder figure count} {
    set samples [dict create]
    foreach run [glob -nocomplain -type d -directory $folder *_sample_*] {
        if {[regexp {_sample_([0-9]+)$} $run -> sample]} {
            dict set samples [scan $sample %d] $run
        }
    }
    set expected {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        lappend expected $sample
    }
    if {[lsort -integer [dict keys $samples]] ne $expected} {
        error "lofts: $folder holds samples [lsort -integer [dict keys $samples]], expected 1 to $count"
    }

    set values {}
    foreach sample $expected {
        set path [file join [dict get $samples $sample] command.log]
        set lines [split [lofts::read_text $path "sample log"] \n]
        set found {}
        set number 0
        foreach line $lines {
            incr number
            if {[regexp "^$figure = (.*)\$" $line -> value]} {
                lappend found $value $number
            }
        }
        if {[llength $found] == 0} {
            error "lofts: $path has no line $figure"
        }
        if {[llength $found] > 2} {
            error "lofts: $path:[lindex $found 3]: $figure printed twice"
        }
        lassign $found value number
        if {![lofts::finite_number $value]} {
            error "lofts: $path:$number: $figure '$value' is not a number"
        }
        lappend values $value
    }
    return $values
}

proc lofts::sample_sigma {values} {
    if {[llength $values] < 2} {
        error "lofts: a sample sigma needs at least two values, got [llength $values]"
    }
    foreach value $values {
        if {![lofts::finite_number $value]} {
            error "lofts: sample value '$value' is not a number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# whether a measured sigma lies within a factor of the expected one, either way
proc lofts::sigma_agrees {measured expected factor} {
    foreach {name value} [list "measured sigma" $measured "expected sigma" $expected] {
        if {![lofts::finite_number $value] || $value <= 0} {
            error "lofts: $name '$value' is not a positive number"
        }
    }
    if {![lofts::finite_number $factor] || $factor <= 1} {
        error "lofts: the factor '$factor' is not a number above 1"
    }
    set ratio [expr {double($measured) / $expected}]
    expr {$ratio <= $factor && $ratio >= 1.0 / $factor}
}
