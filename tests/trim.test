set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require lofts
namespace import tcltest::*

proc trim_case {name} {
    return [file join $::root tests cases $name]
}

# codes and their bits

test trim-params {code 11 sets bits 0, 1 and 3} -body {
    lofts::trim_params 11
} -result {.param trim_bit0=1 trim_bit1=1 trim_bit2=0 trim_bit3=1}

test trim-params-top {code 15, the largest, is taken} -body {
    lofts::trim_params 15
} -result {.param trim_bit0=1 trim_bit1=1 trim_bit2=1 trim_bit3=1}

test trim-params-past {code 16, one past the largest, fails} -body {
    lofts::trim_params 16
} -returnCodes error -result {lofts: trim code '16' is not a whole number from 0 to 15}

test trim-params-negative {code -1 fails} -body {
    lofts::trim_params -1
} -returnCodes error -result {lofts: trim code '-1' is not a whole number from 0 to 15}

# the table

test trim-table-good {each corner has its code} -body {
    list [lofts::trim_code [trim_case trim_table_good.txt] tt] [lofts::trim_code [trim_case trim_table_good.txt] ss_bcs]
} -result {8 11}

test trim-table-no-corner {a corner that the table lacks fails} -body {
    lofts::trim_code [trim_case trim_table_good.txt] ff_wcs
} -returnCodes error -match glob -result {lofts: *trim_table_good.txt has no trim code for corner ff_wcs}

test trim-table-missing {a missing table fails} -body {
    lofts::read_trim_table [trim_case no_such_table.txt]
} -returnCodes error -match glob -result {lofts: cannot read trim table *}

test trim-table-twice {a corner given twice fails} -body {
    lofts::read_trim_table [trim_case trim_table_twice.txt]
} -returnCodes error -match glob -result {*:2: corner tt given twice}

test trim-table-garbled {a garbled code fails} -body {
    lofts::read_trim_table [trim_case trim_table_garbled.txt]
} -returnCodes error -match glob -result {*:1: trim code 'eight' is not a whole number from 0 to 15}

test trim-table-sixteen {a code past the range fails} -body {
    lofts::read_trim_table [trim_case trim_table_sixteen.txt]
} -returnCodes error -match glob -result {*:1: trim code '16' is not a whole number from 0 to 15}

test trim-table-empty {a table without codes fails} -body {
    lofts::read_trim_table [trim_case trim_table_empty.txt]
} -returnCodes error -match glob -result {*holds no trim code}

# picking the code nearest the target

set ratios {0 0.30 4 0.33 8 0.36 12 0.39 15 0.41}

test trim-pick-nearest {the code nearest the target is picked} -body {
    list [lofts::pick_code $ratios 0.371] [lofts::pick_code $ratios 0.379]
} -result {8 12}

test trim-pick-order {the pick does not depend on the order of the codes} -body {
    lofts::pick_code {15 0.41 12 0.39 8 0.36 4 0.33 0 0.30} 0.379
} -result 12

test trim-pick-tie {of two codes that tie, the lower is picked} -body {
    list [lofts::pick_code {3 0.35 5 0.37} 0.36] [lofts::pick_code {5 0.37 3 0.35} 0.36]
} -result {3 3}

test trim-pick-inside {a target just inside the range is taken} -body {
    list [lofts::pick_code $ratios 0.3001] [lofts::pick_code $ratios 0.4099]
} -result {0 15}

test trim-pick-below {a target just below the range fails} -body {
    lofts::pick_code $ratios 0.2999
} -returnCodes error -result {lofts: target 0.2999 lies outside the measured ratios 0.3 to 0.41}

test trim-pick-above {a target just above the range fails} -body {
    lofts::pick_code $ratios 0.4101
} -returnCodes error -result {lofts: target 0.4101 lies outside the measured ratios 0.3 to 0.41}

test trim-pick-none {no measured code fails} -body {
    lofts::pick_code {} 0.36
} -returnCodes error -result {lofts: no trim code was measured}
