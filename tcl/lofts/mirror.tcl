namespace eval lofts {
    # drawn geometry of the units a mirror can tile, in nm from the unit's origin
    # verticals are the left edges of Metal3 lines over the dummy fingers, clear of every Via1 of the unit
    variable mirror_units {
        lofts_nfet_unit {
            bbox {0 -660 7440 2370}
            drain {2450 2610}
            source {4830 4990}
            bar {20 1980}
            gate {2790 2090 4650 2350}
            rail {-660 -420}
            verticals {400 810 1220 1630 2040 5200 5610 6020 6430 6840}
        }
    }
}

# a common-centroid cascode mirror, its units in rows with a dummy at each end, routed on Metal1 to Metal3
proc lofts::cascode_mirror {name parameters} {
    variable mirror_units
    set plan [lofts::check_parameters cascode_mirror $parameters]

    # the drawn unit must still be the one described above
    set unit [dict get $parameters unit]
    set cascode_unit [expr {[dict exists $parameters cascode_unit] ? [dict get $parameters cascode_unit] : $unit}]
    foreach value [lsort -unique [list $unit $cascode_unit]] {
        set bbox [lofts::mag_bbox [lofts::find_cell $value]]
        if {[lmap number $bbox {expr {round($number * 1000)}}] ne [dict get $mirror_units $value bbox]} {
            error "lofts: $value spans $bbox um, not the drawing that the mirror routes"
        }
    }
    set left [expr {[dict get $plan left] - 70}]
    set right [expr {[dict get $plan right] + 70}]

    load $name -silent
    box values 0 0 0 0
    set units {}
    foreach row [dict get $plan rows] {
        set unit [dict get $row unit]
        set geometry [dict get $mirror_units $unit]
        set y [dict get $row y]
        foreach device [dict get $row devices] x [dict get $row xs] {
            getcell $unit child 0 0 parent [lofts::_mirror_um $x]um [lofts::_mirror_um $y]um
            set terminals [lofts::_mirror_terminals $device]
            lofts::_mirror_unit $geometry $x $y $terminals [dict get $row tracks] [dict get $row gate_tracks] [dict get $row joined]
            lappend units [list $device [lofts::_mirror_um $x] [lofts::_mirror_um $y] $terminals]
        }

        # tracks span the row, the rail the whole cell
        set start [lindex [dict get $row xs] 0]
        set end [expr {[lindex [dict get $row xs] end] + [lindex [dict get $geometry bbox] 2]}]
        foreach centre [dict get $row lines] {
            lofts::_mirror_box metal2 $start [expr {$centre - 100}] $end [expr {$centre + 100}]
        }
        lassign [dict get $geometry rail] rail_bottom rail_top
        lofts::_mirror_box metal1 $left [expr {$y + $rail_bottom}] $right [expr {$y + $rail_top}]
    }

    # straps join the rails at both ends
    lassign [dict get $plan rails] bottom top
    lofts::_mirror_box metal1 $left $bottom [expr {$left + 300}] $top
    lofts::_mirror_box metal1 [expr {$right - 300}] $bottom $right $top

    # one Metal3 vertical per net, through its tracks in every row, at least 0.72 um long for the minimum area
    dict for {net x} [dict get $plan verticals] {
        set centres [dict get $plan crossings $net]
        set high [expr {[tcl::mathfunc::max {*}$centres] + 150}]
        set low [expr {min([tcl::mathfunc::min {*}$centres] - 150, $high - 720)}]
        lofts::_port $net metal3 {*}[lmap value [list $x $low [expr {$x + 200}] $high] {lofts::_mirror_um $value}]
        foreach centre $centres {
            lofts::_mirror_box via2 $x [expr {$centre - 100}] [expr {$x + 200}] [expr {$centre + 100}]
        }
    }

    # gate lines of the rows whose units share one gate net
    foreach box [dict get $plan gate_lines] {
        lofts::_mirror_box {*}$box
    }
    lofts::_port VSS metal1 {*}[lmap value [list $left $bottom $right [expr {$bottom + 240}]] {lofts::_mirror_um $value}]

    select top cell
    return [dict create bbox [box values] units $units]
}

