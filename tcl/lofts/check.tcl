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

# a tap ring of diffusion, contacts and Metal1 around a cell, closed on every side
proc lofts::guard_ring {name parameters} {
    set defaults [dict create kind p space 0.3 width 0.3 join {}]
    dict for {key value} $parameters {
        if {$key ni {cell kind space width join}} {
            error "lofts: unknown guard ring parameter $key"
        }
    }
    if {![dict exists $parameters cell]} {
        error "lofts: a guard ring needs the cell it encloses"
    }
    set parameters [dict merge $defaults $parameters]
    dict with parameters {}
    if {$kind ni {p n}} {
        error "lofts: guard ring kind '$kind' is not p or n"
    }
    if {![string is double -strict $space] || $space < 0} {
        error "lofts: guard ring space '$space' must be a number not below 0"
    }
    if {![string is double -strict $width] || $width < 0.3} {
        error "lofts: guard ring width '$width' must be at least 0.3 um, the contact and its enclosure"
    }
    foreach side $join {
        if {$side ni {bottom top left right}} {
            error "lofts: guard ring side '$side' is not bottom, top, left or right"
        }
    }

    set path [lofts::find_cell $cell]
    load $cell -silent
    select top cell
    set bbox [box values]
    lassign [lofts::ring_box $bbox $space] x1 y1 x2 y2
    lassign [lofts::ring_shapes $x1 $y1 $x2 $y2 $width] sides contacts

    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set net [expr {$kind eq "p" ? "VSS" : "VDD"}]

    load $name -silent
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    if {$kind eq "n"} {
        lofts::_paint nwell [expr {$x1 - $width - 0.24}] [expr {$y1 - $width - 0.24}] [expr {$x2 + $width + 0.24}] [expr {$y2 + $width + 0.24}]
    }
    foreach side $sides {
        lofts::_paint $diffusion {*}$side
        lofts::_paint metal1 {*}$side
    }
    foreach strip $contacts {
        lofts::_paint $contact {*}$strip
    }

    # a joined side is bridged in Metal1 over its whole length, so the cell's edge there must carry only the ring's net
    lassign $bbox left bottom right top
    foreach side $join {
        switch -- $side {
            bottom {lofts::_paint metal1 $left $y1 $right $bottom}
            top {lofts::_paint metal1 $left $top $right $y2}
            left {lofts::_paint metal1 $x1 $bottom $left $top}
            right {lofts::_paint metal1 $right $bottom $x2 $top}
        }
    }

    foreach port [lofts::mag_ports $path] {
        lassign $port port_name layer px1 py1 px2 py2
        lofts::_port $port_name $layer $px1 $py1 $px2 $py2
    }
    box [lindex $sides 0 0]um [lindex $sides 0 1]um [lindex $sides 0 2]um [lindex $sides 0 3]um
    label $net c metal1
    port make
    return [list $x1 $y1 $x2 $y2]
}

# inner edge of a ring at a given space from a bounding box
proc lofts::ring_box {bbox space} {
    if {[llength $bbox] != 4} {
        error "lofts: bounding box '$bbox' is not four numbers"
    }
    foreach value $bbox {
        if {![string is double -strict $value]} {
            error "lofts: bounding box '$bbox' is not four numbers"
        }
    }
    lassign $bbox left bottom right top
    if {$right <= $left || $top <= $bottom} {
        error "lofts: bounding box '$bbox' is empty"
    }
    return [list [expr {$left - $space}] [expr {$bottom - $space}] [expr {$right + $space}] [expr {$top + $space}]]
}

# the four sides of a ring and their contact rows
proc lofts::ring_shapes {x1 y1 x2 y2 w} {
    set sides [list \
        [list [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1] \
        [list [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}]] \
        [list [expr {$x1 - $w}] $y1 $x1 $y2] \
        [list $x2 $y1 [expr {$x2 + $w}] $y2]]

    # the side contacts stop short of the corners, whose contacts the bottom and top rows hold
    set contacts [list \
        [list [expr {$x1 - $w + 0.07}] [expr {$y1 - $w + 0.07}] [expr {$x2 + $w - 0.07}] [expr {$y1 - 0.07}]] \
        [list [expr {$x1 - $w + 0.07}] [expr {$y2 + 0.07}] [expr {$x2 + $w - 0.07}] [expr {$y2 + $w - 0.07}]] \
        [list [expr {$x1 - $w + 0.07}] [expr {$y1 + 0.11}] [expr {$x1 - 0.07}] [expr {$y2 - 0.11}]] \
        [list [expr {$x2 + 0.07}] [expr {$y1 + 0.11}] [expr {$x2 + $w - 0.07}] [expr {$y2 - 0.11}]]]
    return [list $sides $contacts]
}

proc lofts::_paint {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
