namespace eval lofts {
    variable mag_path {}
}

proc lofts::find_cell {cell} {
    variable mag_path
    foreach folder $mag_path {
        set path [file join $folder $cell.mag]
        if {[file readable $path]} {
            return $path
        }
    }
    error "lofts: no layout for cell '$cell' in [list $mag_path]"
}

# a device leaf above a row of tap strips, its ports labelled in the new top cell
proc lofts::check_cell {name leaf strip args} {
    set options [dict merge {-gap 0 -overhang 0.28 -join {}} $args]
    foreach key [dict keys $options] {
        if {$key ni {-gap -overhang -join}} {
            error "lofts: unknown option $key"
        }
    }
    set gap [dict get $options -gap]
    if {![string is double -strict $gap] || $gap < 0} {
        error "lofts: gap '$gap' must be a number not below 0"
    }

    set leaf_path [lofts::find_cell $leaf]
    set strip_path [lofts::find_cell $strip]
    lassign [lofts::mag_bbox $leaf_path] left bottom right top
    lassign [lofts::mag_bbox $strip_path] strip_left strip_bottom strip_right strip_top
    set pitch [expr {$strip_right - $strip_left}]
    set count [lofts::tap_count [expr {$right - $left}] $pitch [dict get $options -overhang]]
    set tap_ports [lofts::mag_ports $strip_path]
    if {[llength $tap_ports] != 1} {
        error "lofts: tap strip $strip must have exactly one port"
    }
    set leaf_ports [lofts::mag_ports $leaf_path]
    foreach port [dict get $options -join] {
        if {$port ni [lmap item $leaf_ports {lindex $item 0}]} {
            error "lofts: $leaf has no port $port to join"
        }
    }

    load $name -silent
    box values 0 0 0 0
    getcell $leaf child 0 0 parent 0 0

    # strip row centred under the leaf, its tap metal the gap below
    set row_width [expr {$count * $pitch}]
    set row_left [expr {($left + $right - $row_width) / 2.0 - $strip_left}]
    set row_y [expr {$bottom - $gap - [lindex $tap_ports 0 5]}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$row_left + $i * $pitch}]
        getcell $strip child 0 0 parent ${x}um ${row_y}um
    }

    foreach port $leaf_ports {
        lassign $port port_name layer x1 y1 x2 y2
        if {$port_name in [dict get $options -join]} continue
        lofts::_port $port_name $layer $x1 $y1 $x2 $y2
    }
    lassign [lindex $tap_ports 0] port_name layer x1 y1 x2 y2
    lofts::_port $port_name $layer [expr {$row_left + $strip_left}] [expr {$row_y + $y1}] \
        [expr {$row_left + $strip_left + $row_width}] [expr {$row_y + $y2}]
    return $count
}

# labels in a parent need paint of their own layer to attach to
proc lofts::_port {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make
}
