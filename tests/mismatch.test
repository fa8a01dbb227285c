set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require lofts
namespace import tcltest::*

proc table_case {name} {
    set path [file join $::root tests cases $name]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [list $text $path]
}

# the good case with one piece of its text replaced
proc table_of {{from ""} {to ""}} {
    lassign [table_case sensitivity_good.txt] text path
    if {$from ne ""} {
        if {[string first $from $text] < 0} {
            error "table_of: '$from' is not in the case"
        }
        set text [string map [list $from $to] $text]
    }
    lofts::parse_sensitivity_table $text $path xp
}

proc sigmas {table} {
    lmap name {sigma_half_pct sigma_difference_pct} {format %.6f [dict get $table $name]}
}

# sigma of one instance

test mismatch-threshold-nmos {the nmos threshold sigma is 3.9 mV um over the root of the gate area} -body {
    format %.4f [lofts::parameter_sigma nmos delvto 2 2 9]
} -result 0.6500

test mismatch-threshold-pmos {the pmos threshold sigma is 2.2 mV um over the root of the gate area} -body {
    format %.4f [lofts::parameter_sigma pmos delvto 0.3 0.13 1]
} -result 11.1401

test mismatch-capacitor {the MIM sigma follows the area of one unit and not the multiplier} -body {
    list [format %.4f [lofts::parameter_sigma cap scale 4.5 4.5 37]] [format %.4f [lofts::parameter_sigma cap scale 4.5 4.5 1]]
} -result {0.2222 0.2222}

test mismatch-kind {a shift that the kit does not draw for the kind fails} -body {
    lofts::parameter_sigma cap delvto 4.5 4.5 1
} -returnCodes error -result {lofts: no mismatch of delvto for a device of kind cap}

test mismatch-zero-multiplier {a multiplier of 0 fails} -body {
    lofts::parameter_sigma nmos delvto 2 2 0
} -returnCodes error -result {lofts: m '0' is not a positive number}

# the table

# by hand: 2.0 * 3.9 / 6 = 1.3, -0.5 * 2.2 / 2 = -0.55 and 1.0 * 1 / 5 = 0.2, whose squares sum to
# 2.0325, with a root of 1.425658 and 2.016185 for the difference; xm2 is shared and left out
test mismatch-table-good {the table gives the sigma of its rows of half P} -body {
    sigmas [table_of]
} -result {1.425658 2.016185}

test mismatch-table-rows {every row is kept, the shared one too} -body {
    lmap row [dict get [table_of] rows] {dict get $row device}
} -result {xp.xm1 xp.xmc xp.xc xm2}

test mismatch-table-shared {a shared device does not enter the sigma} -body {
    sigmas [table_of {xm2 nmos delvto 2 2 10 -3.00000 -2.99000} {xm2 nmos delvto 2 2 10 -30.00000 -2.99000}]
} -result {1.425658 2.016185}

test mismatch-table-file {the reader takes the table from its file} -body {
    sigmas [lofts::read_sensitivity_table [file join $root tests cases sensitivity_good.txt] xp]
} -result {1.425658 2.016185}

test mismatch-table-missing-file {a missing table fails} -body {
    lofts::read_sensitivity_table [file join $root tests cases sensitivity_none.txt] xp
} -returnCodes error -match glob -result {lofts: cannot read sensitivity table */sensitivity_none.txt}

test mismatch-table-header {a table without the generator's first line fails} -body {
    table_of "* written by make sensitivity (sim/sensitivity.tcl), do not edit by hand\n" ""
} -returnCodes error -match glob -result {lofts: */sensitivity_good.txt:1: the first line is not that of make sensitivity}

test mismatch-table-no-half {a line sigma_half_pct that is missing fails} -body {
    table_of "sigma_half_pct = 1.4257\n" ""
} -returnCodes error -match glob -result {lofts: */sensitivity_good.txt has no line sigma_half_pct}

test mismatch-table-no-difference {a line sigma_difference_pct that is missing fails} -body {
    table_of "sigma_difference_pct = 2.0162\n" ""
} -returnCodes error -match glob -result {lofts: */sensitivity_good.txt has no line sigma_difference_pct}

