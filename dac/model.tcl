namespace eval lofts::model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root tcl]
    package require lofts
    uplevel #0 [list source [file join $root dac sizing.tcl]]
    uplevel #0 [list source [file join $root dac trim.tcl]]

    # the bench timing and pins that the model shares with the benches. The output turns on when
    # the steering driver has made, about 4 ns after phase 1 ends, and the phase ends 1 ns after
    # half a period. A glitch at the steering row's limit is charged to the peak. The wiring of a1
    # is that of lofts_mirror_dac in its pex netlist, and that of the top plate the 155 fF of
    # lofts_mim_dac in the timed jitter transient of the extracted half.
    variable inputs {
        ts 390.625e-9
        plateau 10e-6
        iref0 5e-6
        vcm 0.6
        vdd 1.2
        low_vdd 1.08
        output_on 4e-9
        phase_end 196.3e-9
        glitch 0.03
        target 0.331
        driver_supply 0.4e-6
        pull_down_delay 3e-9
        a1_wiring 297e-15
        top_wiring 155e-15
        limits signoff/ssi_dac.limits.toml
    }

    # the warm conditions of the noise row and the cold and hot ends of the timing rows
    variable temperatures {-40 27 125}

    # tiles of the floorplan in um2 each, with the ring and wiring of their instance: a transistor
    # unit of lofts_mirror_dac (2929 um2 for 72 units), a MIM unit of lofts_mim_dac (4718 um2 for 55
    # at commit 011917a), and a switch or driver device at the area of lofts_ring_nswitch
    variable tiles {
        transistor_unit 40.7
        mim_unit 85.8
        switch 7.4
    }

    # the CPU minutes of each bench of the CI run at 054ed28 (attempt 8) and of the steps around
    # them, and the MOS count of that schematic. A transient's time per iteration follows the MOS
    # count of its netlist, and its iterations barely move with extraction (the study's timed
    # jitter transient of one half).
    variable ci_minutes {
        halves 21.7 jitter 17.0 pulse 8.2 bias 2.8 steering 1.1 noise 0.4
    }
    variable ci_fixed_minutes 9.8
    variable ci_devices 137
}

# the design point: the parameter file with the overrides of the point, its topology, which is the
# parameter file's unless overridden, and the height of each stack in units, as the sizing code
# counts them
proc lofts::model::point {params overrides} {
    set heights $lofts::sizing::stacks
    if {[dict exists $overrides heights]} {
        set heights [dict merge $heights [dict get $overrides heights]]
        dict unset overrides heights
    }
    set topology [dict create booster [dict exists $params booster_units] pull_down [dict exists $params sense_units]]
    set point [dict merge {half_trim_step 0 vref 0.35 pull_down_fraction 0.8 sense_units 1 sense_load_units 1} \
        $topology $params $overrides]
    foreach name {booster pull_down size_capacitor} {
        if {[dict exists $point $name] && [dict get $point $name] ni {0 1}} {
            error "model: $name = [dict get $point $name] is neither 0 nor 1"
        }
    }
    dict for {name value} $point {
        if {$name in {booster pull_down size_capacitor}} continue
        set number [regsub {u$} $value {e-6}]
        if {![lofts::finite_number $number]} {
            error "model: $name = '$value' is not a number"
        }
        if {$number < 0} {
            error "model: $name = $value is negative"
        }
        dict set point $name $number
    }
    foreach name {unit_w unit_l cascode_w cascode_l cap_w cap_l m2_units m5p_units m1_units} {
        if {![dict exists $point $name] || [dict get $point $name] <= 0} {
            error "model: the point has no positive $name"
        }
    }
    dict for {name height} $heights {
        if {![string is entier -strict $height] || $height < 1} {
            error "model: the stack height $height of $name is not a whole number of units"
        }
    }
    dict set point heights $heights
    return $point
}

proc lofts::model::height {point name} {
    set heights [dict get $point heights]
    expr {[dict exists $heights $name] ? [dict get $heights $name] : 1}
}

# W/L of a stack in units
proc lofts::model::ratio {point name} {
    expr {double([dict get $point $name]) / [height $point $name]}
}

# one device of the model: kind, W and L in um of a unit, the units in parallel and the height of the
# stack, its current, and its terminals
proc lofts::model::device {kind w l count height current source drain} {
    dict create kind $kind w $w l $l count $count height $height current $current source $source drain $drain
}

# the devices of half P and the shared branches. Terminals are named by the node that sets them:
# mirror (the gate of M2), iref, vref, the clamp node and, for M5 and MB, the source of their
# cascode, which sits below the drain of M2 as the cascode runs at a higher current density.
proc lofts::model::devices {point} {
    set un [expr {[dict get $point unit_w] * 1e6}]
    set ul [expr {[dict get $point unit_l] * 1e6}]
    set cw [expr {[dict get $point cascode_w] * 1e6}]
    set cl [expr {[dict get $point cascode_l] * 1e6}]
    set currents [currents $point]
    dict with currents {}

    # a unit stack of count units, height units high
    set stack {{kind name current source drain} {
        upvar point point un un ul ul
        device $kind $un $ul [dict get $point $name] [height $point $name] $current $source $drain
    } lofts::model}
    set cascode {{name current source drain} {
        upvar point point cw cw cl cl
        device nmos $cw $cl [dict get $point $name] [height $point $name] $current $source $drain
    } lofts::model}

    set list [dict create]
    dict set list M2 [apply $stack nmos m2_units $iref0 0 diode]
    dict set list M4 [apply $cascode m4_units $iref0 mirror diode]
    dict set list M1 [apply $stack nmos m1_units $i1 0 mirror]
    dict set list M3 [apply $cascode m3_units $i1 mirror 0.3]
    dict set list M5 [apply $stack nmos m5p_units $i5 0 stack:m6]
    dict set list M6 [apply $cascode m6_units $i5 mirror vcm]
    dict set list M7 [apply $stack nmos m7_units $i7 0 mirror]
    dict set list MP [apply $stack pmos p_units $i7 vdd diode]
    dict set list MC [apply $stack pmos charge_units $icharge vdd charge]
    dict set list MR [apply $stack nmos replica_units $iclamp clamp diode]
    set charge_w [expr {[dict exists $point charge_switch_w] ? [dict get $point charge_switch_w] : [dict get $point switch_w]}]
    dict set list S1 [device pswitch [expr {$charge_w * 1e6}] [expr {[dict get $point switch_l] * 1e6}] 1 1 $icharge vdd charge_level]
    set clamp_w [expr {[dict exists $point clamp_switch_w] ? [dict get $point clamp_switch_w] : [dict get $point switch_w]}]
    dict set list XSR [device switch [expr {$clamp_w * 1e6}] [expr {[dict get $point switch_l] * 1e6}] 1 1 $iclamp vref switch]
    if {[dict get $point booster]} {
        dict set list MB [apply $stack nmos booster_units $ib 0 stack:mbc]
        dict set list MBC [apply $cascode booster_cascode_units $ib mirror boost]
        dict set list ML [apply $stack pmos load_units $ib vdd boost]
        dict set list M8 [apply $stack nmos m8_units $i8 0 mirror]
        dict set list MQ [apply $stack pmos q_units $i8 vdd diode]
    }
    if {[dict get $point pull_down]} {
        dict set list MS [apply $stack nmos sense_units $isense 0 mirror]
        dict set list MSL [apply $stack pmos sense_load_units [expr {$isense * $fraction}] vdd mirror]
    }
    return $list
}

