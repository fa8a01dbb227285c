set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require lofts
namespace import tcltest::*

# a uniform record of count values a step apart, from a command that gives the value of each index
proc record {count step command} {
    set times {}
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend times [expr {$index * $step}]
        lappend values [{*}$command $index]
    }
    return [list $times $values]
}

proc sine {amplitude bin count offset index} {
    expr {$offset + $amplitude * sin(2 * acos(-1) * $bin * $index / $count)}
}

# Gaussian values of unit deviation from Tcl's own generator, seeded once
proc gaussian {index} {
    set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
    expr {$radius * cos(2 * acos(-1) * rand())}
}

proc within {ratio limit} {
    expr {abs($ratio - 1) < $limit ? "within" : "off by ratio $ratio"}
}

# the band density of synthetic records

test trnoise-sine {a sine of amplitude 2 on bin 50 of 1024 gives a band power of 2, its offset left out} -body {
    lassign [record 1024 1e-6 {sine 2.0 50 1024 3.0}] times values
    set band [lofts::band_density $times $values 5e3 100e3]
    list [dict get $band bins] [format %.6f [expr {[dict get $band density] * [dict get $band bins] / 1024e-6}]]
} -result {97 2.000000}

test trnoise-sine-outside {a sine on bin 200, outside the band, leaves almost nothing in it} -body {
    lassign [record 1024 1e-6 {sine 2.0 200 1024 0.0}] times values
    set band [lofts::band_density $times $values 5e3 100e3]
    expr {[dict get $band density] * [dict get $band bins] / 1024e-6 < 1e-20}
} -result 1

# 97 bins spread by 10 %, so 30 % holds with margin and a factor of 2 either way does not
test trnoise-white {white values of deviation 1 held for 1 us give 2e-6 per Hz within 30 %} -body {
    expr {srand(11)}
    lassign [record 1024 1e-6 gaussian] times values
    within [expr {[dict get [lofts::band_density $times $values 5e3 100e3] density] / 2e-6}] 0.3
} -result within

test trnoise-short {a record of 256 us holds too few bins from 5 to 100 kHz} -body {
    lassign [record 256 1e-6 {sine 1.0 10 256 0.0}] times values
    lofts::band_density $times $values 5e3 100e3
} -returnCodes error -result {lofts: a record of 0.000256 s holds 24 bins from 5000 to 100000 Hz, fewer than 50}

test trnoise-least-bins {50 bins pass and 49 fail} -body {
    lassign [record 1024 1e-6 {sine 1.0 10 1024 0.0}] times values
    list [dict get [lofts::band_density $times $values 5e3 53.8e3] bins] [catch {lofts::band_density $times $values 5e3 52.8e3}]
} -result {50 1}

test trnoise-nyquist {a band up to just below the Nyquist frequency passes, and up to it fails} -body {
    lassign [record 1024 1e-6 {sine 1.0 10 1024 0.0}] times values
    list [dict get [lofts::band_density $times $values 5e3 499e3] bins] [catch {lofts::band_density $times $values 5e3 500e3} message] $message
} -result {505 1 {lofts: the band reaches 500000 Hz, at or above the Nyquist frequency 500000 Hz}}

test trnoise-uneven {a point 2e-6 steps off the grid fails and one 0.5e-6 steps off passes} -body {
    lassign [record 1024 1e-6 {sine 1.0 10 1024 0.0}] times values
    set off [lreplace $times 300 300 [expr {300e-6 + 2e-12}]]
    set near [lreplace $times 300 300 [expr {300e-6 + 0.5e-12}]]
    list [catch {lofts::band_density $off $values 5e3 100e3} message] $message [dict get [lofts::band_density $near $values 5e3 100e3] bins]
} -result {1 {lofts: the record is not uniform, point 300 lies 2e-06 steps off its place} 97}

test trnoise-garbled {a value that is not a number fails} -body {
    lassign [record 1024 1e-6 {sine 1.0 10 1024 0.0}] times values
    lofts::band_density $times [lreplace $values 7 7 1.2.3] 5e3 100e3
} -returnCodes error -result {lofts: '1.2.3' in the record is not a number}

test trnoise-lengths {a record with one value short fails} -body {
    lassign [record 1024 1e-6 {sine 1.0 10 1024 0.0}] times values
    lofts::band_density $times [lrange $values 1 end] 5e3 100e3
} -returnCodes error -result {lofts: a record needs at least two times and as many values, not 1024 times and 1023 values}

test trnoise-samples {samples in the middle of each step of a ramp} -body {
    lindex [lofts::uniform_samples {0 4} {0 8} 0.5 1 4] 1
} -result {1.0 3.0 5.0 7.0}

