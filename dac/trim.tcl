namespace eval lofts::trim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root tcl]
    package require lofts

    # the ratio is the mean OUTP current with DP every period over the static plateau, which a user
    # can measure on the pins. The target comes from the trim window of the sizing study (make window).
    # With attempt 8 the edge row holds at no code at ff_bcs and ff_wcs. Midway between the greatest
    # low boundary, 0.3302 at ss_wcs, and the least high one, 0.2998 at fs, lies 0.315, below the
    # ratio of code 0 at ss_wcs, so the target is the nearest that every corner reaches.
    variable inputs {
        target 0.331
        temperature 27
        vdd 1.2
        limits signoff/ssi_dac.limits.toml
    }
}

# process, capacitor and resistor extremes of each corner of the locked limits
proc lofts::trim::read_corners {path} {
    if {![file readable $path]} {
        error "trim: cannot read corners from $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set corners {}
    set corner ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$corner ne ""} {
                lappend corners $corner
            }
            set corner [expr {$line eq {[[corner]]} ? [dict create cap typ res typ] : ""}]
            continue
        }
        if {$corner eq "" || $line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "trim: $path:$number: cannot read '$line'"
        }
        if {$key in {name process cap res}} {
            if {![regexp {^"(\w+)"$} $value -> word]} {
                error "trim: $path:$number: $key is not a quoted word"
            }
            dict set corner $key $word
        }
    }
    if {$corner ne ""} {
        lappend corners $corner
    }
    if {[llength $corners] == 0} {
        error "trim: $path has no corner"
    }
    foreach corner $corners {
        foreach key {name process} {
            if {![dict exists $corner $key]} {
                error "trim: a corner of $path has no $key"
            }
        }
    }
    return $corners
}

proc lofts::trim::find_corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "trim: no corner named $name"
}

proc lofts::trim::header {corner inputs} {
    variable root
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
    return [list \
        ".lib [file join $models cornerMOSlv.lib] mos_[dict get $corner process]" \
        ".lib [file join $models cornerCAP.lib] cap_[dict get $corner cap]" \
        ".lib [file join $models cornerRES.lib] res_[dict get $corner res]" \
        ".temp [dict get $inputs temperature]" \
        ".param vdd=[dict get $inputs vdd]" \
        ".include [file join $root dac ssi_dac.spice]"]
}

# the static plateau does not depend on the code, because C carries no current then
proc lofts::trim::static_current {corner inputs folder} {
    variable root
    set run [lofts::write_bench_deck [file join $root benches static.sp] [file join $folder static.sp] [header $corner $inputs] 0]
    set text [lofts::run_ngspice $run $folder static.log 120]
    if {![regexp -line {^static_ua = (\S+)$} $text -> value] || ![lofts::finite_number $value]} {
        error "trim: no static_ua in [file join $folder static.log]"
    }
    if {$value <= 0} {
        error "trim: the static plateau of $value uA is not positive"
    }
    return [expr {$value * 1e-6}]
}

proc lofts::trim::mean_current {corner inputs code folder} {
    variable root
    set run_folder [file join $folder code_$code]
    file mkdir $run_folder
    set run [lofts::write_bench_deck [file join $root benches charge.sp] [file join $run_folder charge.sp] [header $corner $inputs] $code]
    lofts::run_ngspice $run $run_folder charge.log 900
    set timing [lofts::bench_timing [file join $root benches timing.spice]]
    set figures [lofts::bench_report charge $run_folder $timing]
    return [expr {[dict get $figures charge_pc] * 1e-12 / [dict get $timing ts]}]
}

# bisection on codes whose ratio grows with the code, then the nearest measured code
proc lofts::trim::search {measure target} {
    set ratios [dict create]
    foreach code {0 15} {
        dict set ratios $code [{*}$measure $code]
    }
    lofts::pick_code $ratios $target
    set low 0
    set high 15
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        dict set ratios $middle [{*}$measure $middle]
        if {[dict get $ratios $middle] <= $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [dict create code [lofts::pick_code $ratios $target] ratios $ratios]
}

proc lofts::trim::ratio {corner inputs folder static code} {
    expr {[mean_current $corner $inputs $code $folder] / $static}
}

proc lofts::trim::run_corner {name} {
    variable root
    variable inputs
    set corners [read_corners [file join $root [dict get $inputs limits]]]
    set corner [find_corner $corners $name]
    set folder [file join $root build trim $name]
    file delete -force $folder
    file mkdir $folder
    set static [static_current $corner $inputs $folder]
    set result [search [list lofts::trim::ratio $corner $inputs $folder $static] [dict get $inputs target]]

    set handle [open [file join $root build trim $name.txt] w]
    puts $handle "$name [dict get $result code]"
    close $handle
    puts [format "%s: static plateau %.3f uA, code %d" $name [expr {$static * 1e6}] [dict get $result code]]
    dict for {code ratio} [dict get $result ratios] {
        puts [format "  code %2d ratio %.4f" $code $ratio]
    }
}

# the table from the corners' results, in the order of the limits file
proc lofts::trim::write_table {} {
    variable root
    variable inputs
    set corners [read_corners [file join $root [dict get $inputs limits]]]
    set lines [list "* written by the trim search (dac/trim.tcl), do not edit by hand"]
    foreach corner $corners {
        set name [dict get $corner name]
        set path [file join $root build trim $name.txt]
        if {![file readable $path]} {
            error "trim: no result for corner $name in $path"
        }
        set handle [open $path r]
        set line [string trim [read $handle]]
        close $handle
        if {![regexp "^$name (\\d+)\$" $line -> code]} {
            error "trim: garbled result '$line' in $path"
        }
        lappend lines "$name [lofts::trim_check $code]"
    }
    set path [file join $root build trim trim_table.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    lofts::read_trim_table $path
    puts "wrote $path"
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            corner { lofts::trim::run_corner [lindex $argv 1] }
            table { lofts::trim::write_table }
            corners {
                set path [file join $lofts::trim::root [dict get $lofts::trim::inputs limits]]
                puts [lmap corner [lofts::trim::read_corners $path] {dict get $corner name}]
            }
            default { error "trim: usage: trim.tcl corner NAME | table | corners" }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
