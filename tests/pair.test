set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require lofts
namespace import tcltest::*

set lofts::mag_path [list [file join $root cells mag] [file join $root tests cases]]

# placement order

test pair-order-two {two units each are A B B A between the dummies} -body {
    lofts::pair_order 2
} -result {dummy A B B A dummy}

test pair-order-four {four units each repeat A B B A twice} -body {
    lofts::pair_order 4
} -result {dummy A B B A A B B A dummy}

test pair-order-dummies {the dummies stand only at both ends} -body {
    lmap units {2 4 6 8} {lsearch -all [lofts::pair_order $units] dummy}
} -result {{0 5} {0 9} {0 13} {0 17}}

test pair-order-centred {A and B share their centroid at every even count up to 20} -body {
    lsort -unique [lmap units {2 4 6 8 10 12 14 16 18 20} {
        set order [list [lofts::pair_order $units]]
        expr {[lofts::centroid $order A] eq [lofts::centroid $order B]}
    }]
} -result 1

test pair-order-one {one unit each, which would stand A B, fails} -body {
    lofts::pair_order 1
} -returnCodes error -result {lofts: pair units '1' must be even, since an odd count cannot be centred in one row}

test pair-order-three {three units each, one past two, fail} -body {
    lofts::pair_order 3
} -returnCodes error -result {lofts: pair units '3' must be even, since an odd count cannot be centred in one row}

test pair-order-zero {zero units, just below one, fail} -body {
    lofts::pair_order 0
} -returnCodes error -result {lofts: pair units '0' must be a whole number above 0}

test pair-order-negative {a negative count fails} -body {
    lofts::pair_order -2
} -returnCodes error -result {lofts: pair units '-2' must be a whole number above 0}

test pair-order-fraction {a count of 1.5 fails} -body {
    lofts::pair_order 1.5
} -returnCodes error -result {lofts: pair units '1.5' must be a whole number above 0}

test pair-order-garbled {a garbled count fails} -body {
    lofts::pair_order 2units
} -returnCodes error -result {lofts: pair units '2units' must be a whole number above 0}

# pair parameters, checked before Magic is needed

test pair-unit-unknown {a unit other than the two mirror units fails} -body {
    lofts::interdigitated_pair pair {unit lofts_nokit_unit units 2}
} -returnCodes error -result {lofts: unknown pair unit 'lofts_nokit_unit', not lofts_nfet_unit or lofts_pfet_unit}

test pair-key-unknown {an unknown parameter fails} -body {
    lofts::interdigitated_pair pair {unit lofts_nfet_unit units 2 pitch 8}
} -returnCodes error -result {lofts: unknown pair parameter pitch}

test pair-key-missing-units {a pair without its units fails} -body {
    lofts::interdigitated_pair pair {unit lofts_nfet_unit}
} -returnCodes error -result {lofts: a pair needs the parameter units}

test pair-key-missing-unit {a pair without its unit fails} -body {
    lofts::interdigitated_pair pair {units 2}
} -returnCodes error -result {lofts: a pair needs the parameter unit}

test pair-parameters-garbled {parameters that are no dict fail} -body {
    lofts::interdigitated_pair pair {unit lofts_nfet_unit units}
} -returnCodes error -result {lofts: pair parameters 'unit lofts_nfet_unit units' are not a dict}

test pair-units-zero {zero units fail before Magic is needed} -body {
    lofts::interdigitated_pair pair {unit lofts_pfet_unit units 0}
} -returnCodes error -result {lofts: pair units '0' must be a whole number above 0}

# an odd pair ends on A B, 0.85 um between the centroids at 9 units and 0.70 um at 11
test pair-units-nine {a pair of 9 units fails before Magic is needed} -body {
    lofts::interdigitated_pair pair {unit lofts_nfet_unit units 9}
} -returnCodes error -result {lofts: pair units '9' must be even, since an odd count cannot be centred in one row}

test pair-units-eleven {a pfet pair of 11 units fails before Magic is needed} -body {
    lofts::interdigitated_pair pair {unit lofts_pfet_unit units 11}
} -returnCodes error -result {lofts: pair units '11' must be even, since an odd count cannot be centred in one row}

# unit geometry

