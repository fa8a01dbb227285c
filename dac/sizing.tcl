namespace eval lofts::sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root tcl]
    package require lofts

    # the timing is sized with the trim code at mid-scale. A 60 ns margin is the shortest multiple
    # of 10 ns that keeps C inside the trim range of 1 to 8 units with the tt device data.
    variable inputs {
        fs 2.56e6
        plateau 10e-6
        iref0 5e-6
        vref 0.35
        vcm 0.6
        vdd 1.2
        margin_ns 60
        trim_units {1 2 4 8}
        trim_code 8
        trim_range 0.15
        trim_step 0.03
    }
    variable device_names {vchg va1 vth5 vdsat3 vds3_deep cg5 cgb cch3 c_unit}

    # units in series in each stack of the schematic, every other count one unit high. The W/L of a
    # stack is that of its units in parallel over its height.
    variable stacks {m1_units 2 m2_units 2 m7_units 2 m8_units 2 booster_units 2 load_units 4 q_units 4 clamp_units 2 sense_units 2 sense_load_units 5 release_units 2}
    variable header "* written by the sizing code (dac/sizing.tcl), do not edit by hand"
}

proc lofts::sizing::number {value} {
    lofts::finite_number $value
}

proc lofts::sizing::words {line} {
    regexp -all -inline {\S+} $line
}

proc lofts::sizing::read_params {path} {
    if {![file readable $path]} {
        error "sizing: no parameter file $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set params [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set items [words $line]
        if {[lindex $items 0] ne ".param"} {
            error "sizing: unparsed line $number in $path: $line"
        }
        foreach item [lrange $items 1 end] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $item -> name value]} {
                error "sizing: unparsed item '$item' on line $number in $path"
            }
            if {[dict exists $params $name]} {
                error "sizing: parameter $name set twice in $path"
            }
            dict set params $name $value
        }
    }
    if {[dict size $params] == 0} {
        error "sizing: no parameters in $path"
    }

    # unit counts are whole numbers
    dict for {name value} $params {
        if {[string match *_units $name] && !([string is entier -strict $value] && $value >= 1)} {
            error "sizing: $name = $value in $path is not a whole number of units"
        }
    }
    return $params
}

# values replaced in place, so every name keeps its line
proc lofts::sizing::write_params {path values} {
    variable header
    set old [read_params $path]
    dict for {name value} $values {
        if {![dict exists $old $name]} {
            error "sizing: $path has no parameter $name"
        }
        if {![string is entier -strict $value]} {
            error "sizing: $name = $value is not a whole number of units"
        }
    }

    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set text [list $header]
    foreach line $lines {
        set old_items [words $line]
        if {[lindex $old_items 0] ne ".param"} continue
        set items {}
        foreach item [lrange $old_items 1 end] {
            regexp {^([^=]+)=} $item -> name
            if {[dict exists $values $name]} {
                set item $name=[dict get $values $name]
            }
            lappend items $item
        }
        lappend text ".param [join $items]"
    }

    set temporary $path.new
    set handle [open $temporary w]
    puts $handle [join $text \n]
    close $handle
    file rename -force $temporary $path

    set new [read_params $path]
    if {[lsort [dict keys $new]] ne [lsort [dict keys $old]]} {
        error "sizing: rewriting $path changed its parameter names"
    }
    return $new
}

proc lofts::sizing::unit_counts {params names} {
    set counts [dict create]
    foreach name $names {
        if {![dict exists $params $name]} {
            error "sizing: no $name in the parameter file"
        }
        set value [dict get $params $name]
        if {!([string is entier -strict $value] && $value >= 1)} {
            error "sizing: $name = $value in the parameter file is not a whole number of units"
        }
        dict set counts $name $value
    }
    return $counts
}

proc lofts::sizing::height {name} {
    variable stacks
    expr {[dict exists $stacks $name] ? [dict get $stacks $name] : 1}
}