# branch currents from the W/L of the stacks, as the schematic's mirrors set them
proc lofts::model::currents {point} {
    variable inputs
    set iref0 [dict get $inputs iref0]
    set s2 [ratio $point m2_units]
    set i1 [expr {$iref0 * [ratio $point m1_units] / $s2}]
    set i5 [expr {$iref0 * [ratio $point m5p_units] / $s2}]
    set i7 [expr {$iref0 * [ratio $point m7_units] / $s2}]
    set icharge [expr {$i7 * [ratio $point charge_units] / [ratio $point p_units]}]
    set currents [dict create iref0 $iref0 i1 $i1 i5 $i5 i7 $i7 icharge $icharge \
        iclamp [expr {max($icharge - $i1, 0.05e-6)}] i8 0 ib 0 isense 0]
    if {[dict get $point booster]} {
        set i8 [expr {$iref0 * [ratio $point m8_units] / $s2}]
        dict set currents i8 $i8
        dict set currents ib [expr {$i8 * [ratio $point load_units] / [ratio $point q_units]}]
    }
    if {[dict get $point pull_down]} {
        set isense [expr {$i5 * [ratio $point sense_units] / [ratio $point m5p_units]}]
        dict set currents isense $isense
        dict set currents fraction [dict get $point pull_down_fraction]
        if {[dict get $point booster]} {
            dict set currents fraction [expr {[dict get $currents i8] * [ratio $point sense_load_units] / [ratio $point q_units] / $isense}]
        }
    }
    return $currents
}

