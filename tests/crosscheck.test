set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require lofts
source [file join $root dac sizing.tcl]
namespace import tcltest::*

# one bench on the schematic without mismatch, through signoff, and the figures its measurement printed
proc crosscheck_figures {bench {project ""} {corner tt} {temperature 27}} {
    if {$project eq ""} {
        set project $::root
    }
    cd $project
    set folder [file join $project build signoff ssi_dac.sim.$bench]
    file delete -force $folder

    # a missed row makes signoff exit 1, so the run is judged by the figures it left
    catch {exec signoff sim signoff/ssi_dac.toml $bench --schematic --corner $corner --at temp=$temperature --samples 0 2>@1}
    cd $::root
    set logs [glob -nocomplain [file join $folder spec $bench * command.log]]
    if {[llength $logs] != 1} {
        error "crosscheck: expected one run of $bench, found [llength $logs]"
    }
    set handle [open [lindex $logs 0] r]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "crosscheck: $bench printed no figures"
    }
    return $figures
}

set pulse [crosscheck_figures pulse]
set jitter [crosscheck_figures jitter]
set halves [crosscheck_figures halves]
set bias_bench [crosscheck_figures bias]

# the sizing model at the same point
set inputs $lofts::sizing::inputs
set device [lofts::sizing::run_op [file join $root build crosscheck op] $inputs]
set params [lofts::sizing::read_params [file join $root dac ssi_dac_params.spice]]
set units [expr {[dict get $params c_units] + [lofts::sizing::mid_units $inputs]}]
set k [dict get [lofts::sizing::check_units $params $inputs] k]
set model [lofts::sizing::times $device $inputs $k $units]

# the 1 ns charge step is the edge current for 1 ns, a factor of 2 or the wrong edge is far outside 20 %
test crosscheck-edge {the charge step of the jitter bench matches the edge current times 1 ns} -body {
    set ratio [expr {[dict get $jitter edge_dq_fc] / [dict get $jitter edge_current_fc]}]
    expr {abs($ratio - 1) < 0.2 ? "within" : "off by ratio $ratio"}
} -result within

# charge by hand: the plateau current for the saturated time and half the fall
test crosscheck-charge {the pulse charge matches plateau times effective width} -body {
    set width [expr {[dict get $model tsat] + [dict get $model tlin] / 2.0}]
    set hand [expr {[dict get $pulse plateau_ua] * 1e-6 * $width * 1e12}]
    set ratio [expr {[dict get $pulse charge_pc] / $hand}]
    expr {abs($ratio - 1) < 0.25 ? "within" : "off by ratio $ratio"}
} -result within

# supply by hand: Iref0, the bias branch, the booster bias branch, the two booster loads and the
# charging sources from VDD in phase 1, each from the W/L of its stacks, the clamp current that VREF
# takes back, the M5 plateau into VCM in phase 1 and the pulse of half N. The budget leaves out the
# overshoot of both M5 into VCM at the start of phase 1, while BOOST comes down from its clamp.
test crosscheck-supply {the supply current matches its budget} -body {
    set ts [expr {1.0 / [dict get $inputs fs]}]
    set iref0 [dict get $inputs iref0]
    set iref1 [expr {$k * $iref0}]
    set m2 [lofts::sizing::size $params m2_units]
    set bias [expr {$iref0 * [lofts::sizing::size $params m7_units] / $m2}]
    set booster_bias [expr {$iref0 * [lofts::sizing::size $params m8_units] / $m2}]
    set loads [expr {2 * $booster_bias * [lofts::sizing::size $params load_units] / [lofts::sizing::size $params q_units]}]
    set charging [expr {$bias * [lofts::sizing::size $params charge_units] / [lofts::sizing::size $params p_units]}]
    set discharge [expr {[dict get $model tsat] + [dict get $model tlin]}]
    set clamp [expr {2 * abs(($charging - $iref1) * 0.5 - $iref1 * $discharge / $ts)}]
    set plateau [expr {[dict get $pulse plateau_ua] * 1e-6}]
    set charge [expr {[dict get $pulse charge_pc] * 1e-12}]
    set hand [expr {$iref0 + $bias + $booster_bias + $loads + $charging + $clamp + $plateau + $charge / $ts}]
    set ratio [expr {[dict get $pulse supply_ua] * 1e-6 / $hand}]
    expr {abs($ratio - 1) < 0.2 ? "within" : "off by ratio $ratio"}
} -result within

