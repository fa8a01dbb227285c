namespace eval lofts {
    variable spice_path {}
}

# the instance file, with unit counts named after the DAC's parameters resolved, its parameter file relative to root
proc lofts::read_instances {path root} {
    set text [lofts::_read_dict $path instances]
    if {![dict exists $text params]} {
        error "lofts: $path names no parameter file"
    }
    set params [lofts::read_params [file join $root [dict get $text params]]]

    # an entry is resolved, then checked as the layout procedures and the netlister check it
    set instances [dict create]
    dict for {name entry} $text {
        if {$name eq "params"} continue
        lofts::_entry_shape $name $entry
        dict set entry parameters [lofts::_resolve $name [dict get $entry parameters] $params]
        if {[catch {lofts::check_instance $name $entry} message]} {
            error "lofts: instance $name is refused: [regsub {^lofts: } $message {}]"
        }
        dict set instances $name $entry
    }
    return $instances
}

# the ringed cells that are not tiled primitives, each with the parameters of lofts::guard_ring
proc lofts::read_rings {path} {
    set rings [lofts::_read_dict $path rings]
    dict for {name parameters} $rings {
        if {[catch {dict size $parameters}]} {
            error "lofts: ring $name is not a list of names and values"
        }
        if {![dict exists $parameters cell]} {
            error "lofts: ring $name has no cell"
        }
    }
    return $rings
}

# every ringed cell that the project declares, by name
# read_instances takes no entry without a ring, so every instance is ringed
proc lofts::ringed_cells {instances_path rings_path root} {
    set instances [dict keys [lofts::read_instances $instances_path $root]]
    set rings [dict keys [lofts::read_rings $rings_path]]
    foreach name $rings {
        if {$name in $instances} {
            error "lofts: $name is declared both in $instances_path and in $rings_path"
        }
    }
    return [lsort [concat $instances $rings]]
}

