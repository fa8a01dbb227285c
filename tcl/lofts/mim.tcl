# the pitch keeps 1.64 um of TopMetal1 between a top plate and a dummy's,
# which reaches 1.86 um below its MIM to take a TopVia1
namespace eval lofts {
    variable mim [dict create \
        unit lofts_cmim_unit side 4.5 pitch_x 6.34 pitch_y 8.1 \
        rim 0.6 top_margin 0.1 dummy_bottom -1.86 tracks 11 track_pitch 0.6]
}

# a MIM array in a ring of dummy units, every group centred on the array's centre
proc lofts::mim_array {name parameters} {
    lassign [lofts::check_parameters mim_array $parameters] unit grid nets
    lofts::find_cell $unit

    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set pitch_x [dict get $lofts::mim pitch_x]
    set pitch_y [dict get $lofts::mim pitch_y]

    load $name -silent
    box values 0 0 0 0
    set units {}
    set top_port {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set device [lindex $grid $row $column]
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            getcell $unit child 0 0 parent ${x}um ${y}um
            if {$device eq "dummy"} {
                set terminals {TOP VSS BOT VSS}
                lofts::_mim_dummy $x $y
            } else {
                set terminals [list TOP TOP BOT $device]
                set plate [lofts::_mim_top $grid $row $column $x $y]
                if {$top_port eq ""} {
                    set top_port $plate
                }
            }
            lofts::_mim_bottom $x $y [lsearch -exact $nets [dict get $terminals BOT]]
            set centre [expr {[dict get $lofts::mim side] / 2.0}]
            lappend units [list $device [lofts::_mim_nm [expr {$x + $centre}]] [lofts::_mim_nm [expr {$y + $centre}]] $terminals]
        }
    }
    set straps [lofts::_mim_tracks $grid $nets]

    # vss down to a metal1 strip along the bottom edge, which the guard ring joins
    set bottom [dict get $lofts::mim dummy_bottom]
    set right [lofts::_mim_right $columns]
    set vss [lsearch -exact $nets VSS]
    set strap_x [lofts::_mim_strap_x $vss]
    lofts::_mim_paint metal2 $strap_x [expr {$bottom + 0.1}] [expr {$strap_x + 0.3}] [expr {[lindex [dict get $straps VSS] 1] + 0.1}]
    lofts::_mim_paint via1 [expr {$strap_x + 0.05}] [expr {$bottom + 0.15}] [expr {$strap_x + 0.25}] [expr {$bottom + 0.35}]

    lofts::_port TOP metal6 {*}[lmap value $top_port {lofts::_mim_nm $value}]
    foreach net $nets {
        if {$net eq "VSS"} {
            set port [list metal1 -[dict get $lofts::mim rim] $bottom $right [expr {$bottom + 0.5}]]
        } else {
            set port [list metal2 {*}[dict get $straps $net]]
        }
        lofts::_port $net [lindex $port 0] {*}[lmap value [lrange $port 1 end] {lofts::_mim_nm $value}]
    }

    select top cell
    set bbox [box values]
    return [dict create bbox $bbox units $units]
}

# parameters checked and the grid with its ring, before any Magic command
proc lofts::_mim_layout {parameters} {
    if {[catch {dict size $parameters}]} {
        error "lofts: MIM array parameters '$parameters' are not a dict"
    }
    dict for {key value} $parameters {
        if {$key ni {unit rows columns groups}} {
            error "lofts: unknown MIM array parameter $key"
        }
    }
    foreach key {unit rows columns groups} {
        if {![dict exists $parameters $key]} {
            error "lofts: a MIM array needs $key"
        }
    }
    dict with parameters {}
    if {$unit ne [dict get $lofts::mim unit]} {
        error "lofts: unknown MIM unit '$unit'"
    }
    lofts::_count rows $rows 1
    lofts::_count columns $columns 1
    if {[catch {llength $groups}] || [llength $groups] == 0 || [llength $groups] % 2} {
        error "lofts: groups '$groups' must be pairs of a net and a unit count"
    }
    set nets {}
    foreach {net count} $groups {
        if {$net in {TOP dummy}} {
            error "lofts: a group cannot be named $net"
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            error "lofts: group name '$net' is not a net name"
        }
        if {$net in $nets} {
            error "lofts: group $net is named twice"
        }
        lofts::_count "unit count of $net" $count 1
        lappend nets $net
    }
    if {"VSS" ni $nets} {
        lappend nets VSS
    }
    set tracks [dict get $lofts::mim tracks]
    if {[llength $nets] > $tracks} {
        error "lofts: [llength $nets] bottom plate nets with VSS need more than the $tracks tracks of a row"
    }

    set inner [lofts::centroid_grid $rows $columns $groups]
    lofts::_mim_joined $inner $rows $columns

    # the ring of dummies
    set ring [lrepeat [expr {$columns + 2}] dummy]
    set grid [list $ring]
    foreach line $inner {
        lappend grid [list dummy {*}$line dummy]
    }
    lappend grid $ring
    return [list $unit $grid $nets]
}

# top plates join only edge to edge, so every unit on TOP must reach the others through such neighbours
proc lofts::_mim_joined {grid rows columns} {
    set cells {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {[lindex $grid $r $c] ne "dummy"} {
                lappend cells [list $r $c]
            }
        }
    }
    set reached [dict create [lindex $cells 0] 1]
    set front [list [lindex $cells 0]]
    while {[llength $front] > 0} {
        set next {}
        foreach cell $front {
            lassign $cell r c
            foreach {dr dc} {1 0 -1 0 0 1 0 -1} {
                set near [list [expr {$r + $dr}] [expr {$c + $dc}]]
                if {$near in $cells && ![dict exists $reached $near]} {
                    dict set reached $near 1
                    lappend next $near
                }
            }
        }
        set front $next
    }
    if {[dict size $reached] != [llength $cells]} {
        error "lofts: dummies split the units of $rows rows of $columns, whose top plates join only edge to edge"
    }
}

