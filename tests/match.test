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

# the tiled mirror and pair take their unit counts from the DAC's parameters
set units [lofts::read_params [file join $root dac ssi_dac_params.spice]]
set reference_units [dict get $units m2_units]
set branch_units [dict get $units m1_units]

# current error per mV is gm/Id, 18.1 /V for the unit at 1 uA, tt and 27 C (make unit)
set gm_id 18.1

# sample sigma of 30 runs is within about 13 % of the true one, so 30 % still catches a factor of 2
test match-mirror-hand {the mirror's sigma matches M1 against M2 by their unit counts} -body {
    set hand [expr {$gm_id * 1e-3 * [unit_sigma_mv] * sqrt(1.0 / $branch_units + 1.0 / $reference_units) * 100}]
    set ratio [expr {[sigma [dict get $samples mirror_pct]] / $hand}]
    expr {abs($ratio - 1) < 0.3 ? "within" : "off by ratio $ratio"}
} -result within

test match-mirror-n-hand {half N's sigma matches the same hand figure} -body {
    set hand [expr {$gm_id * 1e-3 * [unit_sigma_mv] * sqrt(1.0 / $branch_units + 1.0 / $reference_units) * 100}]
    set ratio [expr {[sigma [dict get $samples mirror_n_pct]] / $hand}]
    expr {abs($ratio - 1) < 0.3 ? "within" : "off by ratio $ratio"}
} -result within

test match-pair-hand {the pair's sigma matches two devices of the branch's unit count} -body {
    set hand [expr {$gm_id * 1e-3 * [unit_sigma_mv] * sqrt(2.0 / $branch_units) * 100}]
    set ratio [expr {[sigma [dict get $samples pair_pct]] / $hand}]
    expr {abs($ratio - 1) < 0.3 ? "within" : "off by ratio $ratio"}
} -result within

# one sample by hand, from the threshold and current factor that the kit drew for each unit
proc one_sample {seed} {
    set handle [open [file join $::root benches match.sp] r]
    set bench [read $handle]
    close $handle
    set lines [split $bench \n]
    # ngspice draws agauss while it reads the netlist, so the seed goes in as an option
    set deck [list [lindex $lines 0] ".option seed=$seed" ".lib cornerMOSlv.lib mos_tt_mismatch"]
    foreach cell {lofts_mirror_dac lofts_pair_n5} {
        lappend deck ".include [file join $::root build spice $cell.spice]"
    }
    set probes {}
    foreach {instance units} [list xmirror.xm2 $::reference_units xmirror.xm1p $::branch_units xpair.xa $::branch_units xpair.xb $::branch_units] {
        for {set unit 1} {$unit <= $units} {incr unit} {
            foreach parameter {delvto factuo gm ids} {
                lappend probes "print @n.${instance}_$unit.xm.nsg13_lv_nmos\[$parameter\]"
            }
        }
    }
    foreach line [lrange $lines 1 end] {
        switch -- [string trim $line] {
            .endc {lappend deck {*}$probes .endc}
            default {
                set line [string map [list \$ROOT $::root \{vdd\} 1.2] $line]
                lappend deck $line
            }
        }
    }
    set folder [file join $::root build tests match_one]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder one.sp]
    set handle [open $path w]
    puts $handle [join $deck \n]
    close $handle
    set text [lofts::run_ngspice $path $folder one.log 120]

    set values [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $text] {
        dict set values $name $value
    }
    return $values
}

# relative current of B against A is gm/Id times the threshold difference plus the current factor difference
proc hand_pct {values a units_a b units_b} {
    foreach device [list $a $b] units [list $units_a $units_b] {
        set threshold($device) 0.0
        set factor($device) 0.0
        for {set unit 1} {$unit <= $units} {incr unit} {
            set prefix "@n.${device}_$unit.xm.nsg13_lv_nmos"
            set threshold($device) [expr {$threshold($device) + [dict get $values "$prefix\[delvto\]"] / $units}]
            set factor($device) [expr {$factor($device) + [dict get $values "$prefix\[factuo\]"] / $units}]
        }
    }
    set prefix "@n.${a}_1.xm.nsg13_lv_nmos"
    set gm_id [expr {[dict get $values "$prefix\[gm\]"] / [dict get $values "$prefix\[ids\]"]}]
    expr {100 * ($gm_id * ($threshold($a) - $threshold($b)) + $factor($b) - $factor($a))}
}

set one [one_sample 7]

# the mirror's own error at nominal is about 0.3 %, so the bound is a fifth of the figure plus that
test match-mirror-one {half P's figure of one sample matches the drawn thresholds of M2 and M1P} -body {
    set hand [hand_pct $one xmirror.xm2 $reference_units xmirror.xm1p $branch_units]
    set figure [dict get $one mirror_pct]
    expr {abs($figure - $hand) < 0.2 * abs($hand) + 0.3 ? "within" : "figure $figure against $hand by hand"}
} -result within

test match-pair-one {the pair's figure of one sample matches the drawn thresholds of A and B} -body {
    set hand [hand_pct $one xpair.xa $branch_units xpair.xb $branch_units]
    set figure [dict get $one pair_pct]
    expr {abs($figure - $hand) < 0.2 * abs($hand) + 0.1 ? "within" : "figure $figure against $hand by hand"}
} -result within

test match-sigma-short {a sigma of one value fails} -body {
    sigma {1.0}
} -returnCodes error -result {match: too few values for a sigma}