test trnoise-samples-outside {samples past the end of the data fail} -body {
    lofts::uniform_samples {0 4} {0 8} 0.5 1 5
} -returnCodes error -result {lofts: samples from 0.5 to 4.5 lie outside the data (0 to 4)}

# sizes of the sources

test trnoise-sigma {a density of 2e-18 per Hz held for 1 us is a deviation of 1e-6} -body {
    format %.6g [lofts::held_sigma 2e-18 1e-6]
} -result 1e-06

test trnoise-sigma-zero {a density of zero fails} -body {
    lofts::held_sigma 0 1e-6
} -returnCodes error -result {lofts: the density '0' is not a positive number}

test trnoise-density {a unit's drain density at 10 kHz is sfl over f plus sid} -body {
    format %.4g [lofts::drain_density {u_sfl 1e-20 u_sid 1e-24 u_ef 1.0} u 1e4]
} -result 2e-24

test trnoise-density-missing {a unit without its flicker exponent fails} -body {
    lofts::drain_density {u_sfl 1e-20 u_sid 1e-24} u 1e4
} -returnCodes error -result {lofts: no value u_ef for the drain noise of u}

test trnoise-density-negative {a negative thermal density fails} -body {
    lofts::drain_density {u_sfl 1e-20 u_sid -1e-24 u_ef 1.0} u 1e4
} -returnCodes error -result {lofts: the drain noise of u has sfl = 1e-20, sid = -1e-24 and ef = 1.0}

test trnoise-units {every unit of the noise bench has nets, ML and MQ four units each} -body {
    lmap unit [lofts::noise_units] {dict get $unit name}
} -result {m1 m1s m3 m5 m4 m2 m2s so mb mbs ml mls2 mls1 mls0 mq mqs2 mqs1 mqs0 m8 m8s m6}

test trnoise-units-no-nets {a unit without nets fails} -body {
    set saved $lofts::noise_nodes
    dict unset lofts::noise_nodes xdut.xp.xm6
    catch {lofts::noise_units} message
    set lofts::noise_nodes $saved
    set message
} -result {lofts: no nets for the noise source of xdut.xp.xm6}

test trnoise-units-except {the pulse run leaves out M2 and the switch} -body {
    lmap unit [lofts::units_except $lofts::charge_omitted] {dict get $unit name}
} -result {m1 m1s m3 m5 m4 mb mbs ml mls2 mls1 mls0 mq mqs2 mqs1 mqs0 m8 m8s m6}

test trnoise-units-unknown {leaving out a figure that the bench lacks fails} -body {
    lofts::units_except {m7_pa}
} -returnCodes error -result {lofts: no noise figure m7_pa}

test trnoise-units-named {a name that is no unit fails} -body {
    lofts::units_named {m1s m7}
} -returnCodes error -result {lofts: the units m1s, m7 are not all units of noise_devices}

test trnoise-output {the output density of two units adds their lines in power} -body {
    format %.4g [lofts::output_density {onoise_n.xdut.xp.xm1.nsg13_lv_nmos 3e-12 onoise_n.xdut.xp.xm1s.nsg13_lv_nmos 4e-12} [lofts::units_named {m1 m1s}]]
} -result 2.5e-23

test trnoise-output-missing {a unit without its .noise line fails} -body {
    lofts::output_density {onoise_n.xdut.xp.xm1.nsg13_lv_nmos 3e-12} [lofts::units_named {m1 m1s}]
} -returnCodes error -result {lofts: no value onoise_n.xdut.xp.xm1s.nsg13_lv_nmos for the output noise of m1s}

test trnoise-source-line {the source of M5 sits from its drain to VSS} -body {
    lofts::noise_source_lines [lofts::units_named m5] {m5_sfl 0 m5_sid 2e-18 m5_ef 1.0} 1e4 1e-6
} -result {{INOISE_M5 xdut.xp.output_stack 0 dc 0 trrandom(2 1e-06 0 1e-06 0)}}

test trnoise-check-lines {the node check of a pmos unit compares sizes} -body {
    lofts::node_check_lines [lofts::units_named mls0]
} -result {.control op {let check_mls0 = abs(v(xdut.xp.load_series0) - v(vdd)) - abs(@n.xdut.xp.xmls0.nsg13_lv_pmos[vds])} {print check_mls0} .endc}

proc node_check {first second} {
    lofts::check_source_nodes "check_m1 = $first\ncheck_m1s = $second\n" check.log [lofts::units_named {m1 m1s}]
}

test trnoise-nodes-inside {sources 0.9 mV off either way pass} -body {
    list [node_check 9e-4 -9e-4] [node_check -9e-4 9e-4]
} -result {{} {}}