# the units of a stack in series from its drain to its source, with their internal nodes
proc lofts::model::stack_lines {prefix device drain gate source body} {
    set model [expr {[dict get $device kind] in {pmos pswitch} ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set size "w=[dict get $device w]u l=[dict get $device l]u ng=1 m=[dict get $device count]"
    set height [dict get $device height]
    set lines {}
    set below $source
    for {set k 0} {$k < $height} {incr k} {
        set above [expr {$k == $height - 1 ? $drain : "${prefix}_$k"}]
        lappend lines "X${prefix}_$k $above $gate $below $body $model $size"
        set below $above
    }
    return $lines
}

# node that sets a terminal of a device in the deck, and the voltage source that holds it
proc lofts::model::role_node {role} {
    switch -- $role {
        0 { return zero }
        mirror - iref - vdd - vref { return $role }
        clamp { return r_xsr }
        default { error "model: no node for the role '$role'" }
    }
}

# the device deck of one condition: the reference stack, a diode replica of each device at its
# current, and a copy of each device whose terminals are sources, set after the first operating
# point so that the noise of the replicas cannot reach it
proc lofts::model::deck {point corner temperature vdd} {
    variable inputs
    set devices [devices $point]
    set lines [list "design model devices" \
        ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
        ".lib cornerCAP.lib cap_[dict get $corner cap]" \
        ".temp $temperature" \
        "Vdd vdd 0 $vdd" "Vzero zero 0 0" "Vref vref 0 [dict get $point vref]" \
        "Iref 0 iref [dict get $inputs iref0]" \
        {*}[stack_lines iref4 [dict get $devices M4] iref iref mirror 0] \
        {*}[stack_lines iref2 [dict get $devices M2] mirror mirror 0 0] \
        "Vunit unit_top 0 dc 0 ac 1" "Xunit unit_top 0 cap_cmim w=[expr {[dict get $point cap_w] * 1e6}]u l=[expr {[dict get $point cap_l] * 1e6}]u"]
    set alters {}
    dict for {name device} $devices {
        set n [string tolower $name]
        dict with device {}
        set source_node [role_node $source]
        switch -- $kind {
            nmos {
                lappend lines "E$n s_$n 0 $source_node 0 1" "I$n 0 r_$n $current" \
                    {*}[stack_lines r$n $device r_$n r_$n s_$n 0] {*}[stack_lines t$n $device d_$n g_$n t_$n 0]
            }
            pmos {
                lappend lines "I$n r_$n 0 $current" {*}[stack_lines r$n $device r_$n r_$n vdd vdd] \
                    {*}[stack_lines t$n $device d_$n g_$n t_$n vdd]
            }
            switch {
                lappend lines "I$n 0 r_$n $current" {*}[stack_lines r$n $device r_$n vdd vref 0] \
                    {*}[stack_lines t$n $device d_$n g_$n t_$n 0]
            }
            pswitch {
                lappend lines "E$n s_$n 0 r_mr 0 1" "I$n vdd r_$n $current" {*}[stack_lines r$n $device s_$n zero r_$n vdd] \
                    {*}[stack_lines t$n $device d_$n g_$n t_$n vdd]
            }
        }
        lappend lines "Vg$n g_$n 0 dc 0 ac 1" "Vs$n t_$n 0 dc 0" "Vd$n d_$n 0 dc 0" "H$n o_$n 0 Vd$n 1"

        # terminals of the copy from the replica's operating point
        switch -- $kind {
            nmos { set gate "v(r_$n)"; set source_value "v(s_$n)" }
            pmos { set gate "v(r_$n)"; set source_value "v(vdd)" }
            switch { set gate "v(vdd)"; set source_value "v(vref)" }
            pswitch { set gate "v(zero)"; set source_value "v(r_$n)" }
        }
        switch -glob -- $drain {
            diode - switch { set drain_value "v(r_$n)" }
            charge_level { set drain_value "v(r_mr)" }
            mirror { set drain_value "v(mirror)" }
            vcm { set drain_value [dict get $inputs vcm] }
            boost { set drain_value "v(iref)" }
            charge { set drain_value "v(r_s1)" }
            stack:* {
                set cascode [string range $drain 6 end]
                set drain_value "v(iref) - v(r_$cascode) + v(s_$cascode)"
            }
            default { set drain_value "$source_value + $drain" }
        }
        lappend alters "let x = $gate" "alter vg$n dc = \$&x" "let x = $source_value" "alter vs$n dc = \$&x" \
            "let x = $drain_value" "alter vd$n dc = \$&x"
    }

    # with the booster, the highest gate voltage of M3, where the clamp of BOOST takes the load
    # current, and the drain voltage of M3 carrying I1 there, where the plateau ends
    set extra {}
    if {[dict get $point booster]} {
        set currents [currents $point]
        set clamp [device pmos [expr {[dict get $point unit_w] * 1e6}] [expr {[dict get $point unit_l] * 1e6}] \
            [dict get $point clamp_units] [height $point clamp_units] 0 0 0]
        set cascode [device nmos [expr {[dict get $point cascode_w] * 1e6}] [expr {[dict get $point cascode_l] * 1e6}] \
            [dict get $point m3_units] 1 0 0 0]
        lappend lines "Eclamp clamp_gate 0 mirror 0 1" "Iclamp 0 boost_top [dict get $currents ib]" \
            {*}[stack_lines clamp $clamp zero clamp_gate boost_top vdd] \
            "Edeep_gate deep_gate 0 boost_top 0 1" "Edeep_source deep_source 0 r_mb 0 1" \
            "Ideep 0 deep_drain [dict get $currents i1]" {*}[stack_lines deep $cascode deep_drain deep_gate deep_source 0]
        set extra [list "let vboost = v(boost_top)" "let vds_deep = v(deep_drain) - v(deep_source)" "print vboost vds_deep"]
    }

    lappend lines ".control" "set noaskquit" "op" "let vmirror = v(mirror)" "let viref = v(iref)" \
        "let vclamp = v(r_mr)" "let vdrop = v(r_xsr) - v(vref)" "print vmirror viref vclamp vdrop" {*}$extra {*}$alters "op" \
        "let x = v(g_m5) + 0.02" "set m5_top = \"\$&x\"" "let x = v(mirror)" "set m1_top = \"\$&x\""
    set names [dict keys $devices]
    foreach name $names {
        set n [string tolower $name]
        set kind [dict get $devices $name kind]
        set model [expr {$kind in {pmos pswitch} ? "nsg13_lv_pmos" : "nsg13_lv_nmos"}]
        set top [expr {[dict get $devices $name height] - 1}]
        set terms {}
        for {set k 0} {$k <= $top} {incr k} {
            lappend terms "@n.xt${n}_$k.$model\[cgg\]"
        }
        set cgg [join $terms " + "]
        set below [expr {$top == 0 ? "v(t_$n)" : "v(t${n}_[expr {$top - 1}])"}]
        lappend lines "let ${n}_id = abs(i(vd$n))" "let ${n}_vgs = abs(v(g_$n) - v(t_$n))" \
            "let ${n}_vds = abs(v(d_$n) - v(t_$n))" "let ${n}_cgg = $cgg" \
            "let ${n}_cgs = @n.xt${n}_0.$model\[cgs\]" \
            "let ${n}_vdsat = abs($below - v(t_$n)) + abs(@n.xt${n}_$top.$model\[vdss\])" \
            "print ${n}_id ${n}_vgs ${n}_vds ${n}_cgg ${n}_cgs ${n}_vdsat" "set ${n}_id = \"\$&${n}_id\""
    }

    # output conductance of every copy from a drain 10 mV further from its source, and back
    lappend lines {*}[drain_steps $devices 0.01] "op"
    foreach name $names {
        set n [string tolower $name]
        lappend lines "let ${n}_gds = abs(abs(i(vd$n)) - \$${n}_id) / 0.01" "print ${n}_gds"
    }
    lappend lines {*}[drain_steps $devices -0.01] "op"

    foreach name $names {
        set n [string tolower $name]
        lappend lines "noise v(o_$n) vg$n lin 2 10k 10meg" "setplot previous" \
            "let ${n}_noise = onoise_spectrum\[0\]" "let ${n}_white = onoise_spectrum\[1\]" \
            "let ${n}_gm = onoise_spectrum\[0\] / inoise_spectrum\[0\]" "print ${n}_noise ${n}_white ${n}_gm"
    }

    # turn-off curve of M5 and output curve of M1, for the fall
    lappend lines "set wr_singlescale" "set wr_vecnames" \
        "dc vgm5 0 \$m5_top 0.005" "let m5_current = abs(i(vdm5))" "wrdata m5_curve.txt m5_current" \
        "dc vdm1 0 \$m1_top 0.005" "let m1_current = abs(i(vdm1))" "wrdata m1_curve.txt m1_current" \
        "ac lin 1 1meg 1meg" "let c_unit = mag(i(vunit)) / (2 * pi * 1e6)" "print c_unit" ".endc" ".end"
    return [join $lines \n]\n
}

# control lines that move the drain of every copy away from its source by a step
proc lofts::model::drain_steps {devices step} {
    set lines {}
    dict for {name device} $devices {
        set n [string tolower $name]
        set away [expr {[dict get $device kind] in {pmos pswitch} ? -$step : $step}]
        lappend lines "let x = v(d_$n) + ($away)" "alter vd$n dc = \$&x"
    }
    return $lines
}

# name = value lines of the deck's log, each expected name exactly once
proc lofts::model::parse_log {text path names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            if {[dict exists $values $name]} {
                error "model: $name printed twice in $path"
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "model: no $name in $path"
        }
        if {![lofts::finite_number [dict get $values $name]]} {
            error "model: $name = '[dict get $values $name]' in $path is not a number"
        }
    }
    return $values
}

# two columns of a wrdata file, as pairs in the order of the sweep
proc lofts::model::read_curve {path} {
    set lines [split [string trim [lofts::read_text $path "curve"]] \n]
    if {[llength $lines] < 3} {
        error "model: the curve $path has fewer than two points"
    }
    set points {}
    foreach line [lrange $lines 1 end] {
        set items [regexp -all -inline {\S+} $line]
        if {[llength $items] != 2 || ![lofts::finite_number [lindex $items 0]] || ![lofts::finite_number [lindex $items 1]]} {
            error "model: unparsed line in $path: $line"
        }
        lappend points $items
    }
    return $points
}

# the device data of one condition, from a run of its deck in its own folder
proc lofts::model::device_data {point corner temperature vdd folder} {
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder devices.sp]
    set handle [open $path w]
    puts -nonewline $handle [deck $point $corner $temperature $vdd]
    close $handle
    set text [lofts::run_ngspice $path $folder devices.log 300]

    set names {vmirror viref vclamp vdrop c_unit}
    if {[dict get $point booster]} {
        lappend names vboost vds_deep
    }
    set devices [devices $point]
    foreach name [dict keys $devices] {
        set n [string tolower $name]
        foreach key {id vgs vds gm gds cgg cgs vdsat noise white} {
            lappend names ${n}_$key
        }
    }
    set values [parse_log $text [file join $folder devices.log] $names]
    set data [dict create curve5 [read_curve [file join $folder m5_curve.txt]] \
        curve1 [read_curve [file join $folder m1_curve.txt]]]
    foreach name [lrange $names 0 [expr {[dict get $point booster] ? 6 : 4}]] {
        dict set data $name [dict get $values $name]
    }
    foreach name [dict keys $devices] {
        set n [string tolower $name]
        foreach key {id vgs vds gm gds cgg cgs vdsat noise white} {
            dict set data $name $key [dict get $values ${n}_$key]
        }
        if {[dict get $data $name id] <= 0 || [dict get $data $name gm] <= 0} {
            error "model: $name carries no current in [file join $folder devices.log]"
        }
    }
    return $data
}