test pair-geometry-rects {the diffusion extent spans both rects} -body {
    dict get [lofts::pair_geometry [file join $root tests cases pair_unit_rects.mag]] active
} -result {-0.3 1.5}

test pair-geometry-swapped {the extent is the same with the rects swapped} -body {
    dict get [lofts::pair_geometry [file join $root tests cases pair_unit_rects_swapped.mag]] active
} -result {-0.3 1.5}

test pair-geometry-no-port {a unit without its B port fails} -body {
    lofts::pair_geometry [file join $root tests cases pair_unit_no_bulk.mag]
} -returnCodes error -match glob -result {lofts: unit *pair_unit_no_bulk.mag has no port B}

test pair-geometry-no-diffusion {a unit without diffusion fails} -body {
    lofts::pair_geometry [file join $root tests cases pair_unit_no_diffusion.mag]
} -returnCodes error -match glob -result {lofts: unit *pair_unit_no_diffusion.mag has no diffusion}

test pair-geometry-missing {a missing unit file fails} -body {
    lofts::pair_geometry [file join $root tests cases no_such_unit.mag]
} -returnCodes error -match glob -result {lofts: cannot read layout *no_such_unit.mag}

# pairs built in Magic, two units each

proc build_pairs {} {
    set folder [file join $::root build tests pair]
    file delete -force $folder
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    exec magic -dnull -noconsole -rcfile [file join $pdk_root ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
        [file join $::root tests cases pair_build.tcl] < /dev/null 2>@1
    set handle [open [file join $folder results.txt] r]
    set results [read $handle]
    close $handle
    return $results
}

proc built {cell key} {
    dict get $::built $cell $key
}

set built {}
test pair-built-run {Magic builds an nfet and a pfet pair} -body {
    set built [build_pairs]
    dict keys $built
} -result {lofts_test_pair_n lofts_test_pair_p}

test pair-built-order {the units stand in pair order, 7.44 um of diffusion and 0.21 um apart} -body {
    lmap item [built lofts_test_pair_n units] {lrange $item 0 2}
} -result {{dummy 0.000 0.000} {A 7.650 0.000} {B 15.300 0.000} {B 22.950 0.000} {A 30.600 0.000} {dummy 38.250 0.000}}

test pair-built-nfet-nets {A drains on DA, B drains on DB, the dummies wholly on VSS} -body {
    lmap item [built lofts_test_pair_n units] {lindex $item 3}
} -result {{D VSS G VSS S VSS B VSS} {D DA G G S S B VSS} {D DB G G S S B VSS} {D DB G G S S B VSS} {D DA G G S S B VSS} {D VSS G VSS S VSS B VSS}}

test pair-built-pfet-nets {the pfet pair has its bulk and dummies on VDD} -body {
    lmap item [built lofts_test_pair_p units] {lindex $item 3}
} -result {{D VDD G VDD S VDD B VDD} {D DA G G S S B VDD} {D DB G G S S B VDD} {D DB G G S S B VDD} {D DA G G S S B VDD} {D VDD G VDD S VDD B VDD}}

test pair-built-centroids {A and B of the built nfet pair share their centroid} -body {
    set sums {A 0.0 B 0.0}
    foreach item [built lofts_test_pair_n units] {
        lassign $item device x
        if {$device ne "dummy"} {
            dict set sums $device [expr {[dict get $sums $device] + $x}]
        }
    }
    format %.3f [expr {[dict get $sums A] - [dict get $sums B]}]
} -result 0.000

test pair-built-bbox {the nfet pair spans six units, the B rail at the bottom} -body {
    built lofts_test_pair_n bbox
} -result {0.000 -0.660 45.690 2.370}

test pair-built-ports {the saved pairs are labelled DA DB G S and the bulk} -body {
    lmap cell {lofts_test_pair_n lofts_test_pair_p} {
        lmap port [lofts::mag_ports [file join $root build tests pair $cell.mag]] {lindex $port 0}
    }
} -result {{DA DB G S VSS} {DA DB G S VDD}}

test pair-built-rail {the bulk rail runs along the bottom edge from the first unit to the last} -body {
    lrange [lindex [lofts::mag_ports [file join $root build tests pair lofts_test_pair_n.mag]] end] 1 end
} -result {metal1 0.07 -0.66 45.62 -0.42}
