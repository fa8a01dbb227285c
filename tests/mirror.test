set mirror_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $mirror_root tcl]
package require lofts
namespace import tcltest::*

set lofts::mag_path [list [file join $mirror_root cells mag]]
set mirror_small {
    unit lofts_nfet_unit rows 1 columns 4 cascode_rows 1 cascode_columns 4
    reference {mirror 2 cascode 2} branches {P {mirror 2 cascode 2 output 0}}
}

# the small mirror with some parameters replaced, or removed when given as -
proc mirror_with {args} {
    set parameters $::mirror_small
    foreach {key value} $args {
        if {$value eq "-"} {
            dict unset parameters $key
        } else {
            dict set parameters $key $value
        }
    }
    return $parameters
}

# parameters are checked before Magic is needed

test mirror-not-dict {parameters that are not a dict fail} -body {
    lofts::cascode_mirror mirror {unit lofts_nfet_unit rows}
} -returnCodes error -result {lofts: mirror parameters 'unit lofts_nfet_unit rows' are not a dict}

test mirror-unknown-key {an unknown parameter fails} -body {
    lofts::cascode_mirror mirror [mirror_with spacing 1]
} -returnCodes error -result {lofts: unknown mirror parameter spacing}

test mirror-missing-key {a missing parameter fails} -body {
    lofts::cascode_mirror mirror [mirror_with branches -]
} -returnCodes error -result {lofts: a mirror needs the parameter branches}

test mirror-unit-unknown {a unit the mirror cannot route fails} -body {
    lofts::cascode_mirror mirror [mirror_with unit lofts_nokit_unit]
} -returnCodes error -result {lofts: unknown mirror unit 'lofts_nokit_unit', not lofts_nfet_unit}

test mirror-cascode-unit-unknown {a cascode unit the mirror cannot route fails} -body {
    lofts::cascode_mirror mirror [mirror_with cascode_unit lofts_nokit_unit]
} -returnCodes error -result {lofts: unknown mirror unit 'lofts_nokit_unit', not lofts_nfet_unit}

test mirror-unit-pfet {a pfet mirror, which the mirror cannot route, fails} -body {
    lofts::cascode_mirror mirror [mirror_with unit lofts_pfet_unit]
} -returnCodes error -result {lofts: unknown mirror unit 'lofts_pfet_unit', not lofts_nfet_unit}

test mirror-unit-redrawn {a unit of another size than the routing expects fails} -setup {
    set lofts::mag_path [list [file join $mirror_root tests cases redrawn]]
} -body {
    lofts::cascode_mirror mirror $mirror_small
} -cleanup {
    set lofts::mag_path [list [file join $mirror_root cells mag]]
} -returnCodes error -match glob -result {lofts: lofts_nfet_unit spans * -0.66 7.5 2.37 um, not the drawing that the mirror routes}

test mirror-rows-zero {zero rows fail} -body {
    lofts::cascode_mirror mirror [mirror_with rows 0]
} -returnCodes error -result {lofts: rows '0' must be a whole number above 0}

test mirror-columns-negative {negative columns fail} -body {
    lofts::cascode_mirror mirror [mirror_with columns -4]
} -returnCodes error -result {lofts: columns '-4' must be a whole number above 0}

test mirror-cascode-rows-fraction {a fractional count of cascode rows fails} -body {
    lofts::cascode_mirror mirror [mirror_with cascode_rows 1.5]
} -returnCodes error -result {lofts: cascode_rows '1.5' must be a whole number above 0}

test mirror-cascode-columns-garbled {a garbled count of cascode columns fails} -body {
    lofts::cascode_mirror mirror [mirror_with cascode_columns 4um]
} -returnCodes error -result {lofts: cascode_columns '4um' must be a whole number above 0}

test mirror-count-octal {a count with a leading zero fails rather than being read as octal} -body {
    lofts::cascode_mirror mirror [mirror_with columns 010]
} -returnCodes error -result {lofts: columns '010' must be a whole number above 0}

test mirror-count-spaced {a count padded with a space fails} -body {
    lofts::cascode_mirror mirror [mirror_with columns { 4}]
} -returnCodes error -result {lofts: columns ' 4' must be a whole number above 0}

test mirror-reference-zero {a reference mirror of zero units fails} -body {
    lofts::cascode_mirror mirror [mirror_with reference {mirror 0 cascode 2}]
} -returnCodes error -result {lofts: mirror count of reference '0' must be a whole number above 0}

