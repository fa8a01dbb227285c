package provide lofts 0.1

namespace eval lofts {
    namespace export mag_read mag_bbox mag_ports tap_count
}

# one .mag file into its rects and port labels, in um
proc lofts::mag_read {path} {
    if {![file readable $path]} {
        error "lofts: cannot read layout $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    if {[lindex $lines 0] ne "magic"} {
        error "lofts: $path is not a Magic layout"
    }
    set scale 1.0
    set layer ""
    set rects {}
    set ports {}
    set pending ""
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        switch -- [lindex $words 0] {
            magic - tech - timestamp - use - transform - box - string - properties - checkpaint {}
            magscale {
                lassign [lrange $words 1 2] numerator denominator
                if {![string is integer -strict $numerator] || ![string is integer -strict $denominator]
                        || $numerator <= 0 || $denominator <= 0} {
                    error "lofts: $path:$number: bad magscale"
                }
                set scale [expr {double($numerator) / $denominator}]
            }
            << {
                set layer [lindex $words 1]
                if {$layer eq "end"} {
                    set ended 1
                    break
                }
            }
            rect {
                set box [lofts::_box $path $number [lrange $words 1 4] [llength $words] 5]
                if {$layer eq ""} {
                    error "lofts: $path:$number: rect outside a layer"
                }
                if {$layer eq "checkpaint"} continue
                lappend rects [list $layer {*}[lofts::_scale $box $scale]]
            }
            rlabel - flabel {
                set count [expr {[lindex $words 0] eq "rlabel" ? 8 : 13}]
                set box [lofts::_box $path $number [lrange $words 2 5] [llength $words] $count]
                set pending [list [lindex $words end] [lindex $words 1] {*}[lofts::_scale $box $scale]]
            }
            port {
                if {$pending eq ""} {
                    error "lofts: $path:$number: port without a label"
                }
                lappend ports $pending
                set pending ""
            }
            default {
                error "lofts: $path:$number: unknown line '[string range $line 0 40]'"
            }
        }
    }
    if {!$ended} {
        error "lofts: $path has no end line"
    }
    if {[llength $rects] == 0} {
        error "lofts: $path has no geometry"
    }
    return [dict create rects $rects ports $ports]
}

proc lofts::_box {path number values length expected} {
    if {$length != $expected} {
        error "lofts: $path:$number: expected $expected fields, found $length"
    }
    foreach value $values {
        if {![string is integer -strict $value]} {
            error "lofts: $path:$number: '$value' is not a coordinate"
        }
    }
    lassign $values x1 y1 x2 y2
    if {$x2 < $x1 || $y2 < $y1} {
        error "lofts: $path:$number: inverted box"
    }
    return $values
}

# a lambda is 10 nm and magscale divides it, the grid is 5 nm
proc lofts::_scale {box scale} {
    set result {}
    foreach value $box {
        lappend result [expr {round($value * 10.0 * $scale / 5.0) * 5 / 1000.0}]
    }
    return $result
}

# the whole text of a file that must be there
proc lofts::read_text {path what} {
    if {![file readable $path]} {
        error "lofts: cannot read $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# bounding box of every rect, {x1 y1 x2 y2} in um
proc lofts::mag_bbox {path} {
    set rects [dict get [lofts::mag_read $path] rects]
    lassign [lrange [lindex $rects 0] 1 4] left bottom right top
    foreach rect $rects {
        lassign [lrange $rect 1 4] x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# port labels as {name layer x1 y1 x2 y2}, in um
proc lofts::mag_ports {path} {
    return [dict get [lofts::mag_read $path] ports]
}

# a whole count, written without padding or a leading zero, which Tcl would read as octal
proc lofts::_count {what value least} {
    if {![regexp {^(0|[1-9][0-9]*)$} $value] || $value < $least} {
        error "lofts: $what '$value' must be a whole number [expr {$least ? "above 0" : "not below 0"}]"
    }
    return $value
}

# strips of a given pitch that cover a width with some overhang on each side
proc lofts::tap_count {width pitch overhang} {
    foreach {name value} [list width $width pitch $pitch overhang $overhang] {
        if {![string is double -strict $value]} {
            error "lofts: $name '$value' is not a number"
        }
    }
    if {$width <= 0} {
        error "lofts: width $width must be positive"
    }
    if {$pitch <= 0} {
        error "lofts: pitch $pitch must be positive"
    }
    if {$overhang < 0} {
        error "lofts: overhang $overhang must not be negative"
    }
    set count [expr {int(ceil(($width + 2.0 * $overhang) / $pitch - 1e-9))}]
    return [expr {max($count, 1)}]
}