test trnoise-nodes-off {a source 1.1 mV off fails, the first or the second of two} -body {
    list [catch {node_check 1.1e-3 0} first] $first [catch {node_check 0 -1.1e-3} second] $second
} -result {1 {lofts: the noise source of m1 sits 0.0011 V off the drain voltage of its unit in check.log} 1 {lofts: the noise source of m1s sits -0.0011 V off the drain voltage of its unit in check.log}}

test trnoise-nodes-missing {a log without the check of a source fails} -body {
    lofts::check_source_nodes "check_m1 = 0\n" check.log [lofts::units_named {m1 m1s}]
} -returnCodes error -result {lofts: check.log has no line check_m1s}

# stacks

test trnoise-stack-hand {the stack current of one unit and of two equal units} -body {
    set unit {1e-4 2e-5 1e-6}
    list [lofts::stack_current [list [list {*}$unit 1.0]] 0] [lofts::stack_current [list [list {*}$unit 0.0]] 1] \
        [format %.4f [lofts::stack_current [list [list {*}$unit 1.0] [list {*}$unit 0.0]] 0]] \
        [format %.4f [lofts::stack_current [list [list {*}$unit 0.0] [list {*}$unit 1.0]] 0]] \
        [format %.4g [lofts::stack_current [list [list {*}$unit 0.0] [list {*}$unit 0.0]] 1]]
} -result {1.0 0.0001 0.9918 0.0082 0.0001}

# two equal units with g = 1.21e-4 and gds = 1e-6: 0.9918^2 * 2e-24 + 0.0082^2 * 4e-24
test trnoise-stack-density {the density out of a stack adds the shares of its units in power} -body {
    set values {a_gm 1e-4 a_gmb 2e-5 a_gds 1e-6 a_sfl 0 a_sid 2e-24 a_ef 1 b_gm 1e-4 b_gmb 2e-5 b_gds 1e-6 b_sfl 0 b_sid 4e-24 b_ef 1}
    format %.4g [lofts::stack_density $values {a b} 1e4]
} -result 1.968e-24

test trnoise-stack-missing {a stack unit without its gds fails} -body {
    lofts::stack_shares {a_gm 1e-4 a_gmb 2e-5} {a}
} -returnCodes error -result {lofts: no value a_gds for the stack a}

# pulses

test trnoise-period-charges {a current of 2 A gives 2 C in each window of a 1 s period} -body {
    lofts::period_charges {0 4} {2 2} 1.0 1 3
} -result {2.0 2.0 2.0}

test trnoise-period-charges-none {periods that start at 0 fail} -body {
    lofts::period_charges {0 4} {2 2} 1.0 0 3
} -returnCodes error -result {lofts: periods from '0' to '3' are not a run of whole numbers from 1}

test trnoise-spread {mean and sample deviation of four values} -body {
    set spread [lofts::spread {1 2 3 4}]
    list [dict get $spread mean] [format %.5f [dict get $spread deviation]] [dict get $spread count]
} -result {2.5 1.29099 4}

test trnoise-spread-short {a spread of two values fails} -body {
    lofts::spread {1 2}
} -returnCodes error -result {lofts: a spread needs at least 3 values, not 2}

test trnoise-spread-garbled {a spread with a value that is not a number fails} -body {
    lofts::spread {1 2 x}
} -returnCodes error -result {lofts: 'x' is not a number}

test trnoise-width {a pulse at its current for 2 s, with ramps of 1 s, has a squared width of 2 s} -body {
    lofts::squared_width {0 1 2 3} {0 2 2 0} 0 3 2.0
} -result 2.0

test trnoise-width-zero {a current of zero fails} -body {
    lofts::squared_width {0 1} {0 2} 0 1 0
} -returnCodes error -result {lofts: the current 0 A is not positive}

test trnoise-duration-charges {0.5 A of noise for a period against a pulse of 1 A over 0.25 A takes 2 C} -body {
    lofts::duration_charges {0 1 2 3 4} {0.5 0.5 0.5 0.5 0.5} {0 4} {1 1} 1 1.0 2 3 0.25
} -result {-2.0 -2.0}

test trnoise-duration-zero {a discharge current of zero fails} -body {
    lofts::duration_charges {0 4} {0.5 0.5} {0 4} {1 1} 1 1.0 2 3 0
} -returnCodes error -result {lofts: the discharge current 0 A is not positive}

test trnoise-fit {values twice the prediction plus an offset give a slope of 2} -body {
    set fit [lofts::fit_slope {1 3 5 9} {0 1 2 4}]
    list [dict get $fit slope] [dict get $fit correlation]
} -result {2.0 1.0}