test mismatch-table-no-rows {a table without rows of half P fails} -body {
    table_of "xp.xm1 nmos delvto 2 2 9 2.00000 0.04000\nxp.xmc pmos delvto 2 2 1 -0.50000 0.00000\nxp.xc cap scale 5 5 37 1.00000 0.00000\n" ""
} -returnCodes error -match glob -result {lofts: */sensitivity_good.txt: no row of half xp}

test mismatch-table-short-row {a row with a word missing fails with its line} -body {
    table_of {xp.xmc pmos delvto 2 2 1 -0.50000 0.00000} {xp.xmc pmos delvto 2 2 -0.50000 0.00000}
} -returnCodes error -match glob -result {lofts: */sensitivity_good.txt:5: expected a device, its kind, parameter, w, l, m and two changes}

test mismatch-table-garbled-change {a change that is not a number fails with its line} -body {
    table_of {-0.50000 0.00000} {-0.5o000 0.00000}
} -returnCodes error -match glob -result {lofts: */sensitivity_good.txt:5: change_p '-0.5o000' is not a number}

test mismatch-table-nan {a change of nan fails} -body {
    table_of {2.00000 0.04000} {nan 0.04000}
} -returnCodes error -match glob -result {lofts: */sensitivity_good.txt:4: change_p 'nan' is not a number}

test mismatch-table-negative-width {a negative width fails with its line} -body {
    table_of {xp.xc cap scale 5 5 37} {xp.xc cap scale -5 5 37}
} -returnCodes error -match glob -result {lofts: */sensitivity_good.txt:6: w '-5' is not a positive number}

test mismatch-table-garbled-length {a length that is not a number fails with its line} -body {
    table_of {xp.xm1 nmos delvto 2 2 9} {xp.xm1 nmos delvto 2 2u 9}
} -returnCodes error -match glob -result {lofts: */sensitivity_good.txt:4: l '2u' is not a positive number}

test mismatch-table-negative-sigma {a negative sigma fails with its line} -body {
    table_of {sigma_half_pct = 1.4257} {sigma_half_pct = -1.4257}
} -returnCodes error -match glob -result {lofts: */sensitivity_good.txt:8: sigma_half_pct '-1.4257' is not a positive number}

test mismatch-table-garbled-sigma {a sigma that is not a number fails with its line} -body {
    table_of {sigma_difference_pct = 2.0162} {sigma_difference_pct = two}
} -returnCodes error -match glob -result {lofts: */sensitivity_good.txt:9: sigma_difference_pct 'two' is not a positive number}

test mismatch-table-unknown-line {an unknown figure line fails with its line} -body {
    table_of {sigma_half_pct = 1.4257} {sigma_total_pct = 1.4257}
} -returnCodes error -match glob -result {lofts: */sensitivity_good.txt:8: no line sigma_total_pct is expected}

test mismatch-table-kind {a row whose kind has no such shift fails with its line} -body {
    table_of {xp.xc cap scale} {xp.xc cap delvto}
} -returnCodes error -match glob -result {lofts: */sensitivity_good.txt:6: no mismatch of delvto for a device of kind cap}

test mismatch-table-twice {a row given twice fails with its line} -body {
    table_of {xm2 nmos delvto} {xp.xm1 nmos delvto}
} -returnCodes error -match glob -result {lofts: */sensitivity_good.txt:7: xp.xm1 delvto given twice}

# the rows give 1.425658, so the stated 1.4257 may move by 0.0001 either way
test mismatch-table-high-within {a sigma 0.00009 above that of the rows passes} -body {
    sigmas [table_of {sigma_half_pct = 1.4257} {sigma_half_pct = 1.42575}]
} -result {1.425658 2.016185}

test mismatch-table-high-past {a sigma 0.00011 above that of the rows fails} -body {
    table_of {sigma_half_pct = 1.4257} {sigma_half_pct = 1.42577}
} -returnCodes error -match glob -result {lofts: */sensitivity_good.txt:8: sigma_half_pct 1.42577 does not match 1.4257 from the rows}

test mismatch-table-low-within {a sigma 0.00009 below that of the rows passes} -body {
    sigmas [table_of {sigma_difference_pct = 2.0162} {sigma_difference_pct = 2.01610}]
} -result {1.425658 2.016185}

