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
    variable header "* written by the sizing code (dac/sizing.tcl), do not edit by hand"
}

proc lofts::sizing::number {value} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] && abs(double($value)) < 1e300}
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

# mirror ratios from the unit counts of the parameter file
proc lofts::sizing::check_units {params inputs} {
    set names {m1_units m2_units m3_units m4_units m5p_units m5n_units m7_units p_units charge_units
        m8_units m9_units q_units booster_units load_units}
    dict for {name value} [unit_counts $params $names] {
        set $name $value
    }
    if {$m5p_units != $m5n_units} {
        error "sizing: M5 has $m5p_units units in half P and $m5n_units in half N, they must be equal"
    }
    if {$m5p_units % 10 != 0} {
        error "sizing: M5 has $m5p_units units, not a multiple of ten"
    }

    # every cascode at the current density of M4. The netlist gives M6 and MBC as many units as
    # M5 and MB, so M4 must match M2.
    if {$m4_units != $m2_units} {
        error "sizing: M4/M2 of $m4_units/$m2_units units differs from M6/M5 and MBC/MB, which the netlist makes equal, so M5 and MB would not see the drain voltage of M2"
    }
    if {$m3_units * $m2_units != $m1_units * $m4_units} {
        error "sizing: M3/M1 of $m3_units/$m1_units units and M4/M2 of $m4_units/$m2_units units differ, so a1 would not follow the mirror node"
    }
    if {$m9_units * $m2_units != $m8_units * $m4_units} {
        error "sizing: M9/M8 of $m9_units/$m8_units units and M4/M2 of $m4_units/$m2_units units differ, so the BOOST_BIAS branch would not follow M2"
    }

    set ratio [expr {double($m5p_units) / $m2_units}]
    set iref0 [dict get $inputs iref0]
    set plateau [dict get $inputs plateau]
    if {abs($ratio * $iref0 - $plateau) > 1e-6 * $plateau} {
        error [format "sizing: M5 of %d units over M2 of %d units gives a plateau of %.7g uA at Iref0 = %.7g uA, not %.7g uA" \
            $m5p_units $m2_units [expr {$ratio * $iref0 * 1e6}] [expr {$iref0 * 1e6}] [expr {$plateau * 1e6}]]
    }

    # booster at the current density of M2, so that it holds a1 at the gate voltage of M2
    if {$m8_units * $load_units != $q_units * $booster_units} {
        set load [expr {double($m8_units) / $m2_units * $iref0 * $load_units / $q_units}]
        error [format "sizing: a booster load of %.7g uA (M8 %d, MQ %d and ML %d units) runs MB of %d units at %.7g uA per unit and M2 at %.7g uA per unit, so the booster would not hold a1 at the gate voltage of M2" \
            [expr {$load * 1e6}] $m8_units $q_units $load_units $booster_units [expr {$load / $booster_units * 1e6}] \
            [expr {$iref0 / $m2_units * 1e6}]]
    }

    # charging current and Iref1, both in currents of one M2 unit
    set charge [expr {double($m7_units) * $charge_units / $p_units}]
    if {$charge <= $m1_units} {
        error [format "sizing: the charging current of %.7g uA (M7 %d, MP %d and MC %d units) is not above Iref1 = %.7g uA, so the clamp would carry nothing" \
            [expr {$charge / $m2_units * $iref0 * 1e6}] $m7_units $p_units $charge_units [expr {double($m1_units) / $m2_units * $iref0 * 1e6}]]
    }
    return [dict create k [expr {double($m1_units) / $m2_units}] mirror_ratio $ratio m5_units $m5p_units \
        charge_ratio [expr {$charge / $m2_units}]]
}

# average currents from the supplies over one period, each M5 on all period as the warm start keeps
# it. The pulse of half P goes to its output in phase 2 and is not supply current. The clamp current
# into VREF is left out, as it depends on the discharge time.
proc lofts::sizing::supply_split {params inputs} {
    set names {m2_units m5p_units m5n_units m7_units p_units charge_units m8_units q_units load_units}
    dict for {name value} [unit_counts $params $names] {
        set $name $value
    }
    if {![dict exists $inputs iref0]} {
        error "sizing: no iref0 in the inputs"
    }
    set iref0 [dict get $inputs iref0]
    if {![number $iref0] || $iref0 <= 0} {
        error "sizing: Iref0 = $iref0 is not a positive current"
    }

    set unit [expr {double($iref0) / $m2_units}]
    set pbias [expr {$unit * $m7_units}]
    set boost_bias [expr {$unit * $m8_units}]
    set load [expr {$boost_bias * $load_units / $q_units}]
    set charging [expr {$pbias * $charge_units / $p_units}]
    return [dict create iref0 [expr {double($iref0)}] pbias_branch $pbias boost_bias_branch $boost_bias \
        booster_load_p $load booster_load_n $load \
        charging_source_p [expr {$charging / 2}] charging_source_n [expr {$charging / 2}] \
        m5_plateau_p [expr {$unit * $m5p_units / 2}] m5_plateau_n [expr {$unit * $m5n_units}]]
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
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder sizing_bias.spice] w]
    puts $handle [format ".param iref0=%s vref=%s vcm=%s vdd=%s" \
        [dict get $inputs iref0] [dict get $inputs vref] [dict get $inputs vcm] [dict get $inputs vdd]]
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

    set params [read_params $path]
    set mirror [check_units $params $inputs]
    set supply [supply_split $params $inputs]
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
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {lofts::sizing::main} message]} {
        puts stderr $message
        exit 1
    }
}