# clamp charge by hand: over one period in steady state the top plate of each half gains what the
# charging source gives in phase 1 and loses what M1 takes, and the rest goes back to VREF
proc top_plate_balance {} {
    source [file join $::root dac trim.tcl]
    set corners [lofts::trim::read_corners [file join $::root signoff ssi_dac.limits.toml]]
    set header [lofts::trim::header [lofts::trim::find_corner $corners tt] $lofts::trim::inputs]
    set folder [file join $::root build tests balance]
    file delete -force $folder
    file mkdir $folder
    set code [lofts::trim_code [file join $::root dac trim_table.txt] tt]
    set run [lofts::write_bench_deck [file join $::root tests cases clamp_balance.sp] [file join $folder balance.sp] $header $code]
    lofts::run_ngspice $run $folder balance.log 900

    set timing [lofts::bench_timing [file join $::root benches timing.spice]]
    set table [lofts::read_table [file join $folder balance.txt] {charging discharge}]
    set times [dict get $table time]
    set start [dict get $timing phase_start]
    set ts [dict get $timing ts]
    set from [expr {$start - $ts / 2.0}]
    set to [expr {$start + $ts / 2.0}]
    set charged [lofts::integral $times [dict get $table charging] $from $to]
    set taken [lofts::integral $times [dict get $table discharge] $from $to]
    return [expr {($charged - $taken) * 1e12}]
}

test crosscheck-clamp {the clamp charge of both halves matches twice the balance of one top plate} -body {
    set hand [expr {2 * [top_plate_balance]}]
    set ratio [expr {[dict get $pulse clamp_pc] / $hand}]
    expr {abs($ratio - 1) < 0.1 ? "within" : "off by ratio $ratio"}
} -result within

# without mismatch both halves carry the pulse of the pulse bench, in steps of 1 ns in place of 100 ps
test crosscheck-halves {each half of the halves bench carries the charge and clamp charge of the pulse bench} -body {
    set ratios {}
    foreach {name figure} {charge_p_pc charge_pc charge_n_pc charge_pc clamp_pc clamp_pc} {
        set ratio [expr {[dict get $halves $name] / [dict get $pulse $figure]}]
        if {abs($ratio - 1) > 0.005} {
            lappend ratios "$name off by ratio $ratio"
        }
    }
    if {abs([dict get $halves dq_pct]) > 0.01} {
        lappend ratios "dq_pct [dict get $halves dq_pct] without mismatch"
    }
    expr {[llength $ratios] ? [join $ratios ", "] : "within"}
} -result within

# the bias argument of the SSI paper (section III.B): a relative change d of Iref0 raises the plateau
# by d and shortens the pulse by d Tsat, which leaves a charge change of d times the plateau times half
# of Tlin, out of a charge of the plateau times Tsat plus half of Tlin, while the peak rises by d
test crosscheck-bias {the charge over peak sensitivity matches half of Tlin over the effective width} -body {
    set tsat [dict get $model tsat]
    set tlin [dict get $model tlin]
    set hand [expr {($tlin / 2.0) / ($tsat + $tlin / 2.0)}]
    set simulated [expr {[dict get $bias_bench charge_sensitivity] / [dict get $bias_bench peak_sensitivity]}]
    set ratio [expr {$simulated / $hand}]
    expr {abs($ratio - 1) < 0.35 ? "within" : "off by ratio $ratio"}
} -result within

# the jitter bench again at default tolerances, in a copy of the project, where the edge current is largest
proc default_tolerance_copy {} {
    set copy [file join $::root build tests tolerance]
    file delete -force $copy
    file mkdir $copy
    foreach folder {signoff dac benches tcl} {
        file copy [file join $::root $folder] $copy
    }
    set path [file join $copy benches jitter.sp]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[regsub -line {^\.options method=gear reltol=1e-5 chgtol=1e-18$} $text {.options method=gear} text] != 1} {
        error "crosscheck: the jitter deck has no tight tolerance line to relax"
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $copy
}

