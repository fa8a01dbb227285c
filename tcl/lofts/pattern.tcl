namespace eval lofts {}

# a grid of device names, row 0 at the bottom, in which every device's centroid is the grid's centre
proc lofts::centroid_grid {rows columns counts} {
    lofts::_count rows $rows 1
    lofts::_count columns $columns 1
    if {[llength $counts] == 0 || [llength $counts] % 2} {
        error "lofts: counts '$counts' must be pairs of a device name and a unit count"
    }
    set total 0
    set odd {}
    dict for {name count} $counts {
        if {$name eq "dummy"} {
            error "lofts: 'dummy' is not a device name"
        }
        lofts::_count "unit count of $name" $count 1
        incr total $count
        if {$count % 2} {
            lappend odd $name
        }
    }
    if {[dict size $counts] * 2 != [llength $counts]} {
        error "lofts: a device is named twice in '$counts'"
    }
    set cells [expr {$rows * $columns}]
    if {$total > $cells} {
        error "lofts: $total units do not fit in $rows rows of $columns"
    }

    # offsets from the centre are counted in half pitches, so that they stay whole
    set free {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            dict set free [list [expr {2 * $r - $rows + 1}] [expr {2 * $c - $columns + 1}]] 1
        }
    }
    set grid [dict create]

    # an odd count needs the centre or a triple of cells around it
    set centred [expr {$rows % 2 && $columns % 2}]
    if {[llength $odd] > 0 && !$centred} {
        error "lofts: [join $odd {, }] with an odd unit count cannot be centred in $rows rows of $columns, which needs an odd number of both"
    }
    set ones [lmap name $odd {expr {[dict get $counts $name] == 1 ? $name : [continue]}}]
    if {[llength $ones] > 1} {
        error "lofts: [join $ones {, }] each have one unit and cannot all take the centre"
    }
    set left [dict create]
    dict for {name count} $counts {
        dict set left $name $count
    }
    if {$centred} {
        set middle {0 0}
        dict unset free $middle
        if {[llength $ones] == 1} {
            set owner [lindex $ones 0]
        } elseif {[llength $odd] % 2} {
            set owner [lindex $odd end]
        } else {
            set owner dummy
        }
        dict set grid $middle $owner
        if {$owner ne "dummy"} {
            dict incr left $owner -1
            set odd [lsearch -all -inline -not -exact $odd $owner]
        }
    }

    # a lone odd device leaves the opposite triple to dummies
    if {[llength $odd] % 2} {
        lappend odd dummy
    }
    foreach {first second} $odd {
        set triple [lofts::_triple $free]
        if {$triple eq ""} {
            error "lofts: no room to centre $first in $rows rows of $columns"
        }
        foreach cell $triple {
            dict set grid $cell $first
            dict set grid [lofts::_opposite $cell] $second
            dict unset free $cell
            dict unset free [lofts::_opposite $cell]
        }
        dict incr left $first -3
        if {$second ne "dummy"} {
            dict incr left $second -3
        }
    }

    # the rest goes in pairs about the centre, dummies at the far ends of the rows
    set pairs {}
    foreach cell [dict keys $free] {
        if {[lofts::_first_half $cell]} {
            lappend pairs $cell
        }
    }
    set pairs [lsort -command lofts::_raster $pairs]
    set demand [dict create]
    set needed 0
    dict for {name count} $left {
        if {$count > 0} {
            dict set demand $name [expr {$count / 2}]
            incr needed [expr {$count / 2}]
        }
    }
    set spare [expr {[llength $pairs] - $needed}]
    if {$spare < 0} {
        error "lofts: $total units cannot be centred in $rows rows of $columns, which leaves too few free pairs"
    }
    set far [lrange [lsort -command lofts::_farther $pairs] 0 [expr {$spare - 1}]]
    foreach cell $far {
        dict set grid $cell dummy
        dict set grid [lofts::_opposite $cell] dummy
    }
    set credit [dict map {name count} $demand {expr {0}}]
    foreach cell $pairs {
        if {$cell in $far} continue
        set best ""
        dict for {name count} $demand {
            if {$count == 0} continue
            dict incr credit $name $count
            if {$best eq "" || [dict get $credit $name] > [dict get $credit $best]} {
                set best $name
            }
        }
        dict incr credit $best -$needed
        dict set grid $cell $best
        dict set grid [lofts::_opposite $cell] $best
    }

    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set c 0} {$c < $columns} {incr c} {
            lappend row [dict get $grid [list [expr {2 * $r - $rows + 1}] [expr {2 * $c - $columns + 1}]]]
        }
        lappend result $row
    }
    lofts::_assert_centred $result $counts
    return $result
}