# top plate of a unit on TOP, joined to the TOP units right of it and above it
proc lofts::_mim_top {grid row column x y} {
    set margin [dict get $lofts::mim top_margin]
    set side [dict get $lofts::mim side]
    set x1 [expr {$x - $margin}]
    set y1 [expr {$y - $margin}]
    set x2 [expr {$x + $side + $margin}]
    set y2 [expr {$y + $side + $margin}]
    lofts::_mim_paint metal6 $x1 $y1 $x2 $y2
    if {[lindex $grid $row [expr {$column + 1}]] ni {dummy {}}} {
        lofts::_mim_paint metal6 $x2 $y1 [expr {$x1 + [dict get $lofts::mim pitch_x]}] $y2
    }
    if {[lindex $grid [expr {$row + 1}] $column] ni {dummy {}}} {
        lofts::_mim_paint metal6 $x1 $y2 $x2 [expr {$y1 + [dict get $lofts::mim pitch_y]}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# a dummy's top plate goes down to its own bottom plate through a TopVia1 below the MIM,
# 1.12 um from the Vmim area as Magic's rules ask
proc lofts::_mim_dummy {x y} {
    set margin [dict get $lofts::mim top_margin]
    set side [dict get $lofts::mim side]
    lofts::_mim_paint metal6 [expr {$x - $margin}] [expr {$y + [dict get $lofts::mim dummy_bottom]}] \
        [expr {$x + $side + $margin}] [expr {$y + $side + $margin}]
    lofts::_mim_paint metal5 [expr {$x + 3.2}] [expr {$y - 1.54}] [expr {$x + 3.82}] [expr {$y - 0.6}]
    lofts::_mim_paint via5 [expr {$x + 3.2}] [expr {$y - 1.54}] [expr {$x + 3.82}] [expr {$y - 0.92}]
}

# bottom plate to the track of its net in the row, through a Via4 held 0.81 um clear of the MIM
proc lofts::_mim_bottom {x y track} {
    set track_y [expr {$y + 0.1 + $track * [dict get $lofts::mim track_pitch]}]
    lofts::_mim_paint metal5 [expr {$x + 2.1}] [expr {$y - 1.06}] [expr {$x + 2.4}] [expr {$y - 0.6}]
    lofts::_mim_paint metal4 [expr {$x + 2.1}] [expr {$y - 1.06}] [expr {$x + 2.4}] [expr {$track_y + 0.3}]
    lofts::_mim_paint via4 [expr {$x + 2.15}] [expr {$y - 1.01}] [expr {$x + 2.35}] [expr {$y - 0.81}]
    lofts::_mim_paint via3 [expr {$x + 2.15}] [expr {$track_y + 0.05}] [expr {$x + 2.35}] [expr {$track_y + 0.25}]
}

# sums of um in floating point are rounded to the nm before Magic reads them
proc lofts::_mim_nm {value} {
    return [expr {round($value * 1000) / 1000.0}]
}

proc lofts::_mim_paint {layer args} {
    lofts::_paint $layer {*}[lmap value $args {lofts::_mim_nm $value}]
}

# right edge of the last column's Metal5
proc lofts::_mim_right {columns} {
    set mim $lofts::mim
    return [expr {($columns - 1) * [dict get $mim pitch_x] + [dict get $mim side] + [dict get $mim rim]}]
}

proc lofts::_mim_strap_x {track} {
    return [expr {-0.5 + $track * [dict get $lofts::mim track_pitch]}]
}

# Metal3 tracks of each row for the nets in it, and a Metal2 strap of each net down the left edge
proc lofts::_mim_tracks {grid nets} {
    set pitch_x [dict get $lofts::mim pitch_x]
    set pitch_y [dict get $lofts::mim pitch_y]
    set left [expr {-[dict get $lofts::mim rim]}]
    set right [lofts::_mim_right [llength [lindex $grid 0]]]
    set spans [dict create]
    set row 0
    foreach line $grid {
        foreach net [lsort -unique [lmap device $line {expr {$device eq "dummy" ? "VSS" : $device}}]] {
            set track [lsearch -exact $nets $net]
            set track_y [expr {$row * $pitch_y + 0.1 + $track * [dict get $lofts::mim track_pitch]}]
            set strap_x [lofts::_mim_strap_x $track]
            lofts::_mim_paint metal3 $left $track_y $right [expr {$track_y + 0.3}]
            lofts::_mim_paint via2 [expr {$strap_x + 0.05}] [expr {$track_y + 0.05}] [expr {$strap_x + 0.25}] [expr {$track_y + 0.25}]
            if {[dict exists $spans $net]} {
                dict set spans $net [list [lindex [dict get $spans $net] 0] [expr {$track_y + 0.3}]]
            } else {
                dict set spans $net [list $track_y [expr {$track_y + 0.3}]]
            }
        }
        incr row
    }
    set straps [dict create]
    dict for {net span} $spans {
        set strap_x [lofts::_mim_strap_x [lsearch -exact $nets $net]]
        # a strap of one track still needs the Metal2 minimum area
        lassign $span y1 y2
        set strap [list $strap_x $y1 [expr {$strap_x + 0.3}] [expr {max($y2, $y1 + 0.6)}]]
        lofts::_mim_paint metal2 {*}$strap
        dict set straps $net $strap
    }
    return $straps
}