test crosscheck-tolerance {the 1 ns charge step barely moves at default tolerances} -body {
    set tight [crosscheck_figures jitter $root ff_wcs 125]
    set loose [crosscheck_figures jitter [default_tolerance_copy] ff_wcs 125]
    set change [expr {abs([dict get $loose edge_dq_fc] / [dict get $tight edge_dq_fc] - 1)}]
    expr {$change < 0.02 ? "within" : "moved by [format %.1f [expr {$change * 100}]] %"}
} -result within

# noise by hand for the booster load ML of half P, a stack of four units. The drain noise density of
# each unit is its flicker density sfl at 1 Hz over f to the power ef, plus its thermal density sid.
# Each unit's noise reaches the top of the stack through the others, which cascode the units below
# them and degenerate the units above them. While the loop holds a1, the MB stack absorbs the load's
# noise current, so a1 moves by it over the transconductance of the MB stack, found the same way
# with its drain held by MBC. M5 turns that into gm5 times the voltage, and the cascode M6 passes it
# to OUTP nearly whole. The hand figure neglects the gate noise of the units of ML, the finite loop
# gain at 10 kHz, which leaves BOOST not quite still, the drain conductance of the MB stack behind
# MBC, which moves a1 a little further, and the share of the M5 current that gds5 keeps from the
# source of M6.
test crosscheck-noise {the booster load's noise matches the drain noise of its stack carried to OUTP by hand} -body {
    set noise [crosscheck_figures noise]
    set logs [glob [file join $root build signoff ssi_dac.sim.noise spec noise * noise.log]]
    set handle [open [lindex $logs 0] r]
    set text [read $handle]
    close $handle
    set load {mls0 mls1 mls2 ml}
    set booster {mbs mb}
    set names m5_gm
    foreach unit [concat $load $booster] {
        lappend names ${unit}_gm ${unit}_gmb ${unit}_gds
    }
    foreach unit $load {
        lappend names ${unit}_sfl ${unit}_sid ${unit}_ef
    }
    set op [lofts::log_values $text [lindex $logs 0] $names]

    set power 0.0
    for {set index 0} {$index < [llength $load]} {incr index} {
        set units {}
        foreach unit $load {
            set source [expr {$unit eq [lindex $load $index] ? 1.0 : 0.0}]
            lappend units [list [dict get $op ${unit}_gm] [dict get $op ${unit}_gmb] [dict get $op ${unit}_gds] $source]
        }
        set unit [lindex $load $index]
        set density [expr {[dict get $op ${unit}_sfl] / pow($lofts::noise_frequency, [dict get $op ${unit}_ef]) + [dict get $op ${unit}_sid]}]
        set power [expr {$power + [lofts::stack_current $units 0] ** 2 * $density}]
    }
    set units [lmap unit $booster {list [dict get $op ${unit}_gm] [dict get $op ${unit}_gmb] [dict get $op ${unit}_gds] 0.0}]
    set transconductance [lofts::stack_current $units 1]
    set output [expr {[dict get $op m5_gm] * sqrt($power) / $transconductance}]
    set ratio [expr {[dict get $noise load_pa] * 1e-12 / $output}]
    expr {abs($ratio - 1) < 0.1 ? "within" : "off by ratio $ratio"}
} -result within

# the design model at the committed point, tt and 27 C with the code of the trim table, against the
# benches of this file at the same point
source [file join $root dac model.tcl]
set model_point [lofts::model::point [lofts::sizing::read_params [file join $root dac ssi_dac_params.spice]] {}]
set model_corners [lofts::trim::read_corners [file join $root signoff ssi_dac.limits.toml]]
set model_code [lofts::trim_code [file join $root dac trim_table.txt] tt]
set model_warm [lofts::model::device_data $model_point [lofts::trim::find_corner $model_corners tt] 27 1.2 \
    [file join $root build crosscheck model_tt_27]]
set model_row [lofts::model::condition $model_point $model_warm $model_code]

proc model_ratio {predicted simulated tolerance} {
    set ratio [expr {double($predicted) / $simulated}]
    expr {abs($ratio - 1) < $tolerance ? "within" : "off by ratio $ratio"}
}

test crosscheck-model-plateau {the model's plateau matches the pulse bench within 5 %} -body {
    model_ratio [dict get $model_row plateau_ua] [dict get $pulse plateau_ua] 0.05
} -result within

test crosscheck-model-charge {the model's pulse charge matches the pulse bench within 10 %} -body {
    model_ratio [dict get $model_row charge_pc] [dict get $pulse charge_pc] 0.1
} -result within

