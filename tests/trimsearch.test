set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root dac trim.tcl]
namespace import tcltest::*

proc corners_case {name} {
    lofts::trim::read_corners [file join $::root tests cases $name]
}

# corners of the locked limits

test trimsearch-corners {the seven corners of the DAC with their extremes} -body {
    set corners [lofts::trim::read_corners [file join $root signoff ssi_dac.limits.toml]]
    list [lmap corner $corners {dict get $corner name}] [lofts::trim::find_corner $corners ss_bcs] [lofts::trim::find_corner $corners sf]
} -result {{tt ss_wcs ff_bcs ss_bcs ff_wcs sf fs} {cap bcs res bcs name ss_bcs process ss} {cap typ res typ name sf process sf}}

test trimsearch-corner-unknown {a corner that the limits lack fails} -body {
    lofts::trim::find_corner [lofts::trim::read_corners [file join $root signoff ssi_dac.limits.toml]] nokit
} -returnCodes error -result {trim: no corner named nokit}

test trimsearch-corners-missing {a missing limits file fails} -body {
    corners_case no_such_limits.toml
} -returnCodes error -match glob -result {trim: cannot read corners from *}

test trimsearch-corners-garbled {an unquoted corner name fails} -body {
    corners_case trim_corners_garbled.toml
} -returnCodes error -match glob -result {*:2: name is not a quoted word}

test trimsearch-corners-none {limits without corners fail} -body {
    corners_case trim_corners_none.toml
} -returnCodes error -match glob -result {*has no corner}

test trimsearch-corners-unnamed {a corner without a name fails} -body {
    corners_case trim_corners_unnamed.toml
} -returnCodes error -match glob -result {*has no name}

# the search on made-up ratios that grow by 0.01 a code from 0.20

proc linear {code} {
    incr ::measured
    expr {0.20 + 0.01 * $code}
}

test trimsearch-nearest {the search finds the nearest code in six runs} -body {
    set ::measured 0
    set result [lofts::trim::search linear 0.2662]
    list [dict get $result code] $::measured
} -result {7 6}

test trimsearch-inside {targets just inside the range give the end codes} -body {
    list [dict get [lofts::trim::search linear 0.2001] code] [dict get [lofts::trim::search linear 0.3499] code]
} -result {0 15}

test trimsearch-outside {a target just outside the range fails} -body {
    lofts::trim::search linear 0.3501
} -returnCodes error -result {lofts: target 0.3501 lies outside the measured ratios 0.2 to 0.35}

test trimsearch-tie {a target midway between two codes takes the lower} -body {
    dict get [lofts::trim::search linear 0.265] code
} -result 6

proc failing {code} {
    error "lofts: ngspice failed with exit status 1 on pulse.sp"
}

test trimsearch-failed-run {a search whose simulation fails fails} -body {
    lofts::trim::search failing 0.28
} -returnCodes error -result {lofts: ngspice failed with exit status 1 on pulse.sp}
