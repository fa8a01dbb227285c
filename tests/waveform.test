set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require lofts
namespace import tcltest::*

proc case_path {name} {
    return [file join $::root tests cases $name]
}

# numbers and parameters

test waveform-number-suffix {scale suffixes are read} -body {
    list [lofts::spice_number 1.5u] [lofts::spice_number 2meg] [lofts::spice_number 390.625n] [lofts::spice_number 1e-3]
} -result {1.5e-6 2000000.0 3.90625e-7 0.001}

test waveform-number-garbled {a garbled number fails} -body {
    lofts::spice_number 1.2.3u
} -returnCodes error -result {lofts: '1.2.3u' is not a number}

test waveform-params-good {every .param value is read} -body {
    set params [lofts::read_params [case_path params_good.spice]]
    lmap name {ts edge periods gain} {dict get $params $name}
} -result {3.90625e-7 1e-10 3.0 2000000.0}

test waveform-params-missing {a missing parameter file fails} -body {
    lofts::read_params [case_path no_such_params.spice]
} -returnCodes error -match glob -result {lofts: cannot read parameters *}

test waveform-params-garbled {a value that is not a number fails} -body {
    lofts::read_params [case_path params_garbled.spice]
} -returnCodes error -match glob -result {*:1: edge is not a plain number ('fast')}

test waveform-params-none {a file without parameters fails} -body {
    lofts::read_params [case_path params_none.spice]
} -returnCodes error -match glob -result {*has no .param line}

# tables

test waveform-table-good {named columns are read} -body {
    set table [lofts::read_table [case_path table_good.txt] {ivdd iout}]
    list [dict get $table time] [dict get $table iout]
} -result {{0.00000000e+00 1.00000000e-09 2.00000000e-09 4.00000000e-09} {0.00000000e+00 2.00000000e-06 2.00000000e-06 0.00000000e+00}}

test waveform-table-missing {a missing waveform fails} -body {
    lofts::read_table [case_path no_such_table.txt] iout
} -returnCodes error -match glob -result {lofts: cannot read waveform *}

test waveform-table-no-header {a table without its header fails} -body {
    lofts::read_table [case_path table_no_header.txt] iout
} -returnCodes error -match glob -result {*has no header line starting with time}

test waveform-table-no-column {a column that was not written fails} -body {
    lofts::read_table [case_path table_good.txt] ivref
} -returnCodes error -match glob -result {*has no column ivref}

test waveform-table-short-row {a short row fails} -body {
    lofts::read_table [case_path table_short_row.txt] iout
} -returnCodes error -match glob -result {*:3: expected 3 values, found 2}

test waveform-table-garbled {a garbled value fails} -body {
    lofts::read_table [case_path table_garbled.txt] iout
} -returnCodes error -match glob -result {*:3: '2.0000000Oe-06' is not a finite number}

test waveform-table-nan-time {a nan in the time column fails with its line} -body {
    lofts::read_table [case_path table_nan_time.txt] iout
} -returnCodes error -match glob -result {*table_nan_time.txt:4: 'nan' is not a finite number}

test waveform-table-inf-current {an inf in the output current fails with its line} -body {
    lofts::read_table [case_path table_inf_current.txt] iout
} -returnCodes error -match glob -result {*table_inf_current.txt:3: 'inf' is not a finite number}

test waveform-table-nan-unread {a nan in a column that is not asked for fails too} -body {
    lofts::read_table [case_path table_nan_unread.txt] iout
} -returnCodes error -match glob -result {*table_nan_unread.txt:4: '-nan' is not a finite number}

test waveform-finite {plain finite numbers pass, and nan, inf, hexadecimal, padding and overflow fail} -body {
    lmap text {1 -2.5e-3 .5 1e299 -1e-400 nan NaN inf -Inf Infinity 0x10 { 1} 1e300 1e400 {}} {lofts::finite_number $text}
} -result {1 1 1 1 1 0 0 0 0 0 0 0 0 0 0}

test waveform-params-nan {a parameter of nan fails} -body {
    lofts::spice_number nan
} -returnCodes error -result {lofts: 'nan' is not a number}

test waveform-params-inf-suffix {an infinite mantissa with a suffix fails} -body {
    lofts::spice_number infu
} -returnCodes error -result {lofts: 'infu' is not a number}

test waveform-table-backwards {time that runs backwards fails} -body {
    lofts::read_table [case_path table_backwards.txt] iout
} -returnCodes error -match glob -result {*:3: time runs backwards}

test waveform-table-one-point {a single point fails} -body {
    lofts::read_table [case_path table_one_point.txt] iout
} -returnCodes error -match glob -result {*holds fewer than two points}

# integral, average, maximum and interpolation on a trapezoid of 2 uA

set times {0 1e-9 2e-9 4e-9}
set values {0 2e-6 2e-6 0}

test waveform-integral-whole {the trapezoid holds 5 fC} -body {
    format %.6g [lofts::integral $times $values 0 4e-9]
} -result 5e-15

test waveform-integral-part {a window ending inside a segment interpolates} -body {
    format %.6g [lofts::integral $times $values 0.5e-9 3e-9]
} -result 4.25e-15

test waveform-integral-outside {a window just past the data fails} -body {
    lofts::integral $times $values 0 4.001e-9
} -returnCodes error -match glob -result {lofts: window from 0 to 4.001e-9 lies outside the data*}

test waveform-integral-inverted {an inverted window fails} -body {
    lofts::integral $times $values 3e-9 1e-9
} -returnCodes error -result {lofts: window from 3e-9 to 1e-9 is inverted}

test waveform-average {the average is the integral over the width} -body {
    format %.6g [lofts::average $times $values 0 4e-9]
} -result 1.25e-06

test waveform-value-at {values between points are interpolated} -body {
    format %.6g [lofts::value_at $times $values 3e-9]
} -result 1e-06

test waveform-maximum-orders {the greatest value is found in either order} -body {
    list [lofts::maximum {0 1 2 3} {1 5 3 1} 0 3] [lofts::maximum {0 1 2 3} {1 3 5 1} 0 3]
} -result {5 5}

test waveform-maximum-window {points outside the window do not count} -body {
    lofts::maximum {0 1 2 3} {9 2 3 1} 1 3
} -result 3

test waveform-minimum-orders {the least value is found in either order} -body {
    list [lofts::minimum {0 1 2 3} {4 1 3 4} 0 3] [lofts::minimum {0 1 2 3} {4 3 1 4} 0 3]
} -result {1 1}

test waveform-minimum-window {points outside the window do not count} -body {
    lofts::minimum {0 1 2 3} {0 2 3 4} 1 3
} -result 2

# first time below a level

test waveform-below-interpolated {the crossing between two points is interpolated} -body {
    format %.6g [lofts::first_below $times $values 2e-9 4e-9 0.5e-6]
} -result 3.5e-09

test waveform-below-first {the first of two crossings is taken} -body {
    lofts::first_below {0 1 2 3 4} {4 2 4 2 4} 0 4 3
} -result 0.5

test waveform-below-at-start {a window that starts below the level gives its start} -body {
    lofts::first_below $times $values 3e-9 4e-9 1.5e-6
} -result 3e-9

test waveform-below-never {values that stay at the level fail} -body {
    lofts::first_below $times $values 1e-9 2e-9 2e-6
} -returnCodes error -result {lofts: the values stay at or above 2e-06 from 1e-9 to 2e-9}