# parameters checked, grids placed and tracks chosen, without Magic or the unit's drawing
proc lofts::_mirror_plan {parameters} {
    variable mirror_units
    if {[catch {dict size $parameters}]} {
        error "lofts: mirror parameters '$parameters' are not a dict"
    }
    set required {unit rows columns cascode_rows cascode_columns reference branches}
    foreach key [dict keys $parameters] {
        if {$key ni [concat $required cascode_unit]} {
            error "lofts: unknown mirror parameter $key"
        }
    }
    foreach key $required {
        if {![dict exists $parameters $key]} {
            error "lofts: a mirror needs the parameter $key"
        }
    }
    set unit [dict get $parameters unit]
    set cascode_unit [expr {[dict exists $parameters cascode_unit] ? [dict get $parameters cascode_unit] : $unit}]
    foreach value [list $unit $cascode_unit] {
        if {![dict exists $mirror_units $value]} {
            error "lofts: unknown mirror unit '$value', not [join [dict keys $mirror_units] { or }]"
        }
    }
    foreach key {rows columns cascode_rows cascode_columns} {
        lofts::_count $key [dict get $parameters $key] 1
    }
    set reference [lofts::_mirror_counts reference [dict get $parameters reference] {mirror 1 cascode 1}]
    set branches [dict get $parameters branches]
    if {[catch {dict size $branches}] || [dict size $branches] == 0 || [dict size $branches] * 2 != [llength $branches]} {
        error "lofts: branches '$branches' must be pairs of a branch name and its counts"
    }
    if {[dict size $branches] > 2} {
        error "lofts: a mirror takes at most two branches, not [dict size $branches]"
    }
    set seen {}
    dict for {branch counts} $branches {
        if {![regexp {^[A-Za-z]+$} $branch]} {
            error "lofts: branch name '$branch' is not one word of letters"
        }
        if {[string toupper $branch] in $seen} {
            error "lofts: branch names that differ only in case name one net in SPICE"
        }
        lappend seen [string toupper $branch]
        dict set branches $branch [lofts::_mirror_counts "branch $branch" $counts {mirror 1 cascode 1 output 0}]
    }

    set mirror_counts [list M2 [dict get $reference mirror]]
    set cascode_counts [list M4 [dict get $reference cascode]]
    set nets {IREF MIRROR}
    dict for {branch counts} $branches {
        lappend mirror_counts M1$branch [dict get $counts mirror]
        lappend nets TOP$branch A1$branch
        if {[dict get $counts output] > 0} {
            lappend mirror_counts M5$branch [dict get $counts output]
            lappend nets DRAIN$branch
        }
        lappend cascode_counts M3$branch [dict get $counts cascode]
    }
    set orders [list [lofts::_mirror_orders [dict keys $branches]] [lofts::_mirror_orders [lreverse [dict keys $branches]]]]
    set blocks {}
    foreach block_unit [list $unit $cascode_unit] \
            grid [list [lofts::centroid_grid [dict get $parameters rows] [dict get $parameters columns] $mirror_counts] \
                [lofts::centroid_grid [dict get $parameters cascode_rows] [dict get $parameters cascode_columns] $cascode_counts]] {
        set geometry [dict get $mirror_units $block_unit]
        set devices [concat {*}$grid]

        # the block's bar tracks must fit one row
        lofts::_mirror_spread [lofts::_mirror_needed $nets $devices bars] $geometry

        # units stand the diffusion space apart, since abutted their end contacts would be 0.14 um apart
        set pitch [expr {[lindex [dict get $geometry bbox] 2] + 210}]
        set width [expr {([llength [lindex $grid 0]] + 2) * $pitch - 210}]
        lappend blocks [dict create unit $block_unit grid $grid devices $devices pitch $pitch width $width]
    }
    set widths [lmap block $blocks {dict get $block width}]
    set right [tcl::mathfunc::max {*}$widths]

    # rows from the bottom, each block centred on the wider, the branches' tracks in turn in alternate rows
    set rows {}
    set y 0
    set crossings [dict create]
    foreach block $blocks {
        set geometry [dict get $mirror_units [dict get $block unit]]
        set start [expr {($right - [dict get $block width]) / 2}]
        set index 0
        foreach line [dict get $block grid] {
            set order [lindex $orders [expr {$index % 2}]]
            incr index
            set tracks [lofts::_mirror_spread [lofts::_mirror_needed [dict get $order bars] [dict get $block devices] bars] $geometry]
            set gates [lofts::_mirror_needed [dict get $order gates] [dict get $block devices] gates]
            set joined [expr {[llength $gates] == 1 ? [lindex $gates 0] : ""}]
            if {$joined ne ""} {
                set gate_tracks [list $joined [lofts::_mirror_line_centre $geometry]]
            } else {
                set gate_tracks [lofts::_mirror_stack $gates $geometry]
            }
            set devices [list dummy {*}$line dummy]
            set xs {}
            for {set i 0} {$i < [llength $devices]} {incr i} {
                lappend xs [expr {$start + $i * [dict get $block pitch]}]
            }
            set lines {}
            foreach {kind key} {bars tracks gates gate_tracks} {
                foreach net [lofts::_mirror_needed $nets $devices $kind] {
                    set centre [expr {$y + [dict get [set $key] $net]}]
                    dict lappend crossings $net $centre
                    if {$kind ne "gates" || $net ne $joined} {
                        lappend lines $centre
                    }
                }
            }
            lappend rows [dict create unit [dict get $block unit] y $y devices $devices xs $xs lines $lines \
                tracks $tracks gate_tracks $gate_tracks joined $joined]
            set last [expr {$y + [lindex [dict get $geometry rail] 1]}]
            incr y [lofts::_mirror_row_pitch $geometry $gate_tracks]
        }
    }

    # verticals over the middle unit of the narrower block
    set narrow [lindex $blocks [expr {[lindex $widths 0] <= [lindex $widths 1] ? 0 : 1}]]
    set middle [expr {($right - [dict get $narrow width]) / 2 + ([llength [lindex [dict get $narrow grid] 0]] + 2) / 2 * [dict get $narrow pitch]}]
    set slots [dict get $mirror_units [dict get $narrow unit] verticals]
    set verticals [dict create]
    foreach net $nets {
        if {![dict exists $crossings $net]} continue
        dict set verticals $net [expr {$middle + [lindex $slots [dict size $verticals]]}]
    }

    # gate lines, once the verticals they reach are known
    set gate_lines {}
    foreach row $rows {
        if {[dict get $row joined] ne ""} {
            lappend gate_lines {*}[lofts::_mirror_gate_line $row [dict get $mirror_units [dict get $row unit]] \
                [dict get $verticals [dict get $row joined]]]
        }
    }
    set bottom [lindex [dict get $mirror_units $unit rail] 0]
    return [dict create rows $rows verticals $verticals crossings $crossings gate_lines $gate_lines left 0 right $right rails [list $bottom $last]]
}

