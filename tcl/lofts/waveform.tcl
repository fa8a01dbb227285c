namespace eval lofts {}

# a plain decimal number that is finite. Tcl's string is double also takes nan, inf, hexadecimal
# numbers, padding and values past the range of a double, which no table of ours may hold.
proc lofts::finite_number {text} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text] && abs(double($text)) < 1e300}
}

# a number as SPICE writes it, with its scale suffix
proc lofts::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower $text]
    if {[lofts::finite_number $lower]} {
        return [expr {double($lower)}]
    }
    foreach {suffix scale} $scales {
        if {[regexp "^(\[-+0-9.e\]+)${suffix}\[a-z\]*\$" $lower -> mantissa]
                && [lofts::finite_number $mantissa]} {
            return [expr {$mantissa * $scale}]
        }
    }
    error "lofts: '$text' is not a number"
}

# .param lines of a SPICE file with plain numeric values
proc lofts::read_params {path} {
    if {![file readable $path]} {
        error "lofts: cannot read parameters $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set params [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {![regexp -nocase {^\.param\s+(.*)$} $line -> body]} continue
        regsub -all {\s*=\s*} $body = body
        foreach item [regexp -all -inline {\S+} $body] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $item -> name value]} {
                error "lofts: $path:$number: cannot read '$item'"
            }
            if {[catch {lofts::spice_number $value} parsed]} {
                error "lofts: $path:$number: $name is not a plain number ('$value')"
            }
            dict set params $name $parsed
        }
    }
    if {[dict size $params] == 0} {
        error "lofts: $path has no .param line"
    }
    return $params
}

# columns of a wrdata file written with wr_singlescale and wr_vecnames
proc lofts::read_table {path names} {
    if {![file readable $path]} {
        error "lofts: cannot read waveform $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "time"} {
        error "lofts: $path has no header line starting with time"
    }
    set columns {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "lofts: $path has no column $name"
        }
        lappend columns $index
    }
    set table [dict create time {}]
    foreach name $names {
        dict set table $name {}
    }
    set width [llength $header]
    set previous -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "lofts: $path:$number: expected $width values, found [llength $values]"
        }
        foreach value $values {
            if {![lofts::finite_number $value]} {
                error "lofts: $path:$number: '$value' is not a finite number"
            }
        }
        set time [lindex $values 0]
        if {$time < $previous} {
            error "lofts: $path:$number: time runs backwards"
        }
        set previous $time
        dict lappend table time $time
        foreach name $names index $columns {
            dict lappend table $name [lindex $values $index]
        }
    }
    if {[llength [dict get $table time]] < 2} {
        error "lofts: $path holds fewer than two points"
    }
    return $table
}

proc lofts::_covers {times from to} {
    if {$from > $to} {
        error "lofts: window from $from to $to is inverted"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "lofts: window from $from to $to lies outside the data ([lindex $times 0] to [lindex $times end])"
    }
}

# linear interpolation at one time
proc lofts::value_at {times values time} {
    lofts::_covers $times $time $time
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# the points inside a window, with interpolated end points
proc lofts::_window {times values from to} {
    lofts::_covers $times $from $to
    set window_times [list $from]
    set window_values [list [lofts::value_at $times $values $from]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    lappend window_times $to
    lappend window_values [lofts::value_at $times $values $to]
    return [list $window_times $window_values]
}

# trapezoidal integral over a window
proc lofts::integral {times values from to} {
    lassign [lofts::_window $times $values $from $to] window_times window_values
    set sum 0.0
    set t0 [lindex $window_times 0]
    set v0 [lindex $window_values 0]
    foreach t1 [lrange $window_times 1 end] v1 [lrange $window_values 1 end] {
        set sum [expr {$sum + ($t1 - $t0) * ($v0 + $v1) / 2.0}]
        set t0 $t1
        set v0 $v1
    }
    return $sum
}

proc lofts::average {times values from to} {
    if {$to <= $from} {
        error "lofts: window from $from to $to is empty"
    }
    return [expr {[lofts::integral $times $values $from $to] / ($to - $from)}]
}

proc lofts::maximum {times values from to} {
    lassign [lofts::_window $times $values $from $to] window_times window_values
    set best [lindex $window_values 0]
    foreach value $window_values {
        if {$value > $best} {
            set best $value
        }
    }
    return $best
}

proc lofts::minimum {times values from to} {
    lassign [lofts::_window $times $values $from $to] window_times window_values
    set least [lindex $window_values 0]
    foreach value $window_values {
        if {$value < $least} {
            set least $value
        }
    }
    return $least
}

# first time inside a window at which the values are below a level, interpolated
proc lofts::first_below {times values from to level} {
    lassign [lofts::_window $times $values $from $to] window_times window_values
    set t0 [lindex $window_times 0]
    set v0 [lindex $window_values 0]
    if {$v0 < $level} {
        return $t0
    }
    foreach t1 [lrange $window_times 1 end] v1 [lrange $window_values 1 end] {
        if {$v1 < $level} {
            return [expr {$t0 + double($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    error "lofts: the values stay at or above [format %.4g $level] from $from to $to"
}
