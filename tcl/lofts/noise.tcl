namespace eval lofts {
    variable noise_frequency 10e3

    # the total of each device's noise sources at the output, as ngspice 45 names it for the PSP
    # instance inside the kit's subcircuit. A stack of units in series is one figure, the root sum of
    # squares of its units.
    variable noise_devices {
        m1_pa {onoise_n.xdut.xp.xm1.nsg13_lv_nmos onoise_n.xdut.xp.xm1s.nsg13_lv_nmos}
        m3_pa onoise_n.xdut.xp.xm3.nsg13_lv_nmos
        m5_pa onoise_n.xdut.xp.xm5.nsg13_lv_nmos
        m4_pa onoise_n.xdut.xm4.nsg13_lv_nmos
        m2_pa {onoise_n.xdut.xm2.nsg13_lv_nmos onoise_n.xdut.xm2s.nsg13_lv_nmos}
        switch_pa onoise_n.xdut.xp.xso.nsg13_lv_nmos
        mb_pa {onoise_n.xdut.xp.xmb.nsg13_lv_nmos onoise_n.xdut.xp.xmbs.nsg13_lv_nmos}
        load_pa {onoise_n.xdut.xp.xml.nsg13_lv_pmos onoise_n.xdut.xp.xmls2.nsg13_lv_pmos
            onoise_n.xdut.xp.xmls1.nsg13_lv_pmos onoise_n.xdut.xp.xmls0.nsg13_lv_pmos}
        bias_pa {onoise_n.xdut.xmq.nsg13_lv_pmos onoise_n.xdut.xmqs2.nsg13_lv_pmos
            onoise_n.xdut.xmqs1.nsg13_lv_pmos onoise_n.xdut.xmqs0.nsg13_lv_pmos}
        m8_pa {onoise_n.xdut.xm8.nsg13_lv_nmos onoise_n.xdut.xm8s.nsg13_lv_nmos}
        m6_pa onoise_n.xdut.xp.xm6.nsg13_lv_nmos
    }
}

# values that an ngspice log prints as name = value, each name exactly once
proc lofts::log_values {text path names} {
    set found [dict create]
    foreach {line name value} [regexp -all -inline -line {^\s*(\S+)\s*=\s*(.*?)\s*$} $text] {
        dict lappend found $name $value
    }
    set values [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "lofts: $path has no line $name"
        }
        set printed [dict get $found $name]
        if {[llength $printed] > 1} {
            error "lofts: $path prints $name [llength $printed] times"
        }
        set value [lindex $printed 0]
        if {[regexp -nocase {^[-+]?nan$} $value]} {
            error "lofts: $name is nan in $path"
        }
        if {![lofts::finite_number $value]} {
            error "lofts: $name = '$value' in $path is not a number"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

# the charging level that the static bench printed
proc lofts::plateau_level {text path} {
    set level [dict get [lofts::log_values $text $path charge_level] charge_level]
    if {$level <= 0} {
        error "lofts: the charging level $level V in $path is not above 0"
    }
    return $level
}

# figures of the noise deck's log, in pA/rtHz at OUTP
proc lofts::noise_figures {text path level} {
    variable noise_frequency
    variable noise_devices
    set names [list frequency onoise_spectrum static_ua topp_ua topn_ua {*}[concat {*}[dict values $noise_devices]]]
    set values [lofts::log_values $text $path $names]

    set frequency [dict get $values frequency]
    if {abs($frequency / $noise_frequency - 1) > 1e-9} {
        error "lofts: $path gives the noise at [format %g $frequency] Hz, not at [format %g $noise_frequency] Hz"
    }

    # a top-plate source on a net that the netlist lacks would hold a node of its own
    set static [dict get $values static_ua]
    if {$static <= 0} {
        error "lofts: the static plateau current $static uA in $path is not above 0"
    }
    foreach name {topp_ua topn_ua} {
        set current [dict get $values $name]
        if {$current < 0.01 * $static} {
            error "lofts: $name = [format %.4g $current] uA in $path is below 1 % of the plateau current, so the top-plate source misses the top plate"
        }
    }

    set noise [dict create plateau_pa [expr {[dict get $values onoise_spectrum] * 1e12}]]
    foreach name [concat onoise_spectrum {*}[dict values $noise_devices]] {
        if {[dict get $values $name] <= 0} {
            error "lofts: $name = [dict get $values $name] from $path is not above 0"
        }
    }
    dict for {figure names} $noise_devices {
        set power 0.0
        foreach name $names {
            set power [expr {$power + [dict get $values $name] ** 2}]
        }
        dict set noise $figure [expr {sqrt($power) * 1e12}]
    }
    return [dict merge [dict create plateau_pa {} static_ua $static plateau_level_v $level] $noise]
}