# a dict of counts with exactly the given keys, each at its least
proc lofts::_mirror_counts {what counts limits} {
    if {[catch {dict size $counts}] || [dict size $counts] * 2 != [llength $counts]} {
        error "lofts: $what '$counts' must be pairs of a count name and a count"
    }
    foreach key [dict keys $counts] {
        if {![dict exists $limits $key]} {
            error "lofts: $what has an unknown count $key"
        }
    }
    dict for {key least} $limits {
        if {![dict exists $counts $key]} {
            error "lofts: $what needs the $key count"
        }
        lofts::_count "$key count of $what" [dict get $counts $key] $least
    }
    return $counts
}

# D G S B of a device name from centroid_grid
proc lofts::_mirror_terminals {device} {
    switch -regexp -matchvar match -- $device {
        {^dummy$} {return {D VSS G VSS S VSS B VSS}}
        {^M2$} {return {D MIRROR G MIRROR S VSS B VSS}}
        {^M4$} {return {D IREF G IREF S MIRROR B VSS}}
        {^M1(.+)$} {return [list D A1[lindex $match 1] G MIRROR S VSS B VSS]}
        {^M3(.+)$} {return [list D TOP[lindex $match 1] G IREF S A1[lindex $match 1] B VSS]}
        {^M5(.+)$} {return [list D DRAIN[lindex $match 1] G A1[lindex $match 1] S VSS B VSS]}
    }
    error "lofts: no terminals for device '$device'"
}