# linear interpolation in a curve of rising abscissae, held at its ends
proc lofts::model::interpolate {curve x} {
    set first [lindex $curve 0]
    if {$x <= [lindex $first 0]} {
        return [lindex $first 1]
    }
    foreach point [lrange $curve 1 end] {
        lassign $point x1 y1
        if {$x <= $x1} {
            lassign $first x0 y0
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
        set first $point
    }
    return [lindex $first 1]
}

# the nodes of the plateau at one condition, from its device data. The plateau lasts until the top
# plate reaches a1 plus the drain voltage of M3 that carries I1, at its saturation edge without the
# booster and in deep triode with it, and the channel of M3 joins a1 in the fall.
proc lofts::model::plateau {point data units} {
    variable inputs
    set booster [dict get $point booster]
    set a1 [expr {$booster ? [dict get $data MB vgs] : [dict get $data viref] - [dict get $data M3 vgs]}]
    set ca1 [expr {[dict get $data M5 cgg] + [dict get $data M3 cgs] + [dict get $inputs a1_wiring]}]
    if {$booster} {
        set ca1 [expr {$ca1 + [dict get $data MB cgg]}]
    }
    if {[dict get $point pull_down]} {
        set ca1 [expr {$ca1 + [dict get $data MS cgg]}]
    }
    set end [expr {$booster ? [dict get $data vds_deep] : [dict get $data M3 vdsat]}]
    set fraction [expr {[dict get $point pull_down] ? [dict get [currents $point] fraction] : 0}]
    dict create fraction $fraction a1 $a1 ca1 [expr {$ca1 + [dict get $data M3 cgg]}] vchg [dict get $data vclamp] i1 [dict get $data M1 id] \
        vdsat3 $end ctop [expr {$units * [dict get $data c_unit] + [dict get $inputs top_wiring]}] \
        plateau [interpolate [dict get $data curve5] $a1]
}

# the output current of one discharge from the plateau nodes: the top plate falls at I1 over C
# until M3 leaves saturation, then a1 follows it at I1 over C and Ca1 while M5 turns off along its
# measured curve, and a pull-down ends the pulse once the current has fallen to its fraction.
# Shifts move the threshold of M5 (vth5), the plateau of a1, I1, the charging level and C.
proc lofts::model::pulse {point data nodes {shifts {}}} {
    variable inputs
    set shifts [dict merge {vth5 0 a1 0 i1 0 vchg 0 c 0 fraction 0} $shifts]
    dict with nodes {}
    set a1 [expr {$a1 + [dict get $shifts a1]}]
    set i1 [expr {$i1 * (1 + [dict get $shifts i1])}]
    set vchg [expr {$vchg + [dict get $shifts vchg]}]
    set ctop [expr {$ctop * (1 + [dict get $shifts c])}]
    set vth5 [dict get $shifts vth5]
    set curve5 [dict get $data curve5]
    set curve1 [dict get $data curve1]
    set full [interpolate $curve1 [dict get $data vmirror]]
    set on [dict get $inputs output_on]
    set end [dict get $inputs phase_end]
    set step 0.05e-9

    set swing [expr {$vchg - $a1 - $vdsat3}]
    if {$swing <= 0} {
        error [format "model: the charging level %.3f V is not above a1 plus the saturation voltage of M3, %.3f V" $vchg [expr {$a1 + $vdsat3}]]
    }
    set knee [expr {$ctop * $swing / $i1}]
    set current [interpolate $curve5 [expr {$a1 - $vth5}]]
    set level $current
    set fraction [expr {[dict get $point pull_down] ? [dict get $nodes fraction] * (1 + [dict get $shifts fraction]) : 0}]
    set tripped ""
    set half ""
    set charge 0.0
    set last_ns 0.0
    set fall_charge 0.0
    set t 0.0
    set node $a1
    while {$t < $end + 1e-9} {
        if {$t >= $knee} {
            set drain [interpolate $curve1 $node]
            set node [expr {$node - $i1 * $drain / $full * $step / ($ctop + $ca1)}]
            set current [interpolate $curve5 [expr {$node - $vth5}]]
            if {[dict get $point pull_down] && $tripped eq "" && $current < $fraction * $level} {
                set tripped $t
            }
            if {$tripped ne "" && $t >= $tripped + [dict get $inputs pull_down_delay]} {
                set current 0.0
            }
            if {$half eq "" && $current < 0.5 * $level} {
                set half $t
            }
        }
        if {$t >= $on && $t < $end} {
            set charge [expr {$charge + $current * $step}]
            if {$t >= $knee} {
                set fall_charge [expr {$fall_charge + $current * $step}]
            }
            if {$t >= $end - 1e-9} {
                set last_ns [expr {$last_ns + $current * $step}]
            }
        }
        set t [expr {$t + $step}]
    }
    if {$charge <= 0} {
        error "model: the pulse has no charge"
    }
    dict create charge $charge plateau $level knee $knee edge_pct [expr {100 * $last_ns / $charge}] \
        fall_pct [expr {100 * $fall_charge / $charge}] end_current $current final $node \
        ratio [expr {$charge / ([dict get $inputs ts] * $level)}] \
        tripped [expr {$tripped eq "" ? -1 : $tripped}] half_time [expr {$half eq "" ? -1 : $half}]
}

# MIM units of C at a trim code
proc lofts::model::capacitor_units {point code} {
    set units [dict get $point c_units]
    foreach bit {0 1 2 3} {
        if {$code & (1 << $bit)} {
            set units [expr {$units + [dict get $point trim${bit}_units]}]
        }
    }
    return $units
}

# how far the ratio of a pulse with some MIM units of C lies from the trim target
proc lofts::model::target_distance {point data units} {
    variable inputs
    set nodes [plateau $point $data $units]
    expr {abs([dict get [pulse $point $data $nodes] ratio] - [dict get $inputs target])}
}

# the candidate whose distance is least, the first of two that tie
proc lofts::model::nearest {candidates distance} {
    set best ""
    foreach candidate $candidates {
        set value [{*}$distance $candidate]
        if {$best eq "" || $value < $best} {
            set best $value
            set chosen $candidate
        }
    }
    return $chosen
}

# the fixed MIM units that put the ratio of the middle code nearest the target at tt and 27 C
proc lofts::model::size_capacitor {point data} {
    set candidates {}
    for {set units 4} {$units <= 200} {incr units} {
        lappend candidates $units
    }
    nearest $candidates [list apply {{point data units} {
        dict set point c_units $units
        lofts::model::target_distance $point $data [lofts::model::capacitor_units $point 8]
    }} $point $data]
}

# the code whose ratio lies nearest the target, as the trim search picks it at 27 C
proc lofts::model::trim_code {point data} {
    nearest {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} [list apply {{point data code} {
        lofts::model::target_distance $point $data [lofts::model::capacitor_units $point $code]
    }} $point $data]
}

# output noise at 10 kHz of every device that reaches OUTP, in A/rtHz, each device's drain noise
# referred to its gate and carried to OUTP. With the booster, a1 follows the gate of MB and the
# current of its load over gm of MB, and M3 and M1 do not reach the output. Without it, a1 is the
# gate of the cascode M3 less its gate voltage, so M2 reaches a1 through the gate of M3 and through
# M1 and its two paths cancel when M1 and M3 have the same gm.
proc lofts::model::noise {point data} {
    set gm5 [dict get $data M5 gm]
    set gains [dict create M5 1.0]
    if {[dict get $point booster]} {
        set gmb [dict get $data MB gm]
        set load [expr {[dict get $data ML gm] / $gmb}]
        dict set gains MB $gm5
        dict set gains ML [expr {$gm5 * $load}]
        dict set gains MQ [expr {$gm5 * $load}]
        dict set gains M8 [expr {$gm5 * $load * [dict get $data M8 gm] / [dict get $data MQ gm]}]
        dict set gains M2 [dict get $gains M8]
    } else {
        set share [expr {[dict get $data M1 gm] / [dict get $data M3 gm]}]
        dict set gains M3 $gm5
        dict set gains M4 $gm5
        dict set gains M1 [expr {$gm5 * $share}]
        dict set gains M2 [expr {$gm5 * abs(1 - $share)}]
    }
    set rows [dict create]
    set total 0.0
    set white 0.0
    dict for {name gain} $gains {
        set scale [expr {$name eq "M5" ? 1.0 : $gain / [dict get $data $name gm]}]
        set noise [expr {$scale * [dict get $data $name noise]}]
        set flat [expr {$scale * min([dict get $data $name white], [dict get $data $name noise])}]
        dict set rows $name [dict create noise $noise white $flat flicker [expr {sqrt($noise ** 2 - $flat ** 2)}]]
        set total [expr {$total + $noise ** 2}]
        set white [expr {$white + $flat ** 2}]
    }
    dict create total [expr {sqrt($total)}] white [expr {sqrt($white)}] devices $rows
}

# how one millivolt of threshold shift in each device of one half moves the pulse, as the shifts
# of the pulse model that it causes
proc lofts::model::threshold_shifts {point data} {
    set mv 1e-3
    set i5 [dict get $data M5 id]
    set shifts [dict create M5 [list vth5 $mv] MR [list vchg $mv] \
        XSR [list vchg [expr {$mv * [dict get $data XSR gm] / [dict get $data XSR gds]}]] \
        M1 [list i1 [expr {-$mv * [dict get $data M1 gm] / [dict get $data M1 id]}]]]
    if {[dict get $point booster]} {
        dict set shifts MB [list a1 $mv]
        dict set shifts ML [list a1 [expr {$mv * [dict get $data ML gm] / [dict get $data MB gm]}]]
    } else {
        dict set shifts M3 [list a1 [expr {-$mv}]]
        dict lappend shifts M1 a1 [expr {-$mv * [dict get $data M1 gm] / [dict get $data M3 gm]}]
    }
    if {[dict get $point pull_down]} {
        dict set shifts MS [list fraction [expr {$mv * [dict get $data MS gm] / [dict get $data MS id]}]]
        dict set shifts MSL [list fraction [expr {$mv * [dict get $data MSL gm] / [dict get $data MSL id]}]]
    }
    return $shifts
}

# one sigma of the charge of one half from the threshold of each device and the scale of each MIM
# instance, in % of the charge, with each device's share
proc lofts::model::halves {point data nodes} {
    set devices [devices $point]
    set base [dict get [pulse $point $data $nodes] charge]
    set rows [dict create]
    set sum 0.0
    dict for {name shift} [threshold_shifts $point $data] {
        set change [expr {100 * ([dict get [pulse $point $data $nodes $shift] charge] / $base - 1)}]
        set kind [expr {[dict get $devices $name kind] eq "pmos" ? "pmos" : "nmos"}]
        set sigma [lofts::parameter_sigma $kind delvto [dict get $devices $name w] \
            [expr {[dict get $devices $name l] * [dict get $devices $name height]}] [dict get $devices $name count]]
        dict set rows $name [dict create per_mv $change sigma_mv $sigma pct [expr {abs($change * $sigma)}]]
        set sum [expr {$sum + ($change * $sigma) ** 2}]
    }

    # each MIM instance of C at its share, the fixed units and the trim groups that are on
    set change [expr {100 * ([dict get [pulse $point $data $nodes {c 0.01}] charge] / $base - 1)}]
    set scale [lofts::parameter_sigma cap scale [expr {[dict get $point cap_w] * 1e6}] [expr {[dict get $point cap_l] * 1e6}] 1]
    dict set rows XC [dict create per_pct $change sigma_pct $scale pct [expr {abs($change * $scale)}]]
    set sum [expr {$sum + ($change * $scale) ** 2}]
    dict create half_pct [expr {sqrt($sum)}] devices $rows
}

# the halves row from one half's sigma, the mean left at zero as the halves are alike
proc lofts::model::halves_figure {sigma} {
    expr {3 * sqrt(2.0) * $sigma}
}

# the same with a trim of each half at 27 C, from its step and the change of each device's share
# between 27 C and the condition
proc lofts::model::trimmed_figure {step rows warm_rows} {
    set sum [expr {($step * 100) ** 2 / 12.0}]
    dict for {name row} $rows {
        set warm [dict get $warm_rows $name]
        if {[dict exists $row per_mv]} {
            set sum [expr {$sum + (([dict get $row per_mv] - [dict get $warm per_mv]) * [dict get $row sigma_mv]) ** 2}]
        }
    }
    halves_figure [expr {sqrt($sum)}]
}

# droop of the plateau over the swing of the top plate between the droop row's two ends, 20 ns
# after the output turns on and 20 ns before the knee
proc lofts::model::droop {point data nodes shape} {
    set swing [expr {max([dict get $shape knee] - 40e-9, 0) * [dict get $nodes i1] / [dict get $nodes ctop]}]
    set gm3 [dict get $data M3 gm]
    set gds3 [dict get $data M3 gds]
    if {[dict get $point booster]} {
        set gain [expr {$gm3 / $gds3 * [dict get $data MB gm] / [dict get $data ML gds]}]
    } else {
        set gain [expr {($gm3 + $gds3 + [dict get $data M1 gds]) / $gds3}]
    }
    expr {100 * [dict get $data M5 gm] / [dict get $data M5 id] * $swing / $gain}
}

# average currents from VDD, VREF and VCM over one period with the pulse of half P in OUTP
proc lofts::model::supply {point data nodes shape} {
    variable inputs
    set ts [dict get $inputs ts]
    set currents [currents $point]
    dict with currents {}
    set i5 [dict get $shape plateau]
    set refill [expr {[dict get $nodes ctop] * ([dict get $nodes vchg] - [dict get $shape final])}]
    set clamp [expr {max($icharge * $ts / 2 - $i1 * $ts / 2 - $refill, 0) / $ts}]
    set vdd [expr {$iref0 + $i7 + $i8 + 2 * ($ib + $icharge / 2 + [dict get $inputs driver_supply])}]
    if {[dict get $point pull_down]} {
        set vdd [expr {$vdd + 2 * $isense * $fraction}]
    }
    set vcm [expr {2 * $i5 - [dict get $shape charge] / $ts}]
    dict create vdd $vdd vref [expr {2 * $clamp}] vcm $vcm total [expr {$vdd + 2 * $clamp + $vcm}]
}

# margins at the low supply: the charging level with the charging source at its saturation voltage
# and the drop of S1, the booster's output with its load at saturation, and the IREF pin
proc lofts::model::headroom {point data vdd} {
    set margins [dict create charging [expr {$vdd - [dict get $data vclamp] - [dict get $data S1 vds] - [dict get $data MC vdsat]}] \
        iref [expr {$vdd - [dict get $data viref]}]]
    if {[dict get $point booster]} {
        dict set margins booster [expr {$vdd - [dict get $data viref] - [dict get $data ML vdsat]}]
    }
    return $margins
}

# units of every device of the DAC, both halves and the shared branches, at the tiles' pitch
proc lofts::model::area {point} {
    variable tiles
    set transistors 0
    foreach name {m2_units m4_units m7_units p_units m8_units m9_units q_units} {
        if {[dict exists $point $name] && ($name ni {m8_units m9_units q_units} || [dict get $point booster])} {
            incr transistors [expr {int([dict get $point $name] * [height $point $name])}]
        }
    }
    set half {m1_units m3_units m5p_units m6_units charge_units replica_units}
    if {[dict get $point booster]} {
        lappend half booster_units booster_cascode_units load_units clamp_units
    }
    if {[dict get $point pull_down]} {
        lappend half sense_units sense_load_units
    }
    foreach name $half {
        incr transistors [expr {2 * int([dict get $point $name] * [height $point $name])}]
    }
    set mim [expr {2 * ([capacitor_units $point 15] + ([dict get $point booster] ? [dict get $point compensation_units] : 0)) \
        + 2 * [dict get $point decouple_units]}]

    # S1, the clamp switch and the steering pair with their dummies, the trim switches and the
    # thirty devices of each driver
    set switches [expr {2 * (3 + 3 + 6 + 15 + 30 + ([dict get $point pull_down] ? 6 : 0))}]
    set area [dict create transistors [expr {$transistors * [dict get $tiles transistor_unit]}] \
        mim [expr {$mim * [dict get $tiles mim_unit]}] switches [expr {$switches * [dict get $tiles switch]}]]
    dict set area total [tcl::mathop::+ {*}[dict values $area]]
    return $area
}

# MOS and MIM instances of the flattened DAC netlist, or its MOS instances alone
proc lofts::model::netlist_devices {path top {kinds all}} {
    set subcircuits [dict create]
    set name ""
    foreach line [split [lofts::read_text $path netlist] \n] {
        set items [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $items 0]] {
            .subckt { set name [lindex $items 1]; dict set subcircuits $name {} }
            .ends { set name "" }
            x* {
                if {$name eq ""} continue
                set model ""
                foreach item [lrange $items 1 end] {
                    if {[string first = $item] >= 0} break
                    set model $item
                }
                dict lappend subcircuits $name $model
            }
        }
    }
    if {![dict exists $subcircuits $top]} {
        error "model: no subcircuit $top in $path"
    }
    count_devices $subcircuits $top $path $kinds
}

