set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require lofts
namespace import tcltest::*

proc rounded {values} {
    lmap value $values {format %.3f $value}
}

# ring size for a given bounding box, worked by hand

test ring-box {the inner edge stands the space outside the bounding box} -body {
    rounded [lofts::ring_box {0 -0.66 45.69 2.37} 0.3]
} -result {-0.300 -0.960 45.990 2.670}

test ring-sides {the sides close on every corner at the ring's width} -body {
    lmap side [lindex [lofts::ring_shapes -0.3 -0.3 10.3 5.3 0.3] 0] {rounded $side}
} -result {{-0.600 -0.600 10.600 -0.300} {-0.600 5.300 10.600 5.600} {-0.600 -0.300 -0.300 5.300} {10.300 -0.300 10.600 5.300}}

test ring-contacts {the side contacts stop short of the corner contacts} -body {
    lmap strip [lindex [lofts::ring_shapes -0.3 -0.3 10.3 5.3 0.3] 1] {rounded $strip}
} -result {{-0.530 -0.530 10.530 -0.370} {-0.530 5.370 10.530 5.530} {-0.530 -0.190 -0.370 5.190} {10.370 -0.190 10.530 5.190}}

test ring-box-empty {an empty bounding box fails} -body {
    lofts::ring_box {5 0 5 2} 0.3
} -returnCodes error -result {lofts: bounding box '5 0 5 2' is empty}

test ring-box-inverted {an inverted bounding box fails} -body {
    lofts::ring_box {0 2 5 0} 0.3
} -returnCodes error -result {lofts: bounding box '0 2 5 0' is empty}

test ring-box-garbled {a garbled bounding box fails} -body {
    lofts::ring_box {0 0 5um 2} 0.3
} -returnCodes error -result {lofts: bounding box '0 0 5um 2' is not four numbers}

test ring-box-short {a bounding box of three numbers fails} -body {
    lofts::ring_box {0 0 5} 0.3
} -returnCodes error -result {lofts: bounding box '0 0 5' is not four numbers}

test ring-join-side {an unknown side to join fails before Magic is needed} -body {
    lofts::guard_ring ring {cell lofts_nswitch join middle}
} -returnCodes error -result {lofts: guard ring side 'middle' is not bottom, top, left or right}