# the glitch of the model's peak is the steering row's limit, so the model may lie above the bench
test crosscheck-model-peak {the model's peak ratio matches the pulse bench within 8 %} -body {
    model_ratio [dict get $model_row peak] [dict get $pulse peak_ratio] 0.08
} -result within

test crosscheck-model-supply {the model's supply current matches the pulse bench within 10 %} -body {
    model_ratio [dict get $model_row supply_ua] [dict get $pulse supply_ua] 0.1
} -result within

test crosscheck-model-droop {the model's droop matches the pulse bench within a factor of 1.8} -body {
    set ratio [expr {[dict get $model_row droop] / [dict get $pulse droop_pct]}]
    expr {$ratio > 1 / 1.8 && $ratio < 1.8 ? "within" : "off by ratio $ratio"}
} -result within

# the fall: the time from the end of phase 1 to the output falling below half its plateau, in the
# measured phase of the pulse bench, which a factor of 2 in the plateau or the fall moves far
test crosscheck-model-fall {the model's time to half the plateau matches the pulse bench within 5 %} -body {
    set timing [lofts::bench_timing [file join $root benches timing.spice]]
    set logs [glob [file join $root build signoff ssi_dac.sim.pulse spec pulse * pulse.txt]]
    set table [lofts::read_table [lindex $logs 0] {iout}]
    set start [dict get $timing phase_start]
    set level [expr {[dict get $pulse plateau_ua] * 1e-6}]
    set half ""
    foreach time [dict get $table time] current [dict get $table iout] {
        if {$time > $start + 30e-9 && $time < $start + [dict get $timing ts] / 2 && $current < 0.5 * $level} {
            set half [expr {($time - $start) * 1e9}]
            break
        }
    }
    if {$half eq ""} {
        error "crosscheck: the output of the pulse bench never falls below half its plateau"
    }
    model_ratio [dict get $model_row half_ns] $half 0.05
} -result within

test crosscheck-model-noise {the model's plateau noise matches the noise bench within 20 %} -body {
    if {![info exists noise]} {
        set noise [crosscheck_figures noise]
    }
    model_ratio [dict get $model_row noise_pa] [dict get $noise plateau_pa] 0.2
} -result within

# the halves: the model's sigma of one half against the sensitivity table of make sensitivity, both at
# tt and -40 C, which a factor of 2 in any device's share would move past 1.5
test crosscheck-model-halves {the model's sigma of one half matches the sensitivity table within a factor of 1.5} -body {
    set cold [lofts::model::device_data $model_point [lofts::trim::find_corner $model_corners tt] -40 1.2 \
        [file join $root build crosscheck model_tt_-40]]
    set predicted [dict get [lofts::model::condition $model_point $cold $model_code] half_pct]
    set table [lofts::read_sensitivity_table [file join $root dac sensitivity_table.txt] xp]
    set ratio [expr {$predicted / [dict get $table sigma_half_pct]}]
    expr {$ratio > 1 / 1.5 && $ratio < 1.5 ? "within" : "off by ratio $ratio"}
} -result within

# the headroom of the charging path at ss_bcs and -40 C and 1.2 V, against the static bench that make
# headroom runs there
test crosscheck-model-headroom {the model's charging headroom matches the static bench within 30 mV} -body {
    set corner [lofts::trim::find_corner $model_corners ss_bcs]
    set folder [file join $root build crosscheck model_headroom]
    set data [lofts::model::device_data $model_point $corner -40 1.2 [file join $folder devices]]
    set predicted [dict get [lofts::model::headroom $model_point $data 1.2] charging]
    set inputs [dict replace $lofts::trim::inputs temperature -40]
    set run [lofts::write_bench_deck [file join $root benches static.sp] [file join $folder static.sp] \
        [lofts::trim::header $corner $inputs] 0]
    set text [lofts::run_ngspice $run $folder static.log 120]
    foreach figure {source_vsd source_vdsat} {
        if {![regexp -line "^$figure = (\\S+)\$" $text -> $figure]} {
            error "crosscheck: no $figure in the static bench"
        }
    }
    set simulated [expr {$source_vsd - $source_vdsat}]
    expr {abs($predicted - $simulated) < 0.03 ? "within" : "off by [expr {$predicted - $simulated}] V"}
} -result within