proc lofts::model::count_devices {subcircuits name path kinds} {
    set total 0
    foreach model [dict get $subcircuits $name] {
        if {[dict exists $subcircuits $model]} {
            incr total [count_devices $subcircuits $model $path $kinds]
        } elseif {[string match sg13_lv_* $model]} {
            incr total
        } elseif {$model eq "cap_cmim"} {
            incr total [expr {$kinds eq "all"}]
        } else {
            error "model: no model or subcircuit $model in $path"
        }
    }
    return $total
}

# the CI time on 2 cores for a netlist of some number of devices, each bench's CPU time scaled by it
proc lofts::model::ci_time {devices} {
    variable ci_minutes
    variable ci_fixed_minutes
    variable ci_devices
    set benches [tcl::mathop::+ {*}[dict values $ci_minutes]]
    expr {$ci_fixed_minutes + $benches * double($devices) / $ci_devices / 2}
}

# MOS devices of the flattened netlist for a point, from the schematic's count and the stacks,
# booster and pull-down that the point changes
proc lofts::model::point_devices {point} {
    set params [lofts::sizing::read_params [file join $lofts::model::root dac ssi_dac_params.spice]]
    set committed [point $params {}]
    set count [netlist_devices [file join $lofts::model::root dac ssi_dac.spice] ssi_dac mos]
    foreach {name copies} {m2_units 1 m7_units 1 m1_units 2 m5p_units 2 booster_units 2 load_units 2 m8_units 1 q_units 1
            m3_units 2 m4_units 1 replica_units 2 sense_units 2 sense_load_units 2} {
        set count [expr {$count + $copies * ([height $point $name] - [height $committed $name])}]
    }
    # the booster has nine MOS in each half and seven in its bias line, the pull-down eighteen in
    # each half
    if {[dict get $committed booster] != [dict get $point booster]} {
        incr count [expr {([dict get $point booster] ? 1 : -1) * 25}]
    }
    if {[dict get $committed pull_down] != [dict get $point pull_down]} {
        incr count [expr {([dict get $point pull_down] ? 1 : -1) * 36}]
    }
    return $count
}