test trnoise-fit-flat {a prediction that does not change fails} -body {
    lofts::fit_slope {1 3 5} {2 2 2}
} -returnCodes error -result {lofts: a fit needs values that differ}

test trnoise-fit-short {two pairs fail} -body {
    lofts::fit_slope {1 3} {2 4}
} -returnCodes error -result {lofts: a fit needs at least 3 pairs, not 2 and 2 values}

# the sources in ngspice, into a resistor of 1 ohm, sampled in the middle of each held value

proc resistor_run {folder name source seed} {
    set handle [open [file join $folder $name.sp] w]
    puts $handle [join [list \
        "noise source into a resistor" \
        ".options seed=$seed" \
        "INOISE 0 out dc 0 $source" \
        "R1 out 0 1" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "tran 1u 1024u 0 1u" \
        "let vout = v(out)" \
        "wrdata $name.txt vout" \
        ".endc" \
        ".end"] \n]
    close $handle
    lofts::run_ngspice [file join $folder $name.sp] $folder $name.log 60
    set table [lofts::read_table [file join $folder $name.txt] vout]
    lofts::uniform_samples [dict get $table time] [dict get $table vout] 0.5e-6 1e-6 1024
}

test trnoise-resistor {Gaussian values of 1 uA held for 1 us give 2e-18 V2/Hz within 30 % across 1 ohm} -setup {
    set folder [makeDirectory resistor_noise]
} -body {
    lassign [resistor_run $folder held {trrandom(2 1u 0 1u 0)} 3] times values
    within [expr {[dict get [lofts::band_density $times $values 5e3 100e3] density] / 2e-18}] 0.3
} -cleanup {
    removeDirectory resistor_noise
} -result within

test trnoise-seed {held Gaussian values repeat with the seed and change with another} -setup {
    set folder [makeDirectory resistor_seed]
} -body {
    set first [lindex [resistor_run $folder first {trrandom(2 1u 0 1u 0)} 3] 1]
    set again [lindex [resistor_run $folder again {trrandom(2 1u 0 1u 0)} 3] 1]
    set other [lindex [resistor_run $folder other {trrandom(2 1u 0 1u 0)} 4] 1]
    list [expr {$first eq $again}] [expr {$first eq $other}]
} -cleanup {
    removeDirectory resistor_seed
} -result {1 0}

# the reason for trrandom: ngspice 45 fills the pool of trnoise from its process id
test trnoise-white-pool {white trnoise values change between two runs with the same seed} -setup {
    set folder [makeDirectory resistor_pool]
} -body {
    set first [lindex [resistor_run $folder first {trnoise(1u 1u 0 0)} 3] 1]
    set again [lindex [resistor_run $folder again {trnoise(1u 1u 0 0)} 3] 1]
    expr {$first eq $again}
} -cleanup {
    removeDirectory resistor_pool
} -result 0

# the cross-check at tt and 27 C, on the schematic with the kit header of the trim search
proc transient_noise_run {} {
    source [file join $::root dac trim.tcl]
    set corners [lofts::trim::read_corners [file join $::root signoff ssi_dac.limits.toml]]
    set header [lofts::trim::header [lofts::trim::find_corner $corners tt] $lofts::trim::inputs]
    set code [lofts::trim_code [file join $::root dac trim_table.txt] tt]
    lofts::transient_noise $::root [file join $::root build tests transient_noise] $header $code
}

set transient_failed [catch {transient_noise_run} transient]
if {!$transient_failed} {
    dict for {name value} $transient {
        puts "trnoise: $name = [format %.6g $value]"
    }
}

proc transient {name} {
    if {$::transient_failed} {
        error $::transient
    }
    dict get $::transient $name
}

# the record spreads by 10 % over 97 bins, and 30 % catches a factor of 2 either way
test trnoise-plateau {the plateau density of the transient matches .noise of the same units within 30 %} -body {
    within [transient plateau_ratio] 0.3
} -result within

# the power of 40 pulses spreads by sqrt(2 / 39), 23 %, so a factor of 1.6 either way lies two
# spreads out and a factor of 2 three
test trnoise-charge {the charge spread of the pulses matches the spectrum and duration terms within a factor of 1.6 in power} -body {
    set ratio [transient charge_ratio]
    expr {$ratio > 1 / 1.6 && $ratio < 1.6 ? "within" : "off by ratio $ratio"}
} -result within

# a slope of 0.8 or 1.25 is a factor of 1.56 in the power of the duration term
test trnoise-duration {the charge change of each pulse with M1's noise alone follows the recorded noise with a slope from 0.8 to 1.25} -body {
    set slope [transient duration_slope]
    expr {$slope > 0.8 && $slope < 1.25 ? "within" : "off by slope $slope"}
} -result within
