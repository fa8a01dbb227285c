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

proc noise_of {name {level 0.7515768}} {
    lassign [noise_case $name] text path
    lofts::noise_figures $text $path $level
}

proc rounded {figures} {
    dict map {name value} $figures {format %.4g $value}
}

# the charging level from the static bench

test noise-level-good {the static log gives the charging level} -body {
    lofts::plateau_level {*}[noise_case static_good.txt]
} -result 0.7515768

test noise-level-missing {a static log without the charging level fails} -body {
    lofts::plateau_level {*}[noise_case static_missing.txt]
} -returnCodes error -match glob -result {lofts: *static_missing.txt has no line charge_level}

test noise-level-zero {a charging level of 0 V fails} -body {
    lassign [noise_case static_good.txt] text path
    lofts::plateau_level [string map {{charge_level = 7.515768e-01} {charge_level = 0.000000e+00}} $text] $path
} -returnCodes error -match glob -result {lofts: the charging level 0.0 V in * is not above 0}

# figures of the noise log

test noise-good {the noise log gives the plateau noise, its current and the contributors} -body {
    rounded [noise_of noise_good.txt]
} -result {plateau_pa 11.63 static_ua 10.36 plateau_level_v 0.7516 m1_pa 0.006983 m3_pa 0.01102 m5_pa 4.472 m4_pa 0.1814 m2_pa 3.602 switch_pa 0.08347 mb_pa 5.634 load_pa 4.399 bias_pa 4.388 m8_pa 5.627 m6_pa 0.1988}

# ML of half P by hand from its four lines, 2.468533, 2.020551, 2.088521 and 2.193897 pA/rtHz:
# 6.093655 + 4.082626 + 4.361920 + 4.813184 = 19.351385 pA2/Hz, whose root is 4.399021 pA/rtHz
test noise-stack-sum {a stack's figure is the root sum of squares of its units} -body {
    format %.6f [dict get [noise_of noise_good.txt] load_pa]
} -result 4.399021

test noise-stack-negative {a negative unit inside a stack fails, though its square would not show it} -body {
    lassign [noise_case noise_good.txt] text path
    set text [string map {{xmls1.nsg13_lv_pmos = 2.088521e-12} {xmls1.nsg13_lv_pmos = -2.088521e-12}} $text]
    lofts::noise_figures $text $path 0.7515768
} -returnCodes error -match glob -result {lofts: onoise_n.xdut.xp.xmls1.nsg13_lv_pmos = -2.088521e-12 from * is not above 0}

test noise-stack-garbled {a garbled unit inside a stack fails} -body {
    lassign [noise_case noise_good.txt] text path
    set text [string map {{xm8s.nsg13_lv_nmos = 3.982466e-12} {xm8s.nsg13_lv_nmos = 3.982466e-12 A}} $text]
    lofts::noise_figures $text $path 0.7515768
} -returnCodes error -match glob -result {lofts: onoise_n.xdut.xm8s.nsg13_lv_nmos = '3.982466e-12 A' in * is not a number}

test noise-missing {a log without the output noise fails} -body {
    noise_of noise_missing.txt
} -returnCodes error -match glob -result {lofts: *noise_missing.txt has no line onoise_spectrum}

test noise-missing-load {a log without the noise of the booster load fails} -body {
    noise_of noise_missing_load.txt
} -returnCodes error -match glob -result {lofts: *noise_missing_load.txt has no line onoise_n.xdut.xp.xml.nsg13_lv_pmos}

# every unit of every stack, as a stack's figure would otherwise hold only some of its units
test noise-missing-any {a log without any one line of a contributor fails on that line} -body {
    lassign [noise_case noise_good.txt] text path
    set lines [split $text \n]
    set all {}
    foreach names [dict values $lofts::noise_devices] {
        lappend all {*}$names
    }
    set failed {}
    foreach name $all {
        set cut [join [lsearch -all -inline -not -glob $lines "$name = *"] \n]
        if {[catch {lofts::noise_figures $cut $path 0.7515768} message] && [string match "lofts: * has no line $name" $message]} {
            lappend failed $name
        }
    }
    expr {$failed eq $all ? "every line of [llength $all]" : "only $failed"}
} -result {every line of 21}

test noise-lines {the contributors read 21 lines, ML and MQ four each and M1, M2, MB and M8 two each} -body {
    lmap {figure names} $lofts::noise_devices {llength $names}
} -result {2 1 1 1 2 1 2 4 4 2 1}

test noise-garbled {a garbled output noise fails} -body {
    noise_of noise_garbled.txt
} -returnCodes error -match glob -result {lofts: onoise_spectrum = '1.l62551e-11' in *noise_garbled.txt is not a number}

test noise-zero {an output noise of zero fails} -body {
    noise_of noise_zero.txt
} -returnCodes error -match glob -result {lofts: onoise_spectrum = 0.0 from *noise_zero.txt is not above 0}

test noise-nan {an output noise of nan fails} -body {
    noise_of noise_nan.txt
} -returnCodes error -match glob -result {lofts: onoise_spectrum is nan in *noise_nan.txt}

test noise-negative {a negative output noise fails} -body {
    noise_of noise_negative.txt
} -returnCodes error -match glob -result {lofts: onoise_spectrum = -1.162551e-11 from *noise_negative.txt is not above 0}

test noise-frequency {noise at 1 kHz in place of 10 kHz fails} -body {
    noise_of noise_frequency.txt
} -returnCodes error -match glob -result {lofts: *noise_frequency.txt gives the noise at 1000 Hz, not at 10000 Hz}

test noise-top-floating {a top-plate source without current fails} -body {
    noise_of noise_top_floating.txt
} -returnCodes error -match glob -result {lofts: topp_ua = 1.26e-06 uA in * is below 1 % of the plateau current, so the top-plate source misses the top plate}

test noise-switch-negative {a negative contributor fails} -body {
    lassign [noise_case noise_good.txt] text path
    set text [string map {{xso.nsg13_lv_nmos = 8.347419e-14} {xso.nsg13_lv_nmos = -8.347419e-14}} $text]
    lofts::noise_figures $text $path 0.7515768
} -returnCodes error -match glob -result {lofts: onoise_n.xdut.xp.xso.nsg13_lv_nmos = -8.347419e-14 from * is not above 0}

test noise-twice {a log that prints the output noise twice fails} -body {
    lassign [noise_case noise_good.txt] text path
    lofts::noise_figures "$text\nonoise_spectrum = 1.162551e-11\n" $path 0.7515768
} -returnCodes error -match glob -result {lofts: * prints onoise_spectrum 2 times}

# the top-plate current against 1 % of the plateau current of 10.36074 uA
proc top_current {value} {
    lassign [noise_case noise_good.txt] text path
    set text [string map [list {topn_ua = 5.001382e+00} "topn_ua = $value"] $text]
    dict get [lofts::noise_figures $text $path 0.7515768] static_ua
}

test noise-top-above {a top-plate current just above 1 % of the plateau passes} -body {
    top_current 0.10361
} -result 10.36074

test noise-top-below {a top-plate current just below 1 % of the plateau fails} -body {
    top_current 0.10360
} -returnCodes error -match glob -result {lofts: topn_ua = 0.1036 uA in * is below 1 % of the plateau current*}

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