test mirror-reference-missing {a reference without its cascode count fails} -body {
    lofts::cascode_mirror mirror [mirror_with reference {mirror 2}]
} -returnCodes error -result {lofts: reference needs the cascode count}

test mirror-reference-unknown {a reference with an output count fails} -body {
    lofts::cascode_mirror mirror [mirror_with reference {mirror 2 cascode 2 output 2}]
} -returnCodes error -result {lofts: reference has an unknown count output}

test mirror-reference-garbled {a reference that is not in pairs fails} -body {
    lofts::cascode_mirror mirror [mirror_with reference {mirror 2 cascode}]
} -returnCodes error -result {lofts: reference 'mirror 2 cascode' must be pairs of a count name and a count}

test mirror-output-negative {an output count just below zero fails} -body {
    lofts::cascode_mirror mirror [mirror_with branches {P {mirror 2 cascode 2 output -1}}]
} -returnCodes error -result {lofts: output count of branch P '-1' must be a whole number not below 0}

test mirror-branch-cascode-zero {a branch cascode of zero units fails} -body {
    lofts::cascode_mirror mirror [mirror_with branches {P {mirror 2 cascode 0 output 0}}]
} -returnCodes error -result {lofts: cascode count of branch P '0' must be a whole number above 0}

test mirror-branch-mirror-fraction {a fractional branch mirror count fails} -body {
    lofts::cascode_mirror mirror [mirror_with branches {P {mirror 2.0 cascode 2 output 0}}]
} -returnCodes error -result {lofts: mirror count of branch P '2.0' must be a whole number above 0}

test mirror-branch-missing {a branch without its output count fails} -body {
    lofts::cascode_mirror mirror [mirror_with branches {P {mirror 2 cascode 2}}]
} -returnCodes error -result {lofts: branch P needs the output count}

test mirror-branches-empty {a mirror without branches fails} -body {
    lofts::cascode_mirror mirror [mirror_with branches {}]
} -returnCodes error -result {lofts: branches '' must be pairs of a branch name and its counts}

test mirror-branches-garbled {branches that are not in pairs fail} -body {
    lofts::cascode_mirror mirror [mirror_with branches {P {mirror 2 cascode 2 output 0} N}]
} -returnCodes error -result {lofts: branches 'P {mirror 2 cascode 2 output 0} N' must be pairs of a branch name and its counts}

test mirror-branch-digit {a branch name with a digit fails} -body {
    lofts::cascode_mirror mirror [mirror_with branches {P1 {mirror 2 cascode 2 output 0}}]
} -returnCodes error -result {lofts: branch name 'P1' is not one word of letters}

test mirror-branch-two-words {a branch name of two words fails} -body {
    lofts::cascode_mirror mirror [mirror_with branches {{P N} {mirror 2 cascode 2 output 0}}]
} -returnCodes error -result {lofts: branch name 'P N' is not one word of letters}

test mirror-branch-case {branch names that differ only in case fail} -body {
    lofts::cascode_mirror mirror [mirror_with rows 2 \
        branches {P {mirror 2 cascode 2 output 0} p {mirror 2 cascode 2 output 0}}]
} -returnCodes error -result {lofts: branch names that differ only in case name one net in SPICE}

test mirror-uncentred {a pattern that cannot be centred fails as centroid_grid says} -body {
    lofts::cascode_mirror mirror [mirror_with columns 6 reference {mirror 3 cascode 2}]
} -returnCodes error -result {lofts: M2 with an odd unit count cannot be centred in 1 rows of 6, which needs an odd number of both}

test mirror-cascode-overfull {more cascode units than cells fail as centroid_grid says} -body {
    lofts::cascode_mirror mirror [mirror_with reference {mirror 2 cascode 4}]
} -returnCodes error -result {lofts: 6 units do not fit in 1 rows of 4}

test mirror-branches-three {three branches, one past two, fail} -body {
    lofts::cascode_mirror mirror [mirror_with columns 14 cascode_rows 3 cascode_columns 4 branches {
        P {mirror 2 cascode 2 output 2} N {mirror 2 cascode 2 output 2} Q {mirror 2 cascode 2 output 2}}]
} -returnCodes error -result {lofts: a mirror takes at most two branches, not 3}