test mismatch-table-low-past {a sigma 0.00011 below that of the rows fails} -body {
    table_of {sigma_difference_pct = 2.0162} {sigma_difference_pct = 2.01607}
} -returnCodes error -match glob -result {lofts: */sensitivity_good.txt:9: sigma_difference_pct 2.01607 does not match 2.0162 from the rows}

test mismatch-table-round-trip {a table as the writer formats it reads back with its sigmas} -body {
    set rows [dict get [table_of] rows]
    set text [lofts::format_sensitivity_table $rows xp {"a comment"}]
    sigmas [lofts::parse_sensitivity_table $text written xp]
} -result {1.425658 2.016185}

# samples

test mismatch-samples-good {the figure of each sample comes in the order of the samples} -body {
    lofts::sample_values [file join $root tests cases samples_good] dq_pct 10
} -result {1.5 -2.0 0.25 3.0 -1.0 0.5 2.0 -0.75 1.0 -4.0}

test mismatch-samples-count {fewer samples than asked for fail} -body {
    lofts::sample_values [file join $root tests cases samples_good] dq_pct 11
} -returnCodes error -match glob -result {lofts: */samples_good holds samples 1 2 3 4 5 6 7 8 9 10, expected 1 to 11}

test mismatch-samples-gap {a sample missing among them fails} -body {
    lofts::sample_values [file join $root tests cases samples_gap] dq_pct 2
} -returnCodes error -match glob -result {lofts: */samples_gap holds samples 1 3, expected 1 to 2}

test mismatch-samples-missing {a sample without the figure fails} -body {
    lofts::sample_values [file join $root tests cases samples_missing] dq_pct 2
} -returnCodes error -match glob -result {lofts: */samples_missing/tt_temp_-40.0_sample_2/command.log has no line dq_pct}

test mismatch-samples-garbled {a garbled figure fails with its file and line} -body {
    lofts::sample_values [file join $root tests cases samples_garbled] dq_pct 2
} -returnCodes error -match glob -result {lofts: */samples_garbled/tt_temp_-40.0_sample_2/command.log:2: dq_pct '1.5.2' is not a number}

test mismatch-samples-twice {a figure printed twice fails with its line} -body {
    lofts::sample_values [file join $root tests cases samples_twice] dq_pct 2
} -returnCodes error -match glob -result {lofts: */samples_twice/tt_temp_-40.0_sample_2/command.log:3: dq_pct printed twice}

# mean 0.05, squares about it 38.1 over 9, root 2.057507
test mismatch-sample-sigma {the sample sigma divides by n - 1} -body {
    format %.6f [lofts::sample_sigma {1.5 -2.0 0.25 3.0 -1.0 0.5 2.0 -0.75 1.0 -4.0}]
} -result 2.057507

test mismatch-sample-sigma-one {a sample sigma of one value fails} -body {
    lofts::sample_sigma {1.5}
} -returnCodes error -result {lofts: a sample sigma needs at least two values, got 1}

test mismatch-sample-sigma-garbled {a value that is not a number fails} -body {
    lofts::sample_sigma {1.5 x2}
} -returnCodes error -result {lofts: sample value 'x2' is not a number}

# agreement within a factor of 1.8 either way

test mismatch-agree-high-within {a ratio just under 1.8 agrees} -body {
    lofts::sigma_agrees [expr {1.8 * 0.999}] 1.0 1.8
} -result 1

test mismatch-agree-high-past {a ratio just over 1.8 does not agree} -body {
    lofts::sigma_agrees [expr {1.8 * 1.001}] 1.0 1.8
} -result 0

test mismatch-agree-low-within {a ratio just over 1 / 1.8 agrees} -body {
    lofts::sigma_agrees [expr {1.001 / 1.8}] 1.0 1.8
} -result 1

test mismatch-agree-low-past {a ratio just under 1 / 1.8 does not agree} -body {
    lofts::sigma_agrees [expr {0.999 / 1.8}] 1.0 1.8
} -result 0

test mismatch-agree-zero {a measured sigma of 0 fails} -body {
    lofts::sigma_agrees 0 1.0 1.8
} -returnCodes error -result {lofts: measured sigma '0' is not a positive number}

test mismatch-agree-factor {a factor of 1 fails} -body {
    lofts::sigma_agrees 1.0 1.0 1
} -returnCodes error -result {lofts: the factor '1' is not a number above 1}