# the file is read as a list, so comment lines are taken out first
proc lofts::_read_dict {path what} {
    set text [join [lsearch -all -inline -not -regexp [split [lofts::read_text $path $what] \n] {^\s*#}] \n]
    if {[catch {dict size $text}]} {
        error "lofts: $path is not a list of names and values"
    }
    return $text
}

# a word ending in _units is a count from the parameter file
proc lofts::_resolve {instance value params} {
    if {[llength $value] > 1} {
        return [lmap item $value {lofts::_resolve $instance $item $params}]
    }
    if {![regexp {^[a-z0-9]+_units$} $value]} {
        return $value
    }
    if {![dict exists $params $value]} {
        error "lofts: instance $instance names $value, which the parameter file lacks"
    }
    set number [dict get $params $value]
    if {$number != round($number)} {
        error "lofts: instance $instance takes $value = $number, which is not a whole number of units"
    }
    return [expr {int(round($number))}]
}

# the .subckt text of a leaf, from its hand-written schematic
proc lofts::leaf_subckt {cell} {
    variable spice_path
    foreach folder $spice_path {
        set path [file join $folder $cell.spice]
        if {![file readable $path]} continue
        set handle [open $path r]
        set text [read $handle]
        close $handle
        if {![regexp -lineanchor "^\\.subckt $cell .*?^\\.ends" $text body]} {
            error "lofts: $path has no subcircuit $cell"
        }
        return $body
    }
    error "lofts: no schematic for cell '$cell' in [list $spice_path]"
}

# one ringed primitive as a subcircuit, from its instance entry alone
# the entry passes the layout procedures' check first, whose plan is not read
proc lofts::netlist {name entry} {
    lofts::check_instance $name $entry
    set parameters [dict get $entry parameters]
    switch -- [dict get $entry primitive] {
        cascode_mirror {lassign [lofts::_mirror_devices $parameters] ports devices}
        interdigitated_pair {lassign [lofts::_pair_devices $parameters] ports devices}
        mim_array {lassign [lofts::_mim_devices $parameters] ports devices}
    }
    set ring [expr {[dict get $entry ring] eq "p" ? "VSS" : "VDD"}]
    if {$ring ni $ports} {
        lappend ports $ring
    }

    set leaves [lsort -unique [lmap device $devices {lindex $device 1}]]
    set lines [list "* $name, written by lofts::netlist (tcl/lofts/netlist.tcl) from cells/instances.tcl"]
    foreach leaf $leaves {
        lappend lines [lofts::leaf_subckt $leaf]
    }
    lappend lines ".subckt $name [join $ports]"
    set numbers [dict create]
    foreach device $devices {
        lassign $device label leaf nets
        dict incr numbers $label
        lappend lines "X${label}_[dict get $numbers $label] [join $nets] $leaf"
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# devices as {label leaf nets}, ports in the order the subcircuit gives them
proc lofts::_mirror_devices {parameters} {
    set unit [dict get $parameters unit]
    set cascode_unit [expr {[dict exists $parameters cascode_unit] ? [dict get $parameters cascode_unit] : $unit}]
    set rows [dict get $parameters rows]
    set cascode_rows [dict get $parameters cascode_rows]
    set reference [dict get $parameters reference]

    set ports {IREF MIRROR VSS}
    set devices {}
    set mirror_units [dict get $reference mirror]
    set cascode_units [dict get $reference cascode]
    lappend devices {*}[lrepeat $mirror_units [list M2 $unit {MIRROR MIRROR VSS VSS}]]
    lappend devices {*}[lrepeat $cascode_units [list M4 $cascode_unit {IREF IREF MIRROR VSS}]]
    dict for {branch counts} [dict get $parameters branches] {
        dict with counts {}
        lappend ports TOP$branch A1$branch
        lappend devices {*}[lrepeat $mirror [list M1$branch $unit [list A1$branch MIRROR VSS VSS]]]
        lappend devices {*}[lrepeat $cascode [list M3$branch $cascode_unit [list TOP$branch IREF A1$branch VSS]]]
        if {$output > 0} {
            lappend ports DRAIN$branch
            lappend devices {*}[lrepeat $output [list M5$branch $unit [list DRAIN$branch A1$branch VSS VSS]]]
        }
        incr mirror_units [expr {$mirror + $output}]
        incr cascode_units $cascode
    }

    # the grids' spare cells and a dummy column at each end of every row
    set dummies [expr {$rows * [dict get $parameters columns] - $mirror_units + 2 * $rows}]
    set cascode_dummies [expr {$cascode_rows * [dict get $parameters cascode_columns] - $cascode_units + 2 * $cascode_rows}]
    lappend devices {*}[lrepeat $dummies [list dummy $unit {VSS VSS VSS VSS}]]
    lappend devices {*}[lrepeat $cascode_dummies [list dummy $cascode_unit {VSS VSS VSS VSS}]]
    return [list $ports $devices]
}

proc lofts::_pair_devices {parameters} {
    set unit [dict get $parameters unit]
    set units [dict get $parameters units]
    set bulk [dict get $lofts::pair_bulk $unit]
    set devices [lrepeat $units [list A $unit [list DA G S $bulk]]]
    lappend devices {*}[lrepeat $units [list B $unit [list DB G S $bulk]]]
    lappend devices {*}[lrepeat 2 [list dummy $unit [list $bulk $bulk $bulk $bulk]]]
    return [list [list DA DB G S $bulk] $devices]
}

proc lofts::_mim_devices {parameters} {
    set unit [dict get $parameters unit]
    set ports {TOP}
    set devices {}
    set total 0
    foreach {net count} [dict get $parameters groups] {
        lappend ports $net
        lappend devices {*}[lrepeat $count [list $net $unit [list TOP $net]]]
        incr total $count
    }
    if {"VSS" ni $ports} {
        lappend ports VSS
    }

    # the inner array's spare cells and the ring of dummies around it
    set rows [dict get $parameters rows]
    set columns [dict get $parameters columns]
    set dummies [expr {$rows * $columns - $total + 2 * ($rows + $columns) + 4}]
    lappend devices {*}[lrepeat $dummies [list dummy $unit {VSS VSS}]]
    return [list $ports $devices]
}
