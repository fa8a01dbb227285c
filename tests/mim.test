set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require lofts
namespace import tcltest::*

set lofts::mag_path [list [file join $root cells mag]]

proc array_of {args} {
    lofts::mim_array mim [dict merge {unit lofts_cmim_unit rows 3 columns 3 groups {C 8}} $args]
}

# parameter errors are raised before Magic is needed

test mim-garbled {parameters that are not a dict fail} -body {
    lofts::mim_array mim {unit lofts_cmim_unit rows}
} -returnCodes error -result {lofts: MIM array parameters 'unit lofts_cmim_unit rows' are not a dict}

test mim-unknown-key {an unknown parameter fails} -body {
    array_of pitch 6
} -returnCodes error -result {lofts: unknown MIM array parameter pitch}

test mim-missing-groups {a missing group list fails} -body {
    lofts::mim_array mim {unit lofts_cmim_unit rows 3 columns 3}
} -returnCodes error -result {lofts: a MIM array needs groups}

test mim-missing-unit {a missing unit fails} -body {
    lofts::mim_array mim {rows 3 columns 3 groups {C 8}}
} -returnCodes error -result {lofts: a MIM array needs unit}

test mim-unknown-unit {a unit other than the MIM unit fails} -body {
    array_of unit lofts_nokit_unit
} -returnCodes error -result {lofts: unknown MIM unit 'lofts_nokit_unit'}

test mim-rows-zero {zero rows fail} -body {
    array_of rows 0
} -returnCodes error -result {lofts: rows '0' must be a whole number above 0}

test mim-rows-negative {negative rows fail} -body {
    array_of rows -3
} -returnCodes error -result {lofts: rows '-3' must be a whole number above 0}

test mim-rows-fraction {a fraction of rows fails} -body {
    array_of rows 2.5
} -returnCodes error -result {lofts: rows '2.5' must be a whole number above 0}

test mim-rows-garbled {garbled rows fail} -body {
    array_of rows 3x
} -returnCodes error -result {lofts: rows '3x' must be a whole number above 0}

test mim-columns-zero {zero columns fail} -body {
    array_of columns 0
} -returnCodes error -result {lofts: columns '0' must be a whole number above 0}

test mim-columns-negative {negative columns fail} -body {
    array_of columns -1
} -returnCodes error -result {lofts: columns '-1' must be a whole number above 0}

test mim-columns-fraction {a fraction of columns fails} -body {
    array_of columns 3.0
} -returnCodes error -result {lofts: columns '3.0' must be a whole number above 0}

test mim-columns-garbled {garbled columns fail} -body {
    array_of columns {3 3}
} -returnCodes error -result {lofts: columns '3 3' must be a whole number above 0}

test mim-count-zero {a group of zero units fails} -body {
    array_of groups {C 8 T 0}
} -returnCodes error -result {lofts: unit count of T '0' must be a whole number above 0}

test mim-count-negative {a group of negative units fails} -body {
    array_of groups {C -8}
} -returnCodes error -result {lofts: unit count of C '-8' must be a whole number above 0}

test mim-count-fraction {a fraction of a unit fails} -body {
    array_of groups {C 1.5}
} -returnCodes error -result {lofts: unit count of C '1.5' must be a whole number above 0}

test mim-count-garbled {a garbled unit count fails} -body {
    array_of groups {C eight}
} -returnCodes error -result {lofts: unit count of C 'eight' must be a whole number above 0}

test mim-count-octal {a count with a leading zero fails rather than being read as octal} -body {
    array_of groups {C 010}
} -returnCodes error -result {lofts: unit count of C '010' must be a whole number above 0}

test mim-groups-odd {a group without its count fails} -body {
    array_of groups {C 8 T}
} -returnCodes error -result {lofts: groups 'C 8 T' must be pairs of a net and a unit count}

test mim-groups-empty {an empty group list fails} -body {
    array_of groups {}
} -returnCodes error -result {lofts: groups '' must be pairs of a net and a unit count}

test mim-group-top {a group on the top plate's net fails} -body {
    array_of groups {TOP 8}
} -returnCodes error -result {lofts: a group cannot be named TOP}

test mim-group-dummy {a group named dummy fails} -body {
    array_of groups {C 6 dummy 2}
} -returnCodes error -result {lofts: a group cannot be named dummy}

test mim-group-twice {a group named twice fails} -body {
    array_of groups {C 4 C 4}
} -returnCodes error -result {lofts: group C is named twice}

test mim-group-name {a group name that is no net name fails} -body {
    array_of groups {C+ 8}
} -returnCodes error -result {lofts: group name 'C+' is not a net name}

test mim-nets-past {eleven groups and the unlisted VSS, one net past the tracks of a row, fail} -body {
    array_of rows 5 columns 5 groups {A 2 B 2 C 2 D 2 E 2 F 2 G 2 H 2 I 2 J 2 K 2}
} -returnCodes error -result {lofts: 12 bottom plate nets with VSS need more than the 11 tracks of a row}

test mim-nets-listed {eleven groups, VSS one of them, fit the tracks of a row} -body {
    lindex [lofts::_mim_layout {unit lofts_cmim_unit rows 5 columns 5 groups {A 2 B 2 C 2 D 2 E 2 F 2 G 2 H 2 I 2 J 2 VSS 2}}] 2
} -result {A B C D E F G H I J VSS}