test mirror-tracks-past {six nets over the diffusion of a row, one more than the unit has room for, fail} -body {
    lofts::_mirror_spread {A1P DRAINP A1N DRAINN A1Q DRAINQ} [dict get $lofts::mirror_units lofts_nfet_unit]
} -returnCodes error -result {lofts: 6 nets need a track over the diffusion of one row, which has room for 5}

# plans of the DAC's mirror and of one wider in its mirror rows, made without Magic

set mirror_dac {
    unit lofts_nfet_unit rows 3 columns 15 cascode_rows 1 cascode_columns 21
    reference {mirror 10 cascode 10}
    branches {P {mirror 5 cascode 5 output 10} N {mirror 5 cascode 5 output 10}}
}

test mirror-plan-tracks-full {the DAC's cascode row takes all five tracks over the diffusion} -body {
    set plan [lofts::_mirror_plan $mirror_dac]
    dict keys [dict get [lindex [dict get $plan rows] end] tracks]
} -result {A1P TOPP MIRROR TOPN A1N}

test mirror-plan-narrow-mirror {with the cascode row wider the verticals cross the middle unit of the mirror rows} -body {
    set plan [lofts::_mirror_plan $mirror_dac]
    list [dict get $plan right] [dict get $plan verticals MIRROR]
} -result {175740 84960}

test mirror-plan-narrow-cascode {with the mirror rows wider the verticals cross the middle unit of the cascode row} -body {
    set plan [lofts::_mirror_plan [mirror_with rows 2 columns 8 reference {mirror 8 cascode 2} \
        branches {P {mirror 4 cascode 2 output 4}}]]
    list [dict get $plan right] [dict get $plan verticals MIRROR]
} -result {76290 39060}

# a row whose units share one gate net joins them on a Metal1 line centred 0.29 um above the bars' top at 1.98 um
# the DAC's cascode row starts at three mirror rows of 4.065 um, and its units stand 7.65 um apart

test mirror-plan-gate-line-dac {the DAC's cascode row joins IREF on Metal1 and bridges its middle dummy with a jumper that the vertical lands on} -body {
    set plan [lofts::_mirror_plan $mirror_dac]
    set row [lindex [dict get $plan rows] end]
    list [dict get $row joined] [lsort -integer [dict get $row lines]] [dict get $plan gate_lines]
} -result {IREF {12365 12775 13185 13595 14005} {{metal1 7650 14355 83940 14575} {metal1 91800 14355 168090 14575} {via1 80900 14365 81100 14565} {via1 94640 14365 94840 14565} {metal2 80850 14365 94890 14565}}}

test mirror-plan-gate-line-pad {both rows of the small mirror have one gate net, and each vertical lands on the Metal1 through a pad} -body {
    set plan [lofts::_mirror_plan $mirror_small]
    list [lmap row [dict get $plan rows] {list [dict get $row y] [dict get $row joined]}] [dict get $plan gate_lines]
} -result {{{0 MIRROR} {3260 IREF}} {{metal1 7650 2160 38040 2380} {via1 23760 2170 23960 2370} {metal2 23500 2170 24220 2370} {metal1 7650 5420 38040 5640} {via1 23350 5430 23550 5630} {metal2 23090 5430 23810 5630}}}

test mirror-gate-line-fits {a vertical whose pad just fits on the first run of the DAC's cascode row lands} -body {
    set row [lindex [dict get [lofts::_mirror_plan $mirror_dac] rows] end]
    lrange [lofts::_mirror_gate_line $row [dict get $lofts::mirror_units lofts_nfet_unit] 7910] 1 3
} -result {{via1 7910 14365 8110 14565} {metal2 7650 14365 8370 14565} {metal1 91800 14355 168090 14575}}

test mirror-gate-line-missed {a vertical 5 nm further out misses the gate line and fails} -body {
    set row [lindex [dict get [lofts::_mirror_plan $mirror_dac] rows] end]
    lofts::_mirror_gate_line $row [dict get $lofts::mirror_units lofts_nfet_unit] 7905
} -returnCodes error -result {lofts: the vertical of IREF misses its gate line in the row at 12.195 um}

# the Metal2 tracks drawn in a planned row, from the bottom, each as its height in the row and its net
proc mirror_row_tracks {row} {
    set result {}
    foreach {net height} [concat [dict get $row tracks] [dict get $row gate_tracks]] {
        if {([dict get $row y] + $height) in [dict get $row lines]} {
            lappend result [list $height $net]
        }
    }
    return [lsort -integer -index 0 $result]
}