# W/L of a device in units
proc lofts::sizing::size {counts name} {
    expr {double([dict get $counts $name]) / [height $name]}
}

# the stack height of every unit count that sets the m of a MOS device, from the series chains of a
# netlist. Devices of one count whose source is the drain of another form one stack.
proc lofts::sizing::netlist_stacks {path} {
    if {![file readable $path]} {
        error "sizing: no netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # continuation lines joined, control blocks left out
    set lines {}
    set control 0
    foreach line [split $text \n] {
        set line [string trim $line]
        set word [string tolower [lindex [words $line] 0]]
        if {$word eq ".control"} {
            set control 1
        }
        if {$control || $line eq "" || [string index $line 0] eq "*"} {
            if {$word eq ".endc"} {
                set control 0
            }
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "sizing: $path starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set groups [dict create]
    set scope ""
    foreach line $lines {
        set items [words $line]
        set word [string tolower [lindex $items 0]]
        if {$word eq ".subckt"} {
            set scope [lindex $items 1]
            continue
        }
        if {$word eq ".ends"} {
            set scope ""
            continue
        }
        set model [lsearch -regexp $items {^sg13_(lv|hv)_(nmos|pmos)$}]
        if {![regexp -nocase {^x} $word] || $model < 0} continue
        if {$model != 5} {
            error "sizing: unparsed device line in $path: $line"
        }
        set m [lsearch -all -inline -regexp [lrange $items 6 end] {^m=}]
        if {[llength $m] == 0 || [regexp {^m=[0-9]+$} [lindex $m 0]]} continue
        if {[llength $m] > 1 || ![regexp {^m=\{([A-Za-z_][A-Za-z0-9_]*)\}$} [lindex $m 0] -> name]} {
            error "sizing: unparsed unit count in $path: $line"
        }
        lassign $items device drain gate source
        dict lappend groups [list $scope $name] [list $device $drain $gate $source]
    }

    set heights [dict create]
    dict for {key devices} $groups {
        lassign $key scope name
        set stack [dict create]
        foreach device $devices {
            dict set stack [lindex $device 0] [lindex $device 0]
        }

        # a device whose source is the drain of another stands on it
        foreach lower $devices {
            foreach upper $devices {
                if {$upper eq $lower || [lindex $upper 3] ne [lindex $lower 1]} continue
                if {[lindex $upper 2] ne [lindex $lower 2]} {
                    error "sizing: [lindex $upper 0] stands on [lindex $lower 0] in $path with another gate"
                }
                set from [dict get $stack [lindex $upper 0]]
                set to [dict get $stack [lindex $lower 0]]
                dict for {device label} $stack {
                    if {$label eq $from} {
                        dict set stack $device $to
                    }
                }
            }
        }
        set sizes [dict create]
        foreach label [dict values $stack] {
            dict incr sizes $label
        }
        foreach height [dict values $sizes] {
            if {[dict exists $heights $name] && [dict get $heights $name] != $height} {
                error "sizing: $name sets stacks of [dict get $heights $name] and $height units in $path"
            }
            dict set heights $name $height
        }
    }
    if {[dict size $heights] == 0} {
        error "sizing: no device of $path takes its m from a unit count"
    }
    return $heights
}

# the stack heights of a netlist against those of the sizing code, with the stacks that it must hold
proc lofts::sizing::check_stacks {path {names ""}} {
    variable stacks
    set heights [netlist_stacks $path]
    if {$names eq ""} {
        set names [dict keys $stacks]
    }
    foreach name $names {
        if {![dict exists $heights $name]} {
            error "sizing: no device of $path takes its m from $name"
        }
    }
    dict for {name height} $heights {
        if {$height != [height $name]} {
            error "sizing: $path stacks $name $height high, the sizing code [height $name]"
        }
    }
    return $heights
}

# mirror ratios from the W/L of the parameter file's stacks
proc lofts::sizing::check_units {params inputs} {
    set names {m1_units m2_units m5p_units m5n_units m7_units p_units charge_units m8_units q_units booster_units load_units}
    set counts [unit_counts $params $names]
    set m5p_units [dict get $counts m5p_units]
    set m5n_units [dict get $counts m5n_units]
    if {$m5p_units != $m5n_units} {
        error "sizing: M5 has $m5p_units units in half P and $m5n_units in half N, they must be equal"
    }
    if {$m5p_units % 10 != 0} {
        error "sizing: M5 has $m5p_units units, not a multiple of ten"
    }

    set m2 [size $counts m2_units]
    set m5 [size $counts m5p_units]
    set ratio [expr {$m5 / $m2}]
    set iref0 [dict get $inputs iref0]
    set plateau [dict get $inputs plateau]
    if {abs($ratio * $iref0 - $plateau) > 1e-6 * $plateau} {
        error [format "sizing: M5 of W/L %g units over M2 of W/L %g units gives a plateau of %.7g uA at Iref0 = %.7g uA, not %.7g uA" \
            $m5 $m2 [expr {$ratio * $iref0 * 1e6}] [expr {$iref0 * 1e6}] [expr {$plateau * 1e6}]]
    }

    # booster at the current density of M2, so that it holds a1 at the gate voltage of M2
    set currents [branch_currents $counts $inputs]
    set load [dict get $currents booster_load]
    set booster [size $counts booster_units]
    set density [expr {$load / $booster}]
    set reference [expr {$iref0 / $m2}]
    if {abs($density - $reference) > 1e-9 * $reference} {
        error [format "sizing: a booster load of %.7g uA (M8, MQ and ML of W/L %g, %g and %g units) runs MB of W/L %g units at %.7g uA per unit and M2 at %.7g uA per unit, so the booster would not hold a1 at the gate voltage of M2" \
            [expr {$load * 1e6}] [size $counts m8_units] [size $counts q_units] [size $counts load_units] $booster \
            [expr {$density * 1e6}] [expr {$reference * 1e6}]]
    }

    # the clamp carries the charging current less Iref1
    set k [expr {[size $counts m1_units] / $m2}]
    set iref1 [expr {$k * $iref0}]
    set charging [dict get $currents charging]
    if {$charging <= $iref1 * (1 + 1e-9)} {
        error [format "sizing: the charging current of %.7g uA (M7 of W/L %g, MP of %g and MC of %g units) is not above Iref1 = %.7g uA, so the clamp would carry nothing" \
            [expr {$charging * 1e6}] [size $counts m7_units] [size $counts p_units] [size $counts charge_units] [expr {$iref1 * 1e6}]]
    }
    return [dict create k $k mirror_ratio $ratio m5_units $m5p_units \
        charge_ratio [expr {[size $counts m7_units] / $m2 * [size $counts charge_units] / [size $counts p_units]}]]
}

# every cascode at the current density of M4, so that the devices below the cascodes see about the
# drain voltage of M2
proc lofts::sizing::check_cascodes {params} {
    set names {m1_units m2_units m3_units m4_units m5p_units m6_units m8_units m9_units booster_units booster_cascode_units}
    set counts [unit_counts $params $names]
    set reference [expr {[size $counts m2_units] / [dict get $counts m4_units]}]
    set off {}
    foreach {cascode units device below} {M3 m3_units M1 m1_units M9 m9_units M8 m8_units M6 m6_units M5 m5p_units
            MBC booster_cascode_units MB booster_units} {
        set density [expr {[size $counts $below] / [dict get $counts $units]}]
        if {abs($density / $reference - 1) > 1e-9} {
            lappend off [format "%s on %s at %.4g" $cascode $device [expr {$density / $reference}]]
        }
    }
    if {[llength $off] > 0} {
        error "sizing: cascodes off the current density of M4, in times that density: [join $off {, }]"
    }
}

# currents of the bias branches, the charging source and the booster load from the W/L of the stacks
proc lofts::sizing::branch_currents {counts inputs} {
    set iref0 [dict get $inputs iref0]
    set m2 [size $counts m2_units]
    set pbias [expr {$iref0 * [size $counts m7_units] / $m2}]
    set boost_bias [expr {$iref0 * [size $counts m8_units] / $m2}]
    dict create pbias $pbias \
        charging [expr {$pbias * [size $counts charge_units] / [size $counts p_units]}] \
        boost_bias $boost_bias booster_load [expr {$boost_bias * [size $counts load_units] / [size $counts q_units]}] \
        m5p [expr {$iref0 * [size $counts m5p_units] / $m2}] m5n [expr {$iref0 * [size $counts m5n_units] / $m2}]
}

# average currents from the supplies over one period, each M5 on all period as the warm start keeps
# it. The pulse of half P goes to its output in phase 2 and is not supply current. The clamp current
# into VREF is left out, as it depends on the discharge time.
proc lofts::sizing::supply_split {params inputs} {
    set names {m2_units m5p_units m5n_units m7_units p_units charge_units m8_units q_units load_units}
    set counts [unit_counts $params $names]
    if {![dict exists $inputs iref0]} {
        error "sizing: no iref0 in the inputs"
    }
    set iref0 [dict get $inputs iref0]
    if {![number $iref0] || $iref0 <= 0} {
        error "sizing: Iref0 = $iref0 is not a positive current"
    }

    set currents [branch_currents $counts $inputs]
    dict with currents {}
    return [dict create iref0 [expr {double($iref0)}] pbias_branch $pbias boost_bias_branch $boost_bias \
        booster_load_p $booster_load booster_load_n $booster_load \
        charging_source_p [expr {$charging / 2}] charging_source_n [expr {$charging / 2}] \
        m5_plateau_p [expr {$m5p / 2}] m5_plateau_n $m5n]
}

# lines of the form name = number, each name exactly once
proc lofts::sizing::parse_values {text names source} {
    set values [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^\\s*$name\\s*=(.*)\$" $text]
        set count [expr {[llength $found] / 2}]
        if {$count == 0} {
            error "sizing: no value of $name in $source"
        }
        if {$count > 1} {
            error "sizing: $name is printed $count times in $source"
        }
        set value [string trim [lindex $found 1]]
        if {![number $value]} {
            error "sizing: $name = '$value' in $source is not a number"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

proc lofts::sizing::check_device {device} {
    variable device_names
    foreach name $device_names {
        if {![dict exists $device $name]} {
            error "sizing: no $name in the device data"
        }
        set value [dict get $device $name]
        if {![number $value]} {
            error "sizing: $name = '$value' in the device data is not a number"
        }
        set $name $value
    }
    foreach name {vchg vth5 vdsat3 vds3_deep c_unit} {
        if {[set $name] <= 0} {
            error "sizing: $name = [set $name] must be above 0"
        }
    }
    foreach name {cg5 cgb cch3} {
        if {[set $name] < 0} {
            error "sizing: $name = [set $name] must not be below 0"
        }
    }
    if {$va1 <= $vth5} {
        error "sizing: the plateau gate voltage va1 = $va1 V is not above the threshold vth5 = $vth5 V of M5"
    }
    if {$vds3_deep >= $vdsat3} {
        error "sizing: the deep triode drain voltage vds3_deep = $vds3_deep V of M3 is not below its saturation voltage vdsat3 = $vdsat3 V"
    }
}

# equation 5 of the SSI paper, with the channel of the triode M3 in the fall.
# tsat spans regions R.1 and R.2, so it ends with M3 in deep triode rather than at its saturation edge.
# the fall starts from the charging level that the clamp replica sets in phase 1.
# the booster holds a1 flat through R.1, so the plateau lasts until M3 leaves saturation as before.
# In R.2 it lifts the gate of M3 only as fast as its load charges the compensation capacitor, so a1
# starts to fall there and tsat keeps its form.
proc lofts::sizing::times {device inputs k units} {
    variable device_names
    check_device $device
    foreach name $device_names {
        set $name [dict get $device $name]
    }
    set current [expr {$k * [dict get $inputs iref0]}]
    if {$vchg <= $va1 + $vdsat3} {
        error "sizing: the charging level vchg = $vchg V is not above va1 + vdsat3 = [expr {$va1 + $vdsat3}] V"
    }
    set capacitance [expr {$units * $c_unit}]
    set tsat [expr {($capacitance * ($vchg - $va1 - $vdsat3) + ($capacitance + $cch3) * ($vdsat3 - $vds3_deep)) / $current}]
    set tlin [expr {($capacitance + $cg5 + $cgb + $cch3) * ($va1 - $vth5) / $current}]
    return [dict create tsat $tsat tlin $tlin]
}

proc lofts::sizing::mid_units {inputs} {
    set units 0
    set bit 0
    foreach trim [dict get $inputs trim_units] {
        if {[dict get $inputs trim_code] & (1 << $bit)} {
            incr units $trim
        }
        incr bit
    }
    return $units
}

# largest C in MIM units, counting the trim units at mid-code, that ends the margin before phase 2 ends
proc lofts::sizing::choose_units {device inputs k} {
    set phase [expr {0.5 / [dict get $inputs fs]}]
    set available [expr {$phase - [dict get $inputs margin_ns] * 1e-9}]
    set fixed [total [times $device $inputs $k 0]]
    set slope [expr {[total [times $device $inputs $k 1]] - $fixed}]

    # rounding near the limit is settled on the times themselves
    set units [expr {max(0, int(floor(($available - $fixed) / $slope)))}]
    while {[total [times $device $inputs $k [expr {$units + 1}]]] <= $available} {
        incr units
    }
    while {$units > 0 && [total [times $device $inputs $k $units]] > $available} {
        incr units -1
    }

    set least [expr {[mid_units $inputs] + 1}]
    if {$units < $least} {
        error [format "sizing: no whole number of MIM units fits the timing window, %d units (one fixed and %d of trim) need %.2f ns and %.2f ns are left before the margin" \
            $least [expr {$least - 1}] [expr {[total [times $device $inputs $k $least]] * 1e9}] [expr {$available * 1e9}]]
    }
    return $units
}

proc lofts::sizing::total {times} {
    expr {[dict get $times tsat] + [dict get $times tlin]}
}

# trim range and step as fractions of C at mid-code
proc lofts::sizing::check_trim {units inputs} {
    set trims [dict get $inputs trim_units]
    set lsb [lindex $trims 0]
    set bit 0
    foreach trim $trims {
        if {![string is entier -strict $trim] || $trim != $lsb << $bit || $lsb < 1} {
            error "sizing: the trim units [list $trims] are not binary"
        }
        incr bit
    }
    set full [expr {(1 << $bit) - 1}]
    set code [dict get $inputs trim_code]
    if {![string is entier -strict $code] || $code < 0 || $code > $full} {
        error "sizing: trim code $code is outside 0 to $full"
    }

    set mid [mid_units $inputs]
    set low [expr {double(-$mid) / $units}]
    set high [expr {double($full * $lsb - $mid) / $units}]
    set step [expr {double($lsb) / $units}]
    set range [dict get $inputs trim_range]
    set most [dict get $inputs trim_step]
    if {$low > -$range} {
        error [format "sizing: the trim units reach %.2f %% of C, short of -%g %%" [expr {$low * 100}] [expr {$range * 100}]]
    }
    if {$high < $range} {
        error [format "sizing: the trim units reach +%.2f %% of C, short of +%g %%" [expr {$high * 100}] [expr {$range * 100}]]
    }
    if {$step > $most} {
        error [format "sizing: the trim step is %.2f %% of C, over %g %%" [expr {$step * 100}] [expr {$most * 100}]]
    }
    return [dict create low $low high $high step $step]
}

proc lofts::sizing::run_op {folder inputs} {
    variable root
    variable device_names
    set params [read_params [file join $root dac ssi_dac_params.spice]]
    set counts [unit_counts $params {m1_units m2_units m5p_units m5n_units m7_units p_units charge_units m8_units q_units load_units}]
    set currents [branch_currents $counts $inputs]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder sizing_bias.spice] w]
    puts $handle [format ".param iref0=%s vref=%s vcm=%s vdd=%s" \
        [dict get $inputs iref0] [dict get $inputs vref] [dict get $inputs vcm] [dict get $inputs vdd]]
    puts $handle [format ".param iref1=%.9g charging=%.9g" \
        [expr {[dict get $inputs iref0] * [size $counts m1_units] / [size $counts m2_units]}] [dict get $currents charging]]
    close $handle

    set deck [file join $root dac sizing_op.sp]
    set text [lofts::run_ngspice $deck $folder sizing_op.log 120]
    set device [parse_values $text $device_names [file join $folder sizing_op.log]]
    check_device $device
    return $device
}

# the pulse bench at the sizing's own bias, with the two crossings measured in its last discharge
proc lofts::sizing::pulse_deck {bench inputs device} {
    variable root
    if {![file readable $bench]} {
        error "sizing: no pulse bench $bench"
    }
    set handle [open $bench r]
    set lines [lrange [split [read $handle] \n] 1 end]
    close $handle
    set folder [file dirname [file normalize $bench]]
    set half [expr {[dict get $inputs vdd] / 2.0}]

    set deck [list "sizing pulse run of $bench" \
        ".lib cornerMOSlv.lib mos_tt" \
        ".lib cornerCAP.lib cap_typ" \
        ".temp 27" \
        ".param vdd=[dict get $inputs vdd]" \
        [lofts::trim_params [dict get $inputs trim_code]] \
        ".include [file join $root dac ssi_dac.spice]"]
    set controls 0
    set transients 0
    set ends 0
    foreach line $lines {
        set items [words $line]
        set word [string tolower [lindex $items 0]]
        set name [string trim [lindex $items 1] {"'}]
        if {$word in {.include .inc} && [file pathtype $name] eq "relative"} {
            set line "$word [file join $folder $name]"
        }
        if {$word eq ".endc"} {
            incr ends
            lappend deck \
                "let vds3 = v(xdut.topp) - v(xdut.xp.a1)" \
                "meas tran open when v(phi1)=$half fall=last" \
                "meas tran saturation_end when vds3=[dict get $device vds3_deep] fall=1 td=\$&open" \
                "meas tran fall_end when v(xdut.xp.a1)=[dict get $device vth5] fall=1 td=\$&open" \
                "let tsat_simulated_ns = (saturation_end - open) * 1e9" \
                "let tlin_simulated_ns = (fall_end - saturation_end) * 1e9" \
                "print tsat_simulated_ns tlin_simulated_ns"
        }
        lappend deck $line
        if {$word eq ".control"} {
            incr controls
            lappend deck "set num_threads=1" \
                "alter vref dc=[dict get $inputs vref]" \
                "alter vcm dc=[dict get $inputs vcm]" \
                "alter iref dc=[dict get $inputs iref0]"
        }
        if {$controls && !$ends && $word eq "tran"} {
            incr transients
        }
    }
    if {$controls != 1 || $ends != 1 || $transients != 1} {
        error "sizing: $bench must hold one control block with one tran"
    }
    return [join $deck \n]
}

proc lofts::sizing::run_pulse {folder inputs device} {
    variable root
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder sizing_pulse.sp]
    set handle [open $deck w]
    puts $handle [pulse_deck [file join $root benches pulse.sp] $inputs $device]
    close $handle

    set text [lofts::run_ngspice $deck $folder sizing_pulse.log 900]
    pulse_times $text [file join $folder sizing_pulse.log]
}

proc lofts::sizing::pulse_times {text source} {
    set simulated [parse_values $text {tsat_simulated_ns tlin_simulated_ns} $source]
    dict for {name value} $simulated {
        if {$value <= 0} {
            error "sizing: $name = $value in $source is not a positive time"
        }
    }
    return $simulated
}

proc lofts::sizing::main {} {
    variable root
    variable inputs
    variable device_names
    set path [file join $root dac ssi_dac_params.spice]
    set build [file join $root build sizing]

    check_stacks [file join $root dac ssi_dac.spice]
    check_stacks [file join $root dac sizing_op.sp] {m1_units m2_units m8_units booster_units load_units q_units}
    set params [read_params $path]
    set mirror [check_units $params $inputs]
    set supply [supply_split $params $inputs]

    # cascodes off the density of M4 fail the run once its figures are printed
    set cascodes [catch {check_cascodes $params} cascode_message]
    set k [dict get $mirror k]
    set device [run_op [file join $build op] $inputs]
    set units [choose_units $device $inputs $k]
    set trim [check_trim $units $inputs]

    set values [dict create c_units [expr {$units - [mid_units $inputs]}]]
    set bit 0
    foreach trim_units [dict get $inputs trim_units] {
        dict set values trim${bit}_units $trim_units
        incr bit
    }
    write_params $path $values

    set c_unit [dict get $device c_unit]
    set predicted [times $device $inputs $k $units]
    puts [format "c_unit_ff = %.2f" [expr {$c_unit * 1e15}]]
    puts "c_units = [dict get $values c_units]"
    puts "c_mid_code_units = $units"
    puts [format "c_mid_code_pf = %.3f" [expr {$units * $c_unit * 1e12}]]
    foreach name [lsort [dict keys $values trim*]] {
        puts "$name = [dict get $values $name]"
    }
    puts [format "trim_low_pct = %.1f" [expr {[dict get $trim low] * 100}]]
    puts [format "trim_high_pct = %.1f" [expr {[dict get $trim high] * 100}]]
    puts [format "trim_step_pct = %.2f" [expr {[dict get $trim step] * 100}]]
    puts [format "k = %g" $k]
    puts [format "mirror_ratio = %g" [dict get $mirror mirror_ratio]]
    puts "m5_units = [dict get $mirror m5_units]"
    puts [format "charge_ratio = %g" [dict get $mirror charge_ratio]]
    foreach name $device_names {
        puts "$name = [dict get $device $name]"
    }
    puts "margin_ns = [dict get $inputs margin_ns]"
    flush stdout

    set simulated [run_pulse [file join $build pulse] $inputs $device]
    dict set predicted total [total $predicted]
    dict set simulated total_simulated_ns [expr {[dict get $simulated tsat_simulated_ns] + [dict get $simulated tlin_simulated_ns]}]
    foreach name {tsat tlin total} {
        set model [expr {[dict get $predicted $name] * 1e9}]
        set run [dict get $simulated ${name}_simulated_ns]
        puts [format "%s_predicted_ns = %.1f" $name $model]
        puts [format "%s_simulated_ns = %.1f" $name $run]
        puts [format "%s_error_pct = %.1f" $name [expr {($model - $run) / $run * 100}]]
    }

    # static supply split
    puts ""
    puts [format "%-20s %10s" supply current_ua]
    dict for {name current} $supply {
        puts [format "%-20s %10.2f" $name [expr {$current * 1e6}]]
    }
    puts [format "%-20s %10.2f" total [expr {[tcl::mathop::+ {*}[dict values $supply]] * 1e6}]]
    if {$cascodes} {
        error $cascode_message
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {lofts::sizing::main} message]} {
        puts stderr $message
        exit 1
    }
}