# the order of the tracks over the bars and of the gate tracks, from the bottom
# MIRROR parts the branches, whose nets lie in mirrored order on either side of it
proc lofts::_mirror_orders {branches} {
    set half [expr {([llength $branches] + 1) / 2}]
    set bars {}
    set gates {IREF}
    foreach branch [lrange $branches 0 $half-1] {
        lappend bars A1$branch TOP$branch DRAIN$branch
        lappend gates A1$branch
    }
    lappend bars MIRROR
    lappend gates MIRROR
    foreach branch [lrange $branches $half end] {
        lappend bars TOP$branch A1$branch DRAIN$branch
        lappend gates A1$branch
    }
    return [dict create bars [concat $bars IREF] gates $gates]
}

# nets in the given order that some device reaches on its bars or on its gate
proc lofts::_mirror_needed {nets devices kind} {
    set needed {}
    foreach device $devices {
        set terminals [lofts::_mirror_terminals $device]
        dict with terminals {}
        if {$kind eq "gates"} {
            lappend needed $G
        } else {
            if {$D ne $G} {
                lappend needed $D
            }
            lappend needed $S
        }
    }
    return [lmap net $nets {expr {$net in $needed ? $net : [continue]}}]
}

# tracks over the diffusion at even steps from the lowest Via1 whose Metal1 stays on the bar up to the gate track
proc lofts::_mirror_spread {tracks geometry} {
    lassign [dict get $geometry bar] bar_bottom
    lassign [dict get $geometry gate] - gate_bottom - gate_top
    set low [expr {$bar_bottom + 150}]
    set room [expr {(($gate_bottom + $gate_top) / 2 - $low) / 410}]
    if {[llength $tracks] > $room} {
        error "lofts: [llength $tracks] nets need a track over the diffusion of one row, which has room for $room"
    }
    if {[llength $tracks] == 0} {
        return {}
    }
    set step [expr {(($gate_bottom + $gate_top) / 2 - $low) / [llength $tracks] / 5 * 5}]
    set result {}
    foreach net $tracks {
        lappend result $net $low
        incr low $step
    }
    return $result
}

# gate tracks, the first on the gate contacts' Metal1 and the rest above it
proc lofts::_mirror_stack {gates geometry} {
    lassign [dict get $geometry gate] - gate_bottom - gate_top
    set centre [expr {($gate_bottom + $gate_top) / 2}]
    set result {}
    foreach net $gates {
        lappend result $net $centre
        incr centre 410
    }
    return $result
}

# a row whose units share one gate net joins the gate contacts with a Metal1 line instead of a Metal2 track
# the top track over the bars, which a full cascode row gives to one branch, then runs beside no IREF track
# the line keeps the Metal1 space from the bars and is just wide enough to hold a Via1
proc lofts::_mirror_line_centre {geometry} {
    lassign [dict get $geometry bar] - bar_top
    return [expr {$bar_top + 180 + 110}]
}

# boxes of a gate line, its Metal1 over the units of its net and Metal2 jumpers over the dummies between
# its vertical lands on a jumper, or on the Metal1 through a Via1 and a Metal2 pad of the minimum area
# jumpers take their Via1 over the gate contacts, where a vertical never stands
proc lofts::_mirror_gate_line {row geometry vertical} {
    set net [dict get $row joined]
    set centre [expr {[dict get $row y] + [lofts::_mirror_line_centre $geometry]}]
    set width [lindex [dict get $geometry bbox] 2]
    lassign [dict get $geometry gate] gate_left - gate_right

    # runs of units on the line, each with its ends and the centres of its first and last gate contact's Via1
    set runs {}
    set first {}
    foreach device [dict get $row devices] x [dict get $row xs] {
        if {[dict get [lofts::_mirror_terminals $device] G] eq $net} {
            if {$first eq ""} {
                set first $x
            }
            set last $x
        } elseif {$first ne ""} {
            lappend runs [list $first [expr {$last + $width}] [expr {$first + $gate_left + 150}] [expr {$last + $gate_right - 150}]]
            set first {}
        }
    }

    set boxes {}
    set landed 0
    foreach run $runs {
        lassign $run left right
        lappend boxes [list metal1 $left [expr {$centre - 110}] $right [expr {$centre + 110}]]
        if {$vertical - 260 >= $left && $vertical + 460 <= $right} {
            lappend boxes [list via1 $vertical [expr {$centre - 100}] [expr {$vertical + 200}] [expr {$centre + 100}]] \
                [list metal2 [expr {$vertical - 260}] [expr {$centre - 100}] [expr {$vertical + 460}] [expr {$centre + 100}]]
            set landed 1
        }
    }
    foreach before [lrange $runs 0 end-1] after [lrange $runs 1 end] {
        set vias [list [lindex $before 3] [lindex $after 2]]
        foreach middle $vias {
            lappend boxes [list via1 [expr {$middle - 100}] [expr {$centre - 100}] [expr {$middle + 100}] [expr {$centre + 100}]]
        }
        set start [expr {[lindex $vias 0] - 150}]
        set end [expr {[lindex $vias 1] + 150}]
        lappend boxes [list metal2 $start [expr {$centre - 100}] $end [expr {$centre + 100}]]
        if {$vertical - 50 >= $start && $vertical + 250 <= $end} {
            set landed 1
        }
    }
    if {!$landed} {
        error "lofts: the vertical of $net misses its gate line in the row at [lofts::_mirror_um [dict get $row y]] um"
    }
    return $boxes
}

