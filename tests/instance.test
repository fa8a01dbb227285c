set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require lofts
namespace import tcltest::*

# the shared check, before Magic is needed

test instance-plan-pair {the check returns the plan that the pair procedure draws} -body {
    dict get [lofts::check_parameters interdigitated_pair {unit lofts_pfet_unit units 2}] order
} -result {dummy A B B A dummy}

test instance-plan-mim {the check returns the ringed grid of a MIM array} -body {
    lindex [lofts::check_parameters mim_array {unit lofts_cmim_unit rows 1 columns 1 groups {A 1}}] 1
} -result {{dummy dummy dummy} {dummy A dummy} {dummy dummy dummy}}

test instance-unknown-primitive {a primitive that the library lacks fails} -body {
    lofts::check_parameters spiral {unit lofts_nfet_unit}
} -returnCodes error -result {lofts: unknown primitive 'spiral', not cascode_mirror, interdigitated_pair or mim_array}

test instance-rings {each unit passes in its own ring} -body {
    lofts::check_instance pair_n {primitive interdigitated_pair ring p parameters {unit lofts_nfet_unit units 2}}
    lofts::check_instance pair_p {primitive interdigitated_pair ring n parameters {unit lofts_pfet_unit units 2}}
    lofts::check_instance array {primitive mim_array ring p parameters {unit lofts_cmim_unit rows 1 columns 1 groups {A 1}}}
} -result {}

test instance-build-garbled {a garbled entry fails before Magic is needed} -body {
    lofts::build_instance pair {primitive interdigitated_pair ring} [file join $root build tests]
} -returnCodes error -result {lofts: instance pair is not a list of names and values}

test instance-build-no-parameters {an entry without parameters fails before Magic is needed} -body {
    lofts::build_instance pair {primitive interdigitated_pair ring p} [file join $root build tests]
} -returnCodes error -result {lofts: instance pair has no parameters}