test mim-nets-limit {eleven bottom plate nets with VSS fit the tracks of a row} -body {
    lindex [lofts::_mim_layout {unit lofts_cmim_unit rows 5 columns 5 groups {A 2 B 2 C 2 D 2 E 2 F 2 G 2 H 2 I 2 J 2}}] 2
} -result {A B C D E F G H I J VSS}

test mim-smallest {one row of one unit is accepted and ringed} -body {
    lindex [lofts::_mim_layout {unit lofts_cmim_unit rows 1 columns 1 groups {A 1}}] 1
} -result {{dummy dummy dummy} {dummy A dummy} {dummy dummy dummy}}

test mim-not-centred {a pattern that cannot be centred fails in the centroid grid} -body {
    array_of rows 2 columns 2 groups {A 1}
} -returnCodes error -result {lofts: A with an odd unit count cannot be centred in 2 rows of 2, which needs an odd number of both}

test mim-too-many {more units than cells fail in the centroid grid} -body {
    array_of groups {C 10}
} -returnCodes error -result {lofts: 10 units do not fit in 3 rows of 3}

test mim-split {dummies that split the top plates fail} -body {
    array_of rows 1 columns 5 groups {A 2}
} -returnCodes error -result {lofts: dummies split the units of 1 rows of 5, whose top plates join only edge to edge}

# a small array built in Magic

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set built [file join $root build tests mim]
file delete -force $built
file mkdir $built
set handle [open [file join $built parameters] w]
puts $handle {unit lofts_cmim_unit rows 3 columns 5 groups {C 8 T0 1 T1 2}}
close $handle
set env(LOFTS_MIM_FOLDER) $built
catch {exec magic -dnull -noconsole -rcfile [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
    [file join $root tests cases mim_build.tcl] < /dev/null 2>@1} magic_output

proc built_result {} {
    set path [file join $::built result]
    if {![file readable $path]} {
        error "no result from Magic: $::magic_output"
    }
    set handle [open $path r]
    set result [read $handle]
    close $handle
    return $result
}

# unit centres on the edges of the array
proc edges {units} {
    set xs [lmap unit $units {lindex $unit 1}]
    set ys [lmap unit $units {lindex $unit 2}]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc on_edge {unit edges} {
    lassign $unit device x y
    lassign $edges x1 y1 x2 y2
    return [expr {$x == $x1 || $x == $x2 || $y == $y1 || $y == $y2}]
}

test mim-built-units {the array and its ring hold 5 rows of 7 units} -body {
    llength [dict get [built_result] units]
} -result 35

test mim-built-ring {every unit on the edge is a dummy with both plates on VSS, 20 of them} -body {
    set units [dict get [built_result] units]
    set edges [edges $units]
    set ring [lmap unit $units {expr {[on_edge $unit $edges] ? $unit : [continue]}}]
    list [llength $ring] [lsort -unique [lmap unit $ring {list [lindex $unit 0] [lindex $unit 3]}]]
} -result {20 {{dummy {TOP VSS BOT VSS}}}}

test mim-built-groups {each group has its units and nets, and the inner dummies are on VSS} -body {
    set counts [dict create]
    foreach unit [dict get [built_result] units] {
        dict incr counts [list [lindex $unit 0] [lindex $unit 3]]
    }
    lsort -stride 2 -index 0 $counts
} -result {{C {TOP TOP BOT C}} 8 {T0 {TOP TOP BOT T0}} 1 {T1 {TOP TOP BOT T1}} 2 {dummy {TOP VSS BOT VSS}} 24}

test mim-built-trim {the trim units lie inside the ring with their centroid at the array's centre} -body {
    set units [dict get [built_result] units]
    set edges [edges $units]
    lassign $edges x1 y1 x2 y2
    set result {}
    foreach group {T0 T1} {
        set members [lmap unit $units {expr {[lindex $unit 0] eq $group ? $unit : [continue]}}]
        set inside [llength [lmap unit $members {expr {[on_edge $unit $edges] ? [continue] : $unit}}]]
        set x [expr {[tcl::mathop::+ {*}[lmap unit $members {lindex $unit 1}]] / [llength $members]}]
        set y [expr {[tcl::mathop::+ {*}[lmap unit $members {lindex $unit 2}]] / [llength $members]}]
        lappend result $group $inside [format %.3f [expr {$x - ($x1 + $x2) / 2.0}]] [format %.3f [expr {$y - ($y1 + $y2) / 2.0}]]
    }
    set result
} -result {T0 1 0.000 0.000 T1 2 0.000 0.000}

test mim-built-bbox {the bounding box holds every unit's MIM} -body {
    set result [built_result]
    lassign [dict get $result bbox] x1 y1 x2 y2
    lassign [edges [dict get $result units]] left bottom right top
    list [expr {$x1 < $left - 2.25}] [expr {$y1 < $bottom - 2.25}] [expr {$x2 > $right + 2.25}] [expr {$y2 > $top + 2.25}]
} -result {1 1 1 1}

test mim-built-ports {the array labels the top plate, each group and VSS} -body {
    lmap port [lofts::mag_ports [file join $built mim_test.mag]] {lindex $port 0}
} -result {TOP C T0 T1 VSS}