# MOS devices after extraction, where every unit of a stack is a device: the units of the model's
# devices in both halves and the shared branches, the switches with their dummies, the trim switches
# and the drivers. The dummy units of the tiled arrays are left out.
proc lofts::model::extracted_devices {point} {
    set devices [devices $point]
    set count 0
    dict for {name device} $devices {
        set units [expr {[dict get $device count] * [dict get $device height]}]
        set copies [expr {$name in {M2 M4 M7 MP M8 MQ} ? 1 : 2}]
        incr count [expr {int($copies * $units)}]
    }
    expr {$count + 2 * (3 + 6 + 15 + 30 + ([dict get $point pull_down] ? 6 : 0)) + 2 + 2 * 10}
}

# the figures of one condition at a given trim code
proc lofts::model::condition {point data code {warm ""}} {
    variable inputs
    set nodes [plateau $point $data [capacitor_units $point $code]]
    set shape [pulse $point $data $nodes]
    set halves [halves $point $data $nodes]
    set row [dict create code $code plateau_ua [expr {[dict get $shape plateau] * 1e6}] \
        peak [expr {(1 + [dict get $inputs glitch]) * [dict get $shape plateau] * [dict get $inputs ts] / 2 / [dict get $shape charge]}] \
        charge_pc [expr {[dict get $shape charge] * 1e12}] edge [dict get $shape edge_pct] fall [dict get $shape fall_pct] \
        half_ns [expr {[dict get $shape half_time] * 1e9}] \
        noise_pa [expr {[dict get [noise $point $data] total] * 1e12}] \
        half_pct [dict get $halves half_pct] halves [halves_figure [dict get $halves half_pct]] \
        droop [droop $point $data $nodes $shape] \
        supply_ua [expr {[dict get [supply $point $data $nodes $shape] total] * 1e6}] \
        ca1_ff [expr {[dict get $nodes ca1] * 1e15}] c_ff [expr {[dict get $nodes ctop] * 1e15}]]
    if {[dict get $point half_trim_step] > 0 && $warm ne ""} {
        set warm_nodes [plateau $point $warm [capacitor_units $point $code]]
        dict set row trimmed [trimmed_figure [dict get $point half_trim_step] [dict get $halves devices] \
            [dict get [halves $point $warm $warm_nodes] devices]]
    }
    return $row
}