# the next row's rail keeps 0.22 um, the wide-metal space, from the highest gate stub or gate line
proc lofts::_mirror_row_pitch {geometry gate_tracks} {
    lassign [dict get $geometry gate] - - - gate_top
    set highest $gate_top
    if {[dict size $gate_tracks] > 1} {
        set highest [expr {max($highest, [tcl::mathfunc::max {*}[dict values $gate_tracks]] + 145)}]
    } else {
        set highest [expr {max($highest, [lofts::_mirror_line_centre $geometry] + 110)}]
    }
    return [expr {$highest + 220 - [lindex [dict get $geometry rail] 0]}]
}

# the Metal1 and Via1 of one unit: ties to the rail, diode bridges and vias to the tracks of its nets
proc lofts::_mirror_unit {geometry x y terminals tracks gate_tracks joined} {
    dict with terminals {}
    lassign [dict get $geometry drain] drain_left drain_right
    lassign [dict get $geometry source] source_left source_right
    lassign [dict get $geometry bar] bar_bottom bar_top
    lassign [dict get $geometry gate] gate_left gate_bottom gate_right gate_top
    set rail_top [lindex [dict get $geometry rail] 1]

    foreach {net left right} [list $D $drain_left $drain_right $S $source_left $source_right] {
        if {$net eq "VSS"} {
            lofts::_mirror_box metal1 [expr {$x + $left}] [expr {$y + $rail_top}] [expr {$x + $right}] [expr {$y + $bar_bottom + 50}]
        }
    }
    if {$D eq $G} {
        lofts::_mirror_box metal1 [expr {$x + $drain_left}] [expr {$y + $bar_top - 50}] [expr {$x + $gate_left + 60}] [expr {$y + $gate_top}]
    }
    set vias {}
    if {$D ne "VSS" && $D ne $G} {
        lappend vias $D $drain_left $drain_right
    }
    if {$S ne "VSS"} {
        lappend vias $S $source_left $source_right
    }
    foreach {net left right} $vias {
        set centre [expr {$y + [dict get $tracks $net]}]
        set middle [expr {$x + ($left + $right) / 2}]
        lofts::_mirror_box metal1 [expr {$middle - 105}] [expr {$centre - 145}] [expr {$middle + 105}] [expr {$centre + 145}]
        lofts::_mirror_box via1 [expr {$middle - 100}] [expr {$centre - 100}] [expr {$middle + 100}] [expr {$centre + 100}]
    }
    if {$G ne "VSS" && $G ne $joined} {
        set centre [expr {$y + [dict get $gate_tracks $G]}]
        set middle [expr {$x + ($gate_left + $gate_right) / 2}]
        if {$centre > $y + $gate_top} {
            lofts::_mirror_box metal1 [expr {$middle - 105}] [expr {$y + $gate_bottom}] [expr {$middle + 105}] [expr {$centre + 145}]
        }
        lofts::_mirror_box via1 [expr {$middle - 100}] [expr {$centre - 100}] [expr {$middle + 100}] [expr {$centre + 100}]
    }
}

proc lofts::_mirror_box {layer x1 y1 x2 y2} {
    box [lofts::_mirror_um $x1]um [lofts::_mirror_um $y1]um [lofts::_mirror_um $x2]um [lofts::_mirror_um $y2]um
    paint $layer
}

proc lofts::_mirror_um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}
