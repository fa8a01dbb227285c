namespace eval lofts {
    variable trim_bits 4
}

proc lofts::trim_check {code} {
    variable trim_bits
    if {![string is entier -strict $code] || $code < 0 || $code >= (1 << $trim_bits)} {
        error "lofts: trim code '$code' is not a whole number from 0 to [expr {(1 << $trim_bits) - 1}]"
    }
    return $code
}

# the .param line that sets the trim sources of the benches
proc lofts::trim_params {code} {
    variable trim_bits
    lofts::trim_check $code
    set items {}
    for {set bit 0} {$bit < $trim_bits} {incr bit} {
        lappend items trim_bit$bit=[expr {($code >> $bit) & 1}]
    }
    return ".param [join $items]"
}

# corner and code on each line, comments start with a star
proc lofts::read_trim_table {path} {
    if {![file readable $path]} {
        error "lofts: cannot read trim table $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set table [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            error "lofts: $path:$number: expected a corner and a code"
        }
        lassign $words corner code
        if {[dict exists $table $corner]} {
            error "lofts: $path:$number: corner $corner given twice"
        }
        if {[catch {lofts::trim_check $code} message]} {
            error "lofts: $path:$number: [string range $message 7 end]"
        }
        dict set table $corner $code
    }
    if {[dict size $table] == 0} {
        error "lofts: $path holds no trim code"
    }
    return $table
}

proc lofts::trim_code {path corner} {
    set table [lofts::read_trim_table $path]
    if {![dict exists $table $corner]} {
        error "lofts: $path has no trim code for corner $corner"
    }
    return [dict get $table $corner]
}

# the code whose ratio lies nearest the target, the lower code on a tie
proc lofts::pick_code {ratios target} {
    if {[dict size $ratios] == 0} {
        error "lofts: no trim code was measured"
    }
    set values [dict values $ratios]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$target < $low || $target > $high} {
        error "lofts: target [format %.4g $target] lies outside the measured ratios [format %.4g $low] to [format %.4g $high]"
    }
    set best ""
    foreach code [lsort -integer [dict keys $ratios]] {
        set distance [expr {abs([dict get $ratios $code] - $target)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    return $best
}

# a bench deck behind its models, netlist and trim code, with its own includes made absolute
proc lofts::write_bench_deck {deck run lines code} {
    if {![file readable $deck]} {
        error "lofts: no bench deck $deck"
    }
    set handle [open $deck r]
    set source [split [read $handle] \n]
    close $handle
    set text [list "[lindex $source 0], trim code $code" {*}$lines [lofts::trim_params $code]]
    foreach line [lrange $source 1 end] {
        if {[regexp {^\.include\s+(\S+)$} $line -> name] && [file pathtype $name] eq "relative"} {
            set line ".include [file normalize [file join [file dirname $deck] $name]]"
        }
        lappend text $line
    }
    set handle [open $run w]
    puts $handle [join $text \n]
    close $handle
    return $run
}