# IREF and MIRROR tracks whose nearest Metal2 tracks below and above are not one net of each branch at one distance
proc mirror_unmatched {tracks} {
    if {[llength $tracks] == 0} {
        error "no tracks"
    }
    foreach track $tracks {
        if {[llength $track] != 2 || ![string is integer -strict [lindex $track 0]]} {
            error "garbled track '$track'"
        }
    }
    set unmatched {}
    for {set i 0} {$i < [llength $tracks]} {incr i} {
        lassign [lindex $tracks $i] height net
        if {$net ni {IREF MIRROR}} continue
        set sides {}
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            lassign [lindex $tracks $j] other_height other
            if {[regexp {^(A1|TOP|DRAIN)([PN])$} $other - kind branch]} {
                lappend sides [list $kind [expr {abs($other_height - $height)}] $branch]
            } else {
                lappend sides {}
            }
        }
        lassign $sides below above
        if {[lrange $below 0 1] ne [lrange $above 0 1] || ([llength $below] && [lindex $below 2] eq [lindex $above 2])} {
            lappend unmatched $net
        }
    }
    return $unmatched
}

set mirror_two_cascodes {
    unit lofts_nfet_unit rows 2 columns 10 cascode_rows 2 cascode_columns 7
    reference {mirror 4 cascode 4}
    branches {P {mirror 2 cascode 2 output 6} N {mirror 2 cascode 2 output 6}}
}

test mirror-plan-cascode-tracks {the DAC's cascode row keeps only the bars' tracks in Metal2, mirrored about MIRROR} -body {
    mirror_row_tracks [lindex [dict get [lofts::_mirror_plan $mirror_dac] rows] end]
} -result {{170 A1P} {580 TOPP} {990 MIRROR} {1400 TOPN} {1810 A1N}}

test mirror-plan-symmetric {in every row of two mirrors with two branches, IREF and MIRROR have one net of each branch beside them at one distance} -body {
    lmap parameters [list $mirror_dac $mirror_two_cascodes] {
        lmap row [dict get [lofts::_mirror_plan $parameters] rows] {mirror_unmatched [mirror_row_tracks $row]}
    }
} -result {{{} {} {} {}} {{} {} {} {}}}

test mirror-unmatched-iref-above {IREF on a Metal2 track above the branches' tracks, as the full cascode row had it, is unmatched} -body {
    mirror_unmatched {{170 A1P} {580 TOPP} {990 MIRROR} {1400 TOPN} {1810 A1N} {2220 IREF}}
} -result IREF

test mirror-unmatched-orders {the branches match in either order about MIRROR} -body {
    list [mirror_unmatched {{2220 A1P} {2630 MIRROR} {3040 A1N}}] [mirror_unmatched {{2220 A1N} {2630 MIRROR} {3040 A1P}}]
} -result {{} {}}

test mirror-unmatched-distance-past {MIRROR 5 nm nearer one branch than the other is unmatched, in either order} -body {
    list [mirror_unmatched {{2220 A1P} {2630 MIRROR} {3035 A1N}}] [mirror_unmatched {{2225 A1N} {2630 MIRROR} {3040 A1P}}]
} -result {MIRROR MIRROR}

test mirror-unmatched-one-branch {MIRROR between two tracks of one branch is unmatched} -body {
    mirror_unmatched {{580 TOPP} {990 MIRROR} {1400 TOPP}}
} -result MIRROR

test mirror-unmatched-empty {a row without tracks fails} -body {
    mirror_unmatched {}
} -returnCodes error -result {no tracks}

test mirror-unmatched-garbled {a track without its net fails} -body {
    mirror_unmatched {{170 A1P} {990}}
} -returnCodes error -result {garbled track '990'}

# the small mirror's core built in Magic

set mirror_out [file join $mirror_root build tests mirror]
file delete -force $mirror_out
file mkdir $mirror_out