proc lofts::_opposite {cell} {
    lassign $cell row column
    return [list [expr {-$row}] [expr {-$column}]]
}

# one cell of each pair about the centre
proc lofts::_first_half {cell} {
    lassign $cell row column
    return [expr {$row < 0 || ($row == 0 && $column < 0)}]
}

proc lofts::_raster {a b} {
    lassign $a ra ca
    lassign $b rb cb
    if {$ra != $rb} {
        return [expr {$ra < $rb ? -1 : 1}]
    }
    return [expr {$ca < $cb ? -1 : $ca > $cb}]
}

proc lofts::_farther {a b} {
    set da [expr {abs([lindex $a 1])}]
    set db [expr {abs([lindex $b 1])}]
    if {$da != $db} {
        return [expr {$da > $db ? -1 : 1}]
    }
    return [lofts::_raster $a $b]
}

# three free cells, nearest the centre first, that sum to the centre and whose opposites are free too
proc lofts::_triple {free} {
    set cells [lsort -command lofts::_nearer [dict keys $free]]
    foreach a $cells {
        foreach b $cells {
            if {$b eq $a} continue
            set c [list [expr {-[lindex $a 0] - [lindex $b 0]}] [expr {-[lindex $a 1] - [lindex $b 1]}]]
            set six [list $a $b $c [lofts::_opposite $a] [lofts::_opposite $b] [lofts::_opposite $c]]
            if {[llength [lsort -unique $six]] != 6} continue
            set ok 1
            foreach cell $six {
                if {![dict exists $free $cell]} {
                    set ok 0
                    break
                }
            }
            if {$ok} {
                return [list $a $b $c]
            }
        }
    }
    return ""
}

proc lofts::_nearer {a b} {
    set da [expr {abs([lindex $a 0]) + abs([lindex $a 1])}]
    set db [expr {abs([lindex $b 0]) + abs([lindex $b 1])}]
    if {$da != $db} {
        return [expr {$da < $db ? -1 : 1}]
    }
    return [lofts::_raster $a $b]
}

# every device's unit count and centroid, checked on the finished grid
proc lofts::_assert_centred {grid counts} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set sums [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set name [lindex $grid $r $c]
            if {$name eq "dummy"} continue
            dict lappend sums $name [expr {2 * $r - $rows + 1}] [expr {2 * $c - $columns + 1}]
        }
    }
    dict for {name count} $counts {
        set offsets [expr {[dict exists $sums $name] ? [dict get $sums $name] : {}}]
        if {[llength $offsets] != 2 * $count} {
            error "lofts: $name got [expr {[llength $offsets] / 2}] units of $count"
        }
        set row 0
        set column 0
        foreach {dr dc} $offsets {
            incr row $dr
            incr column $dc
        }
        if {$row != 0 || $column != 0} {
            error "lofts: the centroid of $name is off the centre"
        }
    }
}

# centroid of one device in a grid, in pitches from the bottom left cell
proc lofts::centroid {grid name} {
    set count 0
    set row 0.0
    set column 0.0
    set r 0
    foreach line $grid {
        set c 0
        foreach cell $line {
            if {$cell eq $name} {
                incr count
                set row [expr {$row + $r}]
                set column [expr {$column + $c}]
            }
            incr c
        }
        incr r
    }
    if {$count == 0} {
        error "lofts: no unit of $name in the grid"
    }
    return [list [expr {$row / $count}] [expr {$column / $count}]]
}