# every figure of one point at the 21 conditions, the headroom at ss_bcs, -40 C and the low supply,
# and the area and CI time
proc lofts::model::evaluate {point folder} {
    variable root
    variable inputs
    variable temperatures
    set corners [lofts::trim::read_corners [file join $root [dict get $inputs limits]]]
    if {[dict exists $point size_capacitor] && [dict get $point size_capacitor]} {
        set typical [device_data $point [lofts::trim::find_corner $corners tt] 27 [dict get $inputs vdd] [file join $folder sizing]]
        dict set point c_units [size_capacitor $point $typical]
    }
    set rows {}
    foreach corner $corners {
        set name [dict get $corner name]
        set warm [device_data $point $corner 27 [dict get $inputs vdd] [file join $folder ${name}_27]]
        set code [trim_code $point $warm]
        foreach temperature $temperatures {
            if {$temperature == 27} {
                set data $warm
            } else {
                set data [device_data $point $corner $temperature [dict get $inputs vdd] [file join $folder ${name}_$temperature]]
            }
            lappend rows [dict merge [dict create corner $name temp $temperature] [condition $point $data $code $warm]]
        }
    }
    set cold [device_data $point [lofts::trim::find_corner $corners ss_bcs] -40 [dict get $inputs low_vdd] [file join $folder ss_bcs_low]]
    dict create c_units [dict get $point c_units] rows $rows headroom [headroom $point $cold [dict get $inputs low_vdd]] area [area $point] \
        ci_minutes [ci_time [point_devices $point]] extracted_ci_minutes [ci_time [extracted_devices $point]]
}

# the worst of each figure over the rows, with the condition where it lies
proc lofts::model::worst {rows figure sense} {
    set best ""
    foreach row $rows {
        set value [dict get $row $figure]
        if {$best eq "" || ($sense eq "max" ? $value > $best : $value < $best)} {
            set best $value
            set where "[dict get $row corner] [dict get $row temp] C"
        }
    }
    if {$best eq ""} {
        error "model: no row holds $figure"
    }
    list $best $where
}

