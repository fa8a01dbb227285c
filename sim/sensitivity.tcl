source [file join [file dirname [file dirname [file normalize [info script]]]] dac trim.tcl]

namespace eval lofts::sensitivity {
    variable corner tt
    variable temperature -40
    variable half xp
    variable table dac/sensitivity_table.txt
}

# the devices that the deck shifted, each with the step that its instance read back
proc lofts::sensitivity::devices {text path} {
    set errors [lofts::ngspice_errors $text]
    if {[llength $errors] > 0} {
        error "sensitivity: $path: [lindex $errors 0]"
    }
    set devices {}
    set seen [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match "device *" $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 8} {
            error "sensitivity: $path:$number: cannot read '$line'"
        }
        lassign $words - device kind parameter w l m step
        foreach {name value} [list w $w l $l m $m step $step] {
            if {![lofts::finite_number $value]} {
                error "sensitivity: $path:$number: $name '$value' of $device is not a number"
            }
        }

        # the deck shifts delvto by 1 mV and the scale by 1 %
        if {abs($step - 1) > 1e-6} {
            error "sensitivity: $path:$number: $device read back a step of $step, not 1"
        }
        if {[dict exists $seen $device]} {
            error "sensitivity: $path:$number: $device shifted twice"
        }
        dict set seen $device 1
        lappend devices [dict create device $device kind $kind parameter $parameter w $w l $l m $m]
    }
    if {[llength $devices] == 0} {
        error "sensitivity: $path names no device"
    }
    return $devices
}

proc lofts::sensitivity::charges {path timing} {
    set table [lofts::read_table $path {ioutp ioutn}]
    set charges [dict create]
    foreach half {p n} {
        set charge [lofts::integral [dict get $table time] [dict get $table iout$half] \
            [dict get $timing window_start] [dict get $timing window_end]]
        if {$charge <= 0} {
            error "sensitivity: the pulse charge [format %.3g $charge] C of half $half in $path is not positive"
        }
        dict set charges $half $charge
    }
    return $charges
}

# each device's change of the pulse charge of both halves, in % per step
proc lofts::sensitivity::rows {folder devices timing} {
    set nominal [charges [file join $folder sensitivity_nominal.txt] $timing]
    set rows {}
    foreach device $devices {
        set shifted [charges [file join $folder sensitivity_[dict get $device device].txt] $timing]
        foreach half {p n} {
            dict set device change_$half [expr {100.0 * ([dict get $shifted $half] / [dict get $nominal $half] - 1)}]
        }
        lappend rows $device
    }
    return [list $nominal $rows]
}

proc lofts::sensitivity::main {} {
    variable corner
    variable temperature
    variable half
    variable table
    set root $lofts::trim::root
    set corners [lofts::trim::read_corners [file join $root [dict get $lofts::trim::inputs limits]]]
    set inputs [dict replace $lofts::trim::inputs temperature $temperature]
    set folder [file join $root build sim sensitivity]
    file delete -force $folder
    file mkdir $folder
    set code [lofts::trim_code [file join $root dac trim_table.txt] $corner]
    set run [lofts::write_bench_deck [file join $root sim sensitivity.sp] [file join $folder sensitivity.sp] \
        [lofts::trim::header [lofts::trim::find_corner $corners $corner] $inputs] $code]
    set log [file join $folder sensitivity.log]
    set devices [devices [lofts::run_ngspice $run $folder sensitivity.log 3600] $log]

    set timing [lofts::bench_timing [file join $root benches timing.spice]]
    lassign [rows $folder $devices $timing] nominal rows
    set comments [list \
        "$corner, $temperature C, trim code $code, both halves pulsing, nominal pulse charge\
[format %.5f [expr {[dict get $nominal p] * 1e12}]] pC of OUTP and [format %.5f [expr {[dict get $nominal n] * 1e12}]] pC of OUTN" \
        "change of each pulse charge in % per mV of delvto or per % of the capacitor's scale"]
    set path [file join $root $table]
    set handle [open $path w]
    puts -nonewline $handle [lofts::format_sensitivity_table $rows $half $comments]
    close $handle

    set result [lofts::read_sensitivity_table $path $half]
    puts [format "%-18s %-5s %-9s %9s %10s %10s %10s" device kind parameter sigma change_p change_n per_sigma]
    foreach row [dict get $result rows] {
        set sigma [lofts::parameter_sigma [dict get $row kind] [dict get $row parameter] \
            [dict get $row w] [dict get $row l] [dict get $row m]]
        puts [format "%-18s %-5s %-9s %9.4f %10.5f %10.5f %10.5f" [dict get $row device] [dict get $row kind] \
            [dict get $row parameter] $sigma [dict get $row change_p] [dict get $row change_n] \
            [expr {[dict get $row change_p] * $sigma}]]
    }
    puts "sigma_half_pct = [format %.4f [dict get $result sigma_half_pct]]"
    puts "sigma_difference_pct = [format %.4f [dict get $result sigma_difference_pct]]"
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {lofts::sensitivity::main} message]} {
        puts stderr $message
        exit 1
    }
}