proc mirror_build {name parameters} {
    set handle [open [file join $::mirror_out request.txt] w]
    puts $handle [list $name $parameters]
    close $handle
    set kits [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set magicrc [file join $kits ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set status [catch {exec env LOFTS_ROOT=$::mirror_root LOFTS_OUT=$::mirror_out \
        magic -dnull -noconsole -rcfile $magicrc [file join $::mirror_root tests cases mirror_build.tcl] \
        < /dev/null > [file join $::mirror_out magic.log] 2>@1} message]
    if {$status || ![file exists [file join $::mirror_out result.txt]]} {
        error "magic did not build $name: $message"
    }
    set handle [open [file join $::mirror_out result.txt] r]
    set result [string trim [read $handle]]
    close $handle
    return $result
}

# mean x and y of each device's units, in um
proc mirror_centroids {units devices} {
    set result {}
    foreach device $devices {
        set xs {}
        set ys {}
        foreach unit $units {
            lassign $unit name x y
            if {$name eq $device} {
                lappend xs $x
                lappend ys $y
            }
        }
        if {[llength $xs] == 0} {
            error "no unit of $device"
        }
        lappend result [list [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}] [expr {[tcl::mathop::+ {*}$ys] / [llength $ys]}]]
    }
    return $result
}

# the largest distance in x or y between the centroids, in nm
proc mirror_spread {centroids} {
    set worst 0.0
    foreach a $centroids {
        foreach b $centroids {
            foreach u $a v $b {
                set worst [expr {max($worst, abs($u - $v) * 1000)}]
            }
        }
    }
    return $worst
}

set mirror_built [mirror_build lofts_mirror_small_core $mirror_small]
set mirror_units [dict get $mirror_built units]

test mirror-built-bbox {the bounding box is four numbers around the units} -body {
    lassign [dict get $mirror_built bbox] x1 y1 x2 y2
    list [llength [dict get $mirror_built bbox]] [expr {$x1 < 0 && $y1 < 0}] [expr {$x2 > 6 * 7.44 && $y2 > 2 * 2.37}]
} -result {4 1 1}

test mirror-built-tally {each device gets its units and each row a dummy at both ends} -body {
    set tally [dict create]
    foreach unit $mirror_units {
        dict incr tally [lindex $unit 0]
    }
    lsort -stride 2 -index 0 $tally
} -result {M1P 2 M2 2 M3P 2 M4 2 dummy 4}

test mirror-built-row-ends {every row starts and ends with a dummy} -body {
    set rows [dict create]
    foreach unit $mirror_units {
        lassign $unit device x y
        dict lappend rows $y [list $x $device]
    }
    lsort -unique [lmap {y row} $rows {
        set row [lsort -real -index 0 $row]
        list [lindex $row 0 1] [lindex $row end 1]
    }]
} -result {{dummy dummy}}

test mirror-built-terminals {every device has the nets of its place in the mirror} -body {
    lsort -unique [lmap unit $mirror_units {list [lindex $unit 0] [lindex $unit 3]}]
} -result {{M1P {D A1P G MIRROR S VSS B VSS}} {M2 {D MIRROR G MIRROR S VSS B VSS}} {M3P {D TOPP G IREF S A1P B VSS}} {M4 {D IREF G IREF S MIRROR B VSS}} {dummy {D VSS G VSS S VSS B VSS}}}

test mirror-built-mirror-centroid {the mirror devices share their centroid within 1 nm} -body {
    expr {[mirror_spread [mirror_centroids $mirror_units {M2 M1P}]] <= 1.0}
} -result 1

test mirror-built-cascode-centroid {the cascodes share their centroid within 1 nm} -body {
    expr {[mirror_spread [mirror_centroids $mirror_units {M4 M3P}]] <= 1.0}
} -result 1

test mirror-built-ports {the core labels its ports in the top cell} -body {
    lsort [lmap port [lofts::mag_ports [file join $mirror_out lofts_mirror_small_core.mag]] {lindex $port 0}]
} -result {A1P IREF MIRROR TOPP VSS}

test mirror-spread-orders {the spread of two centroids is the same in either order} -body {
    list [mirror_spread {{0 0} {0.002 0.001}}] [mirror_spread {{0.002 0.001} {0 0}}]
} -result {2.0 2.0}

test mirror-spread-past {centroids 1.1 nm apart are past the 1 nm the tests allow} -body {
    expr {[mirror_spread {{0 0} {0 0.0011}}] <= 1.0}
} -result 0

test mirror-centroid-missing {the centroid of a device without units fails} -body {
    mirror_centroids $mirror_units M5P
} -returnCodes error -result {no unit of M5P}
