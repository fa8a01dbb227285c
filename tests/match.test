set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require lofts
namespace import tcltest::*

# the match bench at tt and 27 C with 30 samples, on the schematic, and the figures each run printed
proc match_samples {} {
    cd $::root
    set folder [file join $::root build signoff lofts.sim.match]
    file delete -force $folder

    # a missed row makes signoff exit 1, so the run is judged by the figures it left
    catch {exec signoff sim signoff/lofts.toml match --schematic --corner tt --at temp=27 --samples 30 2>@1}
    set logs [glob -nocomplain [file join $folder spec match tt_temp_27*_sample_* run.log]]
    if {[llength $logs] != 30} {
        error "match: expected 30 runs, found [llength $logs]"
    }
    set figures [dict create]
    foreach log $logs {
        set handle [open $log r]
        set text [read $handle]
        close $handle
        foreach {line name value} [regexp -all -inline -line {^(\w+_pct) = (\S+)$} $text] {
            dict lappend figures $name $value
        }
    }
    return $figures
}

proc sigma {values} {
    if {[llength $values] < 2} {
        error "match: too few values for a sigma"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# threshold mismatch of one unit from the kit, A_VT over the root of its gate area
proc unit_sigma_mv {} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mismatch.lib]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.param\s+sg13g2_lv_nmos_delvto_mm\s*=\s*(\S+)} $text -> avt]} {
        error "match: no threshold mismatch parameter in $path"
    }
    expr {$avt * 1000 / sqrt(2.0 * 2.0)}
}

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set samples [match_samples]

# current error per mV is gm/Id, 18.1 /V for the unit at 1 uA, tt and 27 C (make unit)
set gm_id 18.1

# sample sigma of 30 runs is within about 13 % of the true one, so 30 % still catches a factor of 2
test match-mirror-hand {the mirror's sigma matches M1 of 5 units against M2 of 10} -body {
    set hand [expr {$gm_id * 1e-3 * [unit_sigma_mv] * sqrt(1.0 / 5 + 1.0 / 10) * 100}]
    set ratio [expr {[sigma [dict get $samples mirror_pct]] / $hand}]
    expr {abs($ratio - 1) < 0.3 ? "within" : "off by ratio $ratio"}
} -result within

test match-mirror-n-hand {half N's sigma matches the same hand figure} -body {
    set hand [expr {$gm_id * 1e-3 * [unit_sigma_mv] * sqrt(1.0 / 5 + 1.0 / 10) * 100}]
    set ratio [expr {[sigma [dict get $samples mirror_n_pct]] / $hand}]
    expr {abs($ratio - 1) < 0.3 ? "within" : "off by ratio $ratio"}
} -result within

test match-pair-hand {the pair's sigma matches two devices of 5 units} -body {
    set hand [expr {$gm_id * 1e-3 * [unit_sigma_mv] * sqrt(2.0 / 5) * 100}]
    set ratio [expr {[sigma [dict get $samples pair_pct]] / $hand}]
    expr {abs($ratio - 1) < 0.3 ? "within" : "off by ratio $ratio"}
} -result within

test match-sigma-short {a sigma of one value fails} -body {
    sigma {1.0}
} -returnCodes error -result {match: too few values for a sigma}
