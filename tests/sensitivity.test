set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sim sensitivity.tcl]
namespace import tcltest::*

set sensitivity_log [join {
    "device xp.xm1 nmos delvto 2 2 10 1"
    "device xp.xmc pmos delvto 2 2 11 1"
    "device xp.xc cap scale 4.5 4.5 37 1"
} \n]

proc shifted {text} {
    lmap device [lofts::sensitivity::devices $text sensitivity.log] {dict get $device device}
}

test sensitivity-devices {every shifted device is read with its geometry} -body {
    lmap device [lofts::sensitivity::devices $sensitivity_log sensitivity.log] {
        join [dict values $device]
    }
} -result {{xp.xm1 nmos delvto 2 2 10} {xp.xmc pmos delvto 2 2 11} {xp.xc cap scale 4.5 4.5 37}}

test sensitivity-missed-instance {a shift that did not reach its instance fails} -body {
    shifted [string map {"xp.xmc pmos delvto 2 2 11 1" "xp.xmc pmos delvto 2 2 11 0"} $sensitivity_log]
} -returnCodes error -result {sensitivity: sensitivity.log:2: xp.xmc read back a step of 0, not 1}

test sensitivity-error-after-progress {an error that ngspice prints after a progress line fails} -body {
    shifted " Reference value :  1.26602e-06Error: pmos: no such variable.\n$sensitivity_log"
} -returnCodes error -result {sensitivity: sensitivity.log: Error: pmos: no such variable.}

test sensitivity-short-line {a device line with a word missing fails} -body {
    shifted "device xp.xm5 nmos delvto 2 2 10\n$sensitivity_log"
} -returnCodes error -result {sensitivity: sensitivity.log:1: cannot read 'device xp.xm5 nmos delvto 2 2 10'}

test sensitivity-garbled {a geometry that is not a number fails} -body {
    shifted [string map {"4.5 4.5 37" "4.5 4.5 3?"} $sensitivity_log]
} -returnCodes error -result {sensitivity: sensitivity.log:3: m '3?' of xp.xc is not a number}

test sensitivity-twice {a device shifted twice fails} -body {
    shifted "$sensitivity_log\ndevice xp.xm1 nmos delvto 2 2 10 1"
} -returnCodes error -result {sensitivity: sensitivity.log:4: xp.xm1 shifted twice}

test sensitivity-none {a log that names no device fails} -body {
    shifted "No. of Data Rows : 7704"
} -returnCodes error -result {sensitivity: sensitivity.log names no device}

# the case waveforms carry 1 uA in the nominal run and 1.01 uA and 0.998 uA with the shift
test sensitivity-change {the change of each half is its charge over the nominal one, in %} -body {
    set timing [lofts::bench_timing [file join $root benches timing.spice]]
    set devices [list [dict create device xp.xm1 kind nmos parameter delvto w 2 l 2 m 10]]
    lassign [lofts::sensitivity::rows [file join $root tests cases sensitivity_waves] $devices $timing] nominal rows
    list [format %.4f [expr {[dict get $nominal p] * 1e12}]] \
        [format %.4f [dict get [lindex $rows 0] change_p]] [format %.4f [dict get [lindex $rows 0] change_n]]
} -result {0.3906 1.0000 -0.2000}

test sensitivity-no-charge {a run without charge fails} -body {
    set timing [lofts::bench_timing [file join $root benches timing.spice]]
    set devices [list [dict create device xp.xm3 kind nmos parameter delvto w 2 l 2 m 5]]
    lofts::sensitivity::rows [file join $root tests cases sensitivity_waves] $devices $timing
} -returnCodes error -match glob -result {sensitivity: the pulse charge 0 C of half p in */sensitivity_xp.xm3.txt is not positive}
