lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require lofts
namespace import tcltest::*

set cases [file join [file dirname [file normalize [info script]]] cases]
proc case_file {name} {
    return [file join $::cases $name]
}

# reading a layout

test mag-read-rects {rects and ports come back in um} -body {
    set layout [lofts::mag_read [case_file two_rects.mag]]
    list [dict get $layout rects] [dict get $layout ports]
} -result {{{metal1 -0.1 -0.2 0.5 0.3} {metal2 1.5 2.5 2.1 3.5}} {{A metal1 -0.1 -0.2 0.5 0.3} {B metal2 1.5 2.5 2.1 3.5}}}

test mag-read-lambda {a file without magscale is in 10 nm units} -body {
    lofts::mag_bbox [case_file lambda_units.mag]
} -result {-3.1 -3.1 3.1 3.1}

test mag-read-missing {a missing file fails} -body {
    lofts::mag_read [case_file no_such_cell.mag]
} -returnCodes error -match glob -result {lofts: cannot read layout *no_such_cell.mag}

test mag-read-not-magic {a file of another format fails} -body {
    lofts::mag_read [case_file not_magic.mag]
} -returnCodes error -match glob -result {*is not a Magic layout}

test mag-read-bad-coordinate {a garbled coordinate fails} -body {
    lofts::mag_read [case_file bad_coordinate.mag]
} -returnCodes error -match glob -result {*:4: '1O' is not a coordinate}

test mag-read-short-rect {a rect with three values fails} -body {
    lofts::mag_read [case_file short_rect.mag]
} -returnCodes error -match glob -result {*:4: expected 5 fields, found 4}

test mag-read-inverted {an inverted rect fails} -body {
    lofts::mag_read [case_file inverted_rect.mag]
} -returnCodes error -match glob -result {*:4: inverted box}

test mag-read-no-end {a file cut short fails} -body {
    lofts::mag_read [case_file no_end.mag]
} -returnCodes error -match glob -result {*has no end line}

test mag-read-port-alone {a port line with no label fails} -body {
    lofts::mag_read [case_file port_without_label.mag]
} -returnCodes error -match glob -result {*:6: port without a label}

test mag-read-unknown {an unknown line fails} -body {
    lofts::mag_read [case_file unknown_line.mag]
} -returnCodes error -match glob -result {*:5: unknown line 'polygon*}

test mag-read-empty {a layout with no geometry fails} -body {
    lofts::mag_read [case_file empty.mag]
} -returnCodes error -match glob -result {*has no geometry}

test mag-read-magscale {a zero magscale fails} -body {
    lofts::mag_read [case_file bad_magscale.mag]
} -returnCodes error -match glob -result {*:3: bad magscale}

# bounding box, either rect first

test mag-bbox-order {the box is the same whichever rect comes first} -body {
    list [lofts::mag_bbox [case_file two_rects.mag]] [lofts::mag_bbox [case_file two_rects_swapped.mag]]
} -result {{-0.1 -0.2 2.1 3.5} {-0.1 -0.2 2.1 3.5}}

# tap strips under a width

test tap-count-exact {an exact fit takes no extra strip} -body {
    lofts::tap_count 7.44 1.0 0.28
} -result 8

test tap-count-past {a width just past the fit takes one more strip} -body {
    lofts::tap_count 7.445 1.0 0.28
} -result 9

test tap-count-zero-overhang {no overhang is allowed} -body {
    lofts::tap_count 2.0 1.0 0
} -result 2

test tap-count-negative-overhang {an overhang just below zero fails} -body {
    lofts::tap_count 2.0 1.0 -0.001
} -returnCodes error -result {lofts: overhang -0.001 must not be negative}

test tap-count-zero-width {a zero width fails} -body {
    lofts::tap_count 0 1.0 0.28
} -returnCodes error -result {lofts: width 0 must be positive}

test tap-count-zero-pitch {a zero pitch fails} -body {
    lofts::tap_count 2.0 0 0.28
} -returnCodes error -result {lofts: pitch 0 must be positive}

test tap-count-garbled {a garbled width fails} -body {
    lofts::tap_count 7.4x 1.0 0.28
} -returnCodes error -result {lofts: width '7.4x' is not a number}