# the designs file: name, description and overrides of each point, in the file's order
proc lofts::model::read_designs {path} {
    set text [lofts::read_text $path "designs"]
    set designs [dict create]
    set clean [regsub -all -line {^\s*#.*$} $text {}]
    if {[catch {dict size $clean}]} {
        error "model: $path is not a list of names and bodies"
    }
    dict for {name body} $clean {
        if {[catch {dict size $body}] || ![dict exists $body about] || ![dict exists $body overrides]} {
            error "model: design $name of $path has no about and overrides"
        }
        dict set designs $name $body
    }
    if {[dict size $designs] == 0} {
        error "model: no design in $path"
    }
    return $designs
}

# the limits of the rows that the model predicts, the specification's from the locked file and the
# project's droop and plateau rows from the sign-off configuration
proc lofts::model::limits {} {
    variable root
    uplevel #0 [list source [file join $root dac window.tcl]]
    set path [file join $root signoff ssi_dac.limits.toml]
    set project [file join $root signoff ssi_dac.toml]
    dict create edge [lofts::window::read_limit $path edge_charge_per_ns jitter.dq_per_ns_pct] \
        peak [lofts::window::read_limit $path peak_current pulse.peak_ratio] \
        noise_pa [lofts::window::read_limit $path plateau_noise noise.plateau_pa] \
        halves [lofts::window::read_limit $path half_charge_mismatch halves.dq_pct] \
        supply_ua [lofts::window::read_limit $path supply_current pulse.supply_ua] \
        area [lofts::window::read_limit $path cell_area ssi_dac.area_um2] \
        droop [lofts::window::read_limit $project plateau_droop pulse.droop_pct]
}

# the worst figure of every row of one evaluated point, and the rows that it misses
proc lofts::model::summary {result limits} {
    set rows [dict get $result rows]
    set summary [dict create]
    foreach figure {edge peak noise_pa halves droop supply_ua} {
        dict set summary $figure [worst $rows $figure max]
    }
    if {[dict exists [lindex $rows 0] trimmed]} {
        dict set summary trimmed [worst $rows trimmed max]
    }
    dict set summary plateau_low [worst $rows plateau_ua min]
    dict set summary plateau_high [worst $rows plateau_ua max]
    dict set summary area [dict get $result area total]
    set margins [dict get $result headroom]
    set least [lindex [lsort -real [dict values $margins]] 0]
    dict set summary headroom_mv [expr {1000 * $least}]
    dict set summary ci_minutes [dict get $result ci_minutes]
    dict set summary extracted_ci_minutes [dict get $result extracted_ci_minutes]
    dict set summary c_units [dict get $result c_units]

    set misses {}
    foreach figure {edge peak noise_pa halves droop supply_ua} {
        set value [lindex [dict get $summary $figure] 0]
        if {$figure eq "halves" && [dict exists $summary trimmed]} {
            set value [lindex [dict get $summary trimmed] 0]
        }
        if {$value > [dict get $limits $figure]} {
            lappend misses $figure
        }
    }
    if {[dict get $summary area] > [dict get $limits area]} {
        lappend misses area
    }
    if {[lindex [dict get $summary plateau_low] 0] < 9.5 || [lindex [dict get $summary plateau_high] 0] > 10.5} {
        lappend misses plateau
    }
    if {$least < 0} {
        lappend misses headroom
    }
    dict set summary misses $misses
    return $summary
}

# the map of every design, one line of worst figures each, with the rows that bind it
proc lofts::model::map_lines {designs summaries} {
    set lines [list "* written by the design model (dac/model.tcl, make model), do not edit by hand" \
        [format "%-28s %6s %6s %6s %7s %7s %6s %6s %7s %6s %6s %6s %5s  %s" design edge peak noise halves trimmed droop supply area headroom ci_min ext_ci c misses]]
    dict for {name summary} $summaries {
        set trimmed [expr {[dict exists $summary trimmed] ? [format %.2f [lindex [dict get $summary trimmed] 0]] : "-"}]
        lappend lines [format "%-28s %6.4f %6.3f %6.2f %7.2f %7s %6.2f %6.1f %7.0f %6.0f %6.1f %6.1f %5d  %s" $name \
            [lindex [dict get $summary edge] 0] [lindex [dict get $summary peak] 0] [lindex [dict get $summary noise_pa] 0] \
            [lindex [dict get $summary halves] 0] $trimmed [lindex [dict get $summary droop] 0] \
            [lindex [dict get $summary supply_ua] 0] [dict get $summary area] [dict get $summary headroom_mv] \
            [dict get $summary ci_minutes] [dict get $summary extracted_ci_minutes] [dict get $summary c_units] [expr {[llength [dict get $summary misses]] ? [join [dict get $summary misses] ,] : "none"}]]
    }
    return $lines
}

# the figures of one point at every condition, for the attempts of the study
proc lofts::model::condition_lines {result} {
    set lines [list "* written by the design model (dac/model.tcl, make model), do not edit by hand" \
        [format "%-7s %5s %4s %8s %6s %7s %6s %7s %6s %7s %7s %7s" corner temp code plateau peak edge fall noise halves droop supply ca1_ff]]
    foreach row [dict get $result rows] {
        dict with row {}
        lappend lines [format "%-7s %5d %4d %8.2f %6.3f %7.4f %6.1f %7.2f %6.2f %7.3f %7.2f %7.0f" \
            $corner $temp $code $plateau_ua $peak $edge $fall $noise_pa $halves $droop $supply_ua $ca1_ff]
    }
    return $lines
}

# one design into its own folder, its result as a Tcl dict beside it
proc lofts::model::run_design {name} {
    variable root
    set designs [read_designs [file join $root dac designs.tcl]]
    if {![dict exists $designs $name]} {
        error "model: no design $name in dac/designs.tcl"
    }
    set params [lofts::sizing::read_params [file join $root dac ssi_dac_params.spice]]
    set point [point $params [dict get $designs $name overrides]]
    set folder [file join $root build model $name]
    set result [evaluate $point $folder]
    set handle [open [file join $root build model $name.result] w]
    puts $handle $result
    close $handle
}

# every design, a worker each, two at a time unless MODEL_JOBS says otherwise
proc lofts::model::main {} {
    variable root
    set designs [read_designs [file join $root dac designs.tcl]]
    set limits [limits]
    file mkdir [file join $root build model]
    set jobs [expr {[info exists ::env(MODEL_JOBS)] ? $::env(MODEL_JOBS) : 2}]
    if {![string is entier -strict $jobs] || $jobs < 1} {
        error "model: MODEL_JOBS = '$jobs' is not a positive whole number"
    }
    set queue [dict keys $designs]
    set failed {}
    while {[llength $queue]} {
        set batch [lrange $queue 0 [expr {$jobs - 1}]]
        set queue [lrange $queue $jobs end]
        set pipes {}
        foreach name $batch {
            file delete [file join $root build model $name.result]
            dict set pipes $name [open [list | tclsh [file join $root dac model.tcl] $name 2>@1] r]
        }
        dict for {name pipe} $pipes {
            set output [read $pipe]
            set handle [open [file join $root build model $name.log] w]
            puts -nonewline $handle $output
            close $handle
            if {[catch {close $pipe}] || ![file exists [file join $root build model $name.result]]} {
                lappend failed $name
            }
        }
    }
    if {[llength $failed]} {
        error "model: no result for [join $failed {, }], see build/model/NAME.log"
    }

    set summaries [dict create]
    foreach name [dict keys $designs] {
        set result [lofts::read_text [file join $root build model $name.result] "model result"]
        dict set summaries $name [summary $result $limits]
        if {$name eq "kept"} {
            set handle [open [file join $root dac model_table.txt] w]
            puts $handle [join [condition_lines $result] \n]
            close $handle
        }
    }
    set handle [open [file join $root dac model_map.txt] w]
    puts $handle [join [map_lines $designs $summaries] \n]
    close $handle
    puts [join [map_lines $designs $summaries] \n]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {
        if {[llength $::argv] == 1} {
            lofts::model::run_design [lindex $::argv 0]
        } else {
            lofts::model::main
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
