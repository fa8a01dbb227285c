namespace eval lofts {
    variable pair_bulk {lofts_nfet_unit VSS lofts_pfet_unit VDD}
}

# end dummies around A B B A, repeated units / 2 times
# an odd count would end on A B and leave the centroid of B a pitch over units right of that of A
proc lofts::pair_order {units} {
    lofts::_count "pair units" $units 1
    if {$units % 2} {
        error "lofts: pair units '$units' must be even, since an odd count cannot be centred in one row"
    }
    set order [list dummy]
    for {set index 0} {$index < 2 * $units} {incr index} {
        lappend order [lindex {A B B A} [expr {$index % 4}]]
    }
    lappend order dummy
    return $order
}

# the pair's parameters checked, with its unit, bulk and order
proc lofts::_pair_plan {parameters} {
    variable pair_bulk
    if {[catch {dict size $parameters}]} {
        error "lofts: pair parameters '$parameters' are not a dict"
    }
    foreach key [dict keys $parameters] {
        if {$key ni {unit units}} {
            error "lofts: unknown pair parameter $key"
        }
    }
    foreach key {unit units} {
        if {![dict exists $parameters $key]} {
            error "lofts: a pair needs the parameter $key"
        }
    }
    set unit [dict get $parameters unit]
    if {![dict exists $pair_bulk $unit]} {
        error "lofts: unknown pair unit '$unit', not [join [dict keys $pair_bulk] { or }]"
    }
    return [dict create unit $unit bulk [dict get $pair_bulk $unit] order [lofts::pair_order [dict get $parameters units]]]
}

# a row of units in pair order, joined on a bulk rail and routed on Metal2 tracks
proc lofts::interdigitated_pair {name parameters} {
    set plan [lofts::check_parameters interdigitated_pair $parameters]
    dict with plan {}
    set geometry [lofts::pair_geometry [lofts::find_cell $unit]]

    # neighbouring units stand the Activ space of the kit apart, Act.b
    lassign [dict get $geometry active] active_left active_right
    set pitch [lofts::_snap [expr {$active_right - $active_left + 0.21}]]
    lassign [dict get $geometry D] d_x1 d_y1 d_x2 d_y2
    lassign [dict get $geometry G] g_x1 g_y1 g_x2 g_y2
    lassign [dict get $geometry S] s_x1 s_y1 s_x2 s_y2
    lassign [dict get $geometry B] b_x1 b_y1 b_x2 b_y2
    set d_x [expr {($d_x1 + $d_x2) / 2.0}]
    set s_x [expr {($s_x1 + $s_x2) / 2.0}]
    set g_x [expr {($g_x1 + $g_x2) / 2.0}]
    set g_y [expr {($g_y1 + $g_y2) / 2.0}]

    # tracks 0.5 um either side of the middle of the D label, inside the 0.98 um that the D and S bars reach
    set middle [expr {($d_y1 + $d_y2) / 2.0}]
    set tracks [dict create DA [expr {$middle + 0.5}] DB $middle G $g_y S [expr {$middle - 0.5}]]

    set units {}
    set index 0
    foreach device $order {
        set x [lofts::_snap [expr {$index * $pitch - $active_left}]]
        switch -- $device {
            A {set terminals [dict create D DA G G S S B $bulk]}
            B {set terminals [dict create D DB G G S S B $bulk]}
            dummy {set terminals [dict create D $bulk G $bulk S $bulk B $bulk]}
        }
        lappend units [list $device $x 0.000 $terminals]
        incr index
    }
    set row_left [expr {[lindex $units 0 1] + $b_x1}]
    set row_right [expr {[lindex $units end 1] + $b_x2}]

    load $name -silent
    box values 0 0 0 0
    foreach item $units {
        getcell $unit child 0 0 parent [lindex $item 1]um 0um
    }

    foreach item $units {
        lassign $item device x y terminals
        if {$device eq "dummy"} {
            # D and S down to the rail, G over to D
            lofts::_paint metal1 {*}[lofts::_snap [expr {$x + $d_x1}] $b_y2 [expr {$x + $d_x2}] $g_y2]
            lofts::_paint metal1 {*}[lofts::_snap [expr {$x + $d_x2}] $g_y1 [expr {$x + $g_x1}] $g_y2]
            lofts::_paint metal1 {*}[lofts::_snap [expr {$x + $s_x1}] $b_y2 [expr {$x + $s_x2}] $s_y1]
            continue
        }
        lofts::pair_via [expr {$x + $d_x}] [dict get $tracks [dict get $terminals D]] 1
        lofts::pair_via [expr {$x + $s_x}] [dict get $tracks S] 1
        lofts::pair_via [expr {$x + $g_x}] [dict get $tracks G] 0
    }

    foreach net {DA DB G S} {
        set y [dict get $tracks $net]
        lofts::_port $net metal2 {*}[lofts::_snap $row_left [expr {$y - 0.1}] $row_right [expr {$y + 0.1}]]
    }
    lofts::_port $bulk metal1 {*}[lofts::_snap $row_left $b_y1 $row_right $b_y2]

    select top cell
    set bbox [lofts::_snap {*}[box values]]
    return [dict create bbox $bbox units $units]
}

# ports and diffusion extent of a unit leaf, in um
proc lofts::pair_geometry {path} {
    set layout [lofts::mag_read $path]
    set geometry {}
    foreach port [dict get $layout ports] {
        dict set geometry [lindex $port 0] [lrange $port 2 5]
    }
    foreach terminal {D G S B} {
        if {![dict exists $geometry $terminal]} {
            error "lofts: unit $path has no port $terminal"
        }
    }
    set left {}
    set right {}
    foreach rect [dict get $layout rects] {
        lassign $rect layer x1 y1 x2 y2
        if {$layer ni {ndiff pdiff ndiffc pdiffc nmos pmos}} continue
        if {$left eq "" || $x1 < $left} {
            set left $x1
        }
        if {$right eq "" || $x2 > $right} {
            set right $x2
        }
    }
    if {$left eq ""} {
        error "lofts: unit $path has no diffusion"
    }
    dict set geometry active [list $left $right]
    return $geometry
}

# a 0.2 um via1 tile holds a 0.19 um cut, and the 0.16 um Metal1 bars widen under it for V1.c and V1.c1
proc lofts::pair_via {x y widen} {
    if {$widen} {
        lofts::_paint metal1 {*}[lofts::_snap [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]]
    }
    lofts::_paint via1 {*}[lofts::_snap [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
}

# values on the 5 nm grid, in um
proc lofts::_snap {args} {
    lmap value $args {format %.3f [expr {round($value * 200.0) / 200.0}]}
}
