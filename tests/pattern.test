set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require lofts
namespace import tcltest::*

# hand-worked rows

test pattern-two-pairs {two even devices in one row mirror each other} -body {
    lofts::centroid_grid 1 4 {A 2 B 2}
} -result {{A B B A}}

test pattern-centre {a single unit takes the centre} -body {
    lofts::centroid_grid 1 5 {A 2 B 2 C 1}
} -result {{A B C B A}}

test pattern-triples {two odd devices take a triple and its opposite} -body {
    lofts::centroid_grid 1 7 {A 3 B 3 C 1}
} -result {{B A A C B B A}}

test pattern-dummy-ends {spare cells go to the ends of the row} -body {
    lofts::centroid_grid 1 6 {A 2 B 2}
} -result {{dummy A B B A dummy}}

test pattern-lone-odd {a lone odd device leaves its opposite triple to dummies} -body {
    lofts::centroid_grid 3 3 {A 3}
} -result {{dummy A dummy} {dummy A dummy} {dummy A dummy}}

test pattern-spare-centre {an odd number of spares puts one in the centre} -body {
    lofts::centroid_grid 1 5 {A 2 B 2}
} -result {{A B dummy B A}}

test pattern-spare-triple {where a one-unit device holds the centre, three spares form a triple beside it} -body {
    lofts::centroid_grid 1 7 {A 1 B 3}
} -result {{dummy B B A dummy dummy B}}

# the mirror and the capacitor array of the DAC

proc centroids {grid counts} {
    lmap {name count} $counts {lofts::centroid $grid $name}
}

test pattern-mirror-centroids {every device of the DAC mirror has its centroid at the centre} -body {
    set counts {M2 10 M1P 5 M1N 5 M5P 10 M5N 10}
    lsort -unique [centroids [lofts::centroid_grid 3 15 $counts] $counts]
} -result {{1.0 7.0}}

test pattern-unequal-halves {one more unit in half P's M5 still centres every device} -body {
    set counts {M2 10 M1P 5 M1N 5 M5P 11 M5N 10}
    set grid [lofts::centroid_grid 3 15 $counts]
    list [lsort -unique [centroids $grid $counts]] [lindex $grid 1 7]
} -result {{{1.0 7.0}} M5P}

test pattern-array-centroids {every group of the capacitor array has its centroid at the centre} -body {
    set counts {C 37 T0 1 T1 2 T2 4 T3 8}
    lsort -unique [centroids [lofts::centroid_grid 5 11 $counts] $counts]
} -result {{2.0 5.0}}

test pattern-unit-counts {each device gets its own count of units} -body {
    set grid [lofts::centroid_grid 3 15 {M2 10 M1P 5 M1N 5 M5P 10 M5N 10}]
    set tally [dict create]
    foreach name [concat {*}$grid] {
        dict incr tally $name
    }
    lsort -stride 2 -index 0 $tally
} -result {M1N 5 M1P 5 M2 10 M5N 10 M5P 10 dummy 5}

test pattern-centroid-off {the centroid of an uncentred device is reported where it lies} -body {
    lofts::centroid {{A B A A}} A
} -result {0.0 1.6666666666666667}

# patterns that cannot be centred

test pattern-odd-even-grid {an odd count in an even row fails} -body {
    lofts::centroid_grid 1 4 {A 3 B 1}
} -returnCodes error -result {lofts: A, B with an odd unit count cannot be centred in 1 rows of 4, which needs an odd number of both}

test pattern-two-singles {two devices of one unit each fail} -body {
    lofts::centroid_grid 3 3 {A 1 B 1}
} -returnCodes error -result {lofts: A, B each have one unit and cannot all take the centre}

test pattern-too-many {more units than cells fail} -body {
    lofts::centroid_grid 1 4 {A 3 B 2}
} -returnCodes error -result {lofts: 5 units do not fit in 1 rows of 4}

test pattern-full-odd {a one-unit device with exactly one spare leaves no room for the triple of the other odd device} -body {
    lofts::centroid_grid 1 5 {A 3 B 1}
} -returnCodes error -result {lofts: no room to centre A in 1 rows of 5}

test pattern-zero {a zero count fails} -body {
    lofts::centroid_grid 1 4 {A 0 B 2}
} -returnCodes error -result {lofts: unit count of A '0' must be a whole number above 0}

test pattern-fraction {a fractional count fails} -body {
    lofts::centroid_grid 1 4 {A 1.5 B 2}
} -returnCodes error -result {lofts: unit count of A '1.5' must be a whole number above 0}

test pattern-leading-zero {a count with a leading zero fails rather than reading as octal} -body {
    lofts::centroid_grid 1 4 {A 02 B 2}
} -returnCodes error -result {lofts: unit count of A '02' must be a whole number above 0}

test pattern-rows-negative {a negative row count fails} -body {
    lofts::centroid_grid -1 4 {A 2}
} -returnCodes error -result {lofts: rows '-1' must be a whole number above 0}

test pattern-garbled {a count list that is not in pairs fails} -body {
    lofts::centroid_grid 1 4 {A 2 B}
} -returnCodes error -result {lofts: counts 'A 2 B' must be pairs of a device name and a unit count}

test pattern-twice {a device named twice fails} -body {
    lofts::centroid_grid 1 4 {A 2 A 2}
} -returnCodes error -result {lofts: a device is named twice in 'A 2 A 2'}

test pattern-dummy-name {a device named dummy fails} -body {
    lofts::centroid_grid 1 4 {dummy 2}
} -returnCodes error -result {lofts: 'dummy' is not a device name}

test pattern-centroid-missing {the centroid of a device not in the grid fails} -body {
    lofts::centroid {{A B}} C
} -returnCodes error -result {lofts: no unit of C in the grid}
