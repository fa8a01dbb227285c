set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require lofts
namespace import tcltest::*

proc noise_case {name} {
    set path [file join $::root tests cases $name]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [list $text $path]
}

proc noise_of {name {level 0.7425028}} {
    lassign [noise_case $name] text path
    lofts::noise_figures $text $path $level
}

proc rounded {figures} {
    dict map {name value} $figures {format %.4g $value}
}

# the charging level from the static bench

test noise-level-good {the static log gives the charging level} -body {
    lofts::plateau_level {*}[noise_case static_good.txt]
} -result 0.7425028

test noise-level-missing {a static log without the charging level fails} -body {
    lofts::plateau_level {*}[noise_case static_missing.txt]
} -returnCodes error -match glob -result {lofts: *static_missing.txt has no line charge_level}

test noise-level-zero {a charging level of 0 V fails} -body {
    lassign [noise_case static_good.txt] text path
    lofts::plateau_level [string map {{charge_level = 7.425028e-01} {charge_level = 0.000000e+00}} $text] $path
} -returnCodes error -match glob -result {lofts: the charging level 0.0 V in * is not above 0}

# figures of the noise log

test noise-good {the noise log gives the plateau noise, its current and the contributors} -body {
    rounded [noise_of noise_good.txt]
} -result {plateau_pa 10.15 static_ua 11.53 plateau_level_v 0.7425 m1_pa 5.646 m3_pa 5.545 m5_pa 4.671 m4_pa 3.852 m2_pa 0.4551 switch_pa 1.894}

test noise-missing {a log without the output noise fails} -body {
    noise_of noise_missing.txt
} -returnCodes error -match glob -result {lofts: *noise_missing.txt has no line onoise_spectrum}

test noise-garbled {a garbled output noise fails} -body {
    noise_of noise_garbled.txt
} -returnCodes error -match glob -result {lofts: onoise_spectrum = '1.0l5421e-11' in *noise_garbled.txt is not a number}

test noise-zero {an output noise of zero fails} -body {
    noise_of noise_zero.txt
} -returnCodes error -match glob -result {lofts: plateau_pa = 0.0 pA/rtHz from *noise_zero.txt is not above 0}

test noise-nan {an output noise of nan fails} -body {
    noise_of noise_nan.txt
} -returnCodes error -match glob -result {lofts: onoise_spectrum is nan in *noise_nan.txt}

test noise-negative {a negative output noise fails} -body {
    noise_of noise_negative.txt
} -returnCodes error -match glob -result {lofts: plateau_pa = -10.15421 pA/rtHz from *noise_negative.txt is not above 0}

test noise-frequency {noise at 1 kHz in place of 10 kHz fails} -body {
    noise_of noise_frequency.txt
} -returnCodes error -match glob -result {lofts: *noise_frequency.txt gives the noise at 1000 Hz, not at 10000 Hz}

test noise-top-floating {a top-plate source without current fails} -body {
    noise_of noise_top_floating.txt
} -returnCodes error -match glob -result {lofts: topp_ua = 1.26e-06 uA in * is below 1 % of the plateau current, so the top-plate source misses the top plate}

test noise-switch-negative {a negative contributor fails} -body {
    lassign [noise_case noise_good.txt] text path
    set text [string map {{xso.nsg13_lv_nmos = 1.894454e-12} {xso.nsg13_lv_nmos = -1.894454e-12}} $text]
    lofts::noise_figures $text $path 0.7425028
} -returnCodes error -match glob -result {lofts: switch_pa = -1.894454 pA/rtHz from * is not above 0}

test noise-twice {a log that prints the output noise twice fails} -body {
    lassign [noise_case noise_good.txt] text path
    lofts::noise_figures "$text\nonoise_spectrum = 1.015421e-11\n" $path 0.7425028
} -returnCodes error -match glob -result {lofts: * prints onoise_spectrum 2 times}

# the top-plate current against 1 % of the plateau current of 11.5324 uA
proc top_current {value} {
    lassign [noise_case noise_good.txt] text path
    set text [string map [list {topn_ua = 5.012383e+00} "topn_ua = $value"] $text]
    dict get [lofts::noise_figures $text $path 0.7425028] static_ua
}

test noise-top-above {a top-plate current just above 1 % of the plateau passes} -body {
    top_current 0.1154
} -result 11.5324

test noise-top-below {a top-plate current just below 1 % of the plateau fails} -body {
    top_current 0.1153
} -returnCodes error -match glob -result {lofts: topn_ua = 0.1153 uA in * is below 1 % of the plateau current*}

# ngspice joins a top-level node named after a net inside an instance to that net

test noise-hierarchical-node {a source on x1.mid holds the middle of a divider inside x1} -setup {
    set folder [makeDirectory hierarchical_node]
    set handle [open [file join $folder probe.sp] w]
    puts $handle [join {
        "hierarchical node probe"
        ".subckt divider top bottom"
        "R1 top mid 1k"
        "R2 mid bottom 1k"
        ".ends"
        "VTOP top 0 1"
        "X1 top 0 divider"
        "VMID x1.mid 0 0.25"
        ".control"
        "op"
        "let mid_ma = i(vmid) * 1e3"
        "print mid_ma"
        ".endc"
        ".end"
    } \n]
    close $handle
} -body {
    set text [lofts::run_ngspice [file join $folder probe.sp] $folder probe.log 60]
    format %.3f [dict get [lofts::log_values $text probe.log mid_ma] mid_ma]
} -cleanup {
    removeDirectory hierarchical_node
} -result 0.500

# the command that signoff runs

test noise-run-no-folder {the noise bench fails outside signoff} -body {
    cd $root
    list [catch {exec env -u SIGNOFF_DIR tclsh benches/run.tcl noise 2>@1} output] $output
} -match glob -result {1 {bench: SIGNOFF_DIR is not set*}}
