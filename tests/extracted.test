set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sim extracted_half.tcl]
namespace import tcltest::*

# the schematic and parameters of attempt 8, which the made-up cells below match
set schematic [split [lofts::read_text [file join $root tests cases extracted_schematic.spice] schematic] \n]
set params [lofts::read_params [file join $root tests cases extracted_params.spice]]
set pex [makeDirectory extracted_pex]

# a made-up extracted cell, units as {count nets}, and dummies on VSS
proc pex_cell {cell ports units {model cap_cmim} {size "w=4.5u l=4.5u"}} {
    set lines [list "* $cell, made up" ".subckt $cell $ports"]
    set number 0
    foreach {count nets} $units {
        for {set unit 0} {$unit < $count} {incr unit} {
            lappend lines "X[incr number] $nets $model $size"
        }
    }
    lappend lines "X[incr number] [lrepeat [llength [lindex $units 1]] VSS] $model $size" "Cw0 TOP VSS 1e-15" ".ends $cell"
    set handle [open [file join $::pex $cell.spice] w]
    puts $handle [join $lines \n]
    close $handle
}

proc mim_dac {units {size "w=4.5u l=4.5u"}} {
    pex_cell lofts_mim_dac {TOP VSS BOTTOM0 BOTTOM1 BOTTOM2 BOTTOM3} $units cap_cmim $size
}

set mim_units {37 {TOP VSS} 1 {TOP BOTTOM0} 2 {TOP BOTTOM1} 4 {TOP BOTTOM2} 8 {TOP BOTTOM3}}

proc substitute {cells} {
    lofts::extracted::netlist $::schematic $::params $cells $::pex
}

# the capacitor array of half P and the decoupling

test extracted-mim {the array takes the place of C and its trim units in half P alone} -body {
    mim_dac $mim_units
    lassign [substitute lofts_mim_dac] text notes
    set half [lrange $text [lsearch $text {.subckt ssi_dac_half_p *}] end]
    set half [lrange $half 0 [lsearch $half .ends]]
    list [llength [lsearch -all $half {XC *}]] [llength [lsearch -all $half {XT[0-3] *}]] \
        [lsearch -inline $half {XCAPACITOR *}] [lsearch -inline $text {XP *}] [lsearch -inline $text {XN *}] $notes
} -result [list 0 0 {XCAPACITOR TOP VSS BOTTOM0 BOTTOM1 BOTTOM2 BOTTOM3 lofts_mim_dac} \
    {XP TOPP OUTP VDD VSS VREF VCM IREF MIRROR BOOST_BIAS PBIAS PHI1 PHI1B DP DPB TRIM0 TRIM1 TRIM2 TRIM3 ssi_dac_half_p m5_units={m5p_units}} \
    {XN TOPN OUTN VDD VSS VREF VCM IREF MIRROR BOOST_BIAS PBIAS PHI1 PHI1B DN DNB TRIM0 TRIM1 TRIM2 TRIM3 ssi_dac_half m5_units={m5n_units}} \
    {{lofts_mim_dac 53 1 {}}}]

test extracted-mim-short {an array with one unit of C too few fails} -body {
    mim_dac [lreplace $mim_units 0 0 36]
    substitute lofts_mim_dac
} -returnCodes error -result {extracted: lofts_mim_dac does not hold the devices it replaces: cap_cmim 4.5x4.5 TOPP VSS: 36 on the layout, 37 in the schematic}

test extracted-mim-extra {an array with one unit of C too many fails} -body {
    mim_dac [lreplace $mim_units 0 0 38]
    substitute lofts_mim_dac
} -returnCodes error -result {extracted: lofts_mim_dac does not hold the devices it replaces: cap_cmim 4.5x4.5 TOPP VSS: 38 on the layout, 37 in the schematic}

test extracted-mim-group {a trim unit on the wrong bottom plate fails} -body {
    mim_dac [lreplace $mim_units 2 5 2 {TOP BOTTOM0} 1 {TOP BOTTOM1}]
    substitute lofts_mim_dac
} -returnCodes error -result {extracted: lofts_mim_dac does not hold the devices it replaces: cap_cmim 4.5x4.5 TOPP xp.BOTTOM0: 2 on the layout, 1 in the schematic; cap_cmim 4.5x4.5 TOPP xp.BOTTOM1: 1 on the layout, 2 in the schematic}

test extracted-mim-size {units of another size fail} -body {
    mim_dac $mim_units "w=4.4u l=4.5u"
    substitute lofts_mim_dac
} -returnCodes error -match glob -result {extracted: lofts_mim_dac does not hold the devices it replaces: cap_cmim 4.4x4.5 *}

test extracted-mim-plates {units with their plates swapped fail} -body {
    mim_dac [lreplace $mim_units 1 1 {VSS TOP}]
    substitute lofts_mim_dac
} -returnCodes error -result {extracted: lofts_mim_dac does not hold the devices it replaces: cap_cmim 4.5x4.5 TOPP VSS: 0 on the layout, 37 in the schematic; cap_cmim 4.5x4.5 VSS TOPP: 37 on the layout, 0 in the schematic}

test extracted-ports {an extracted cell with its ports in another order fails} -body {
    pex_cell lofts_mim_dac {VSS TOP BOTTOM0 BOTTOM1 BOTTOM2 BOTTOM3} $mim_units
    substitute lofts_mim_dac
} -returnCodes error -match glob -result {extracted: * gives lofts_mim_dac the ports 'VSS TOP BOTTOM0 BOTTOM1 BOTTOM2 BOTTOM3', not 'TOP VSS BOTTOM0 BOTTOM1 BOTTOM2 BOTTOM3'}

test extracted-decouple {two decoupling arrays take the place of XDC and XDM in the top cell} -body {
    pex_cell lofts_mim_decouple {TOP VSS} {26 {TOP VSS}}
    lassign [substitute lofts_mim_decouple] text notes
    list [lsearch -all -inline -regexp $text {^X(DC|DM|DECOUPLE)}] $notes
} -result {{{XDECOUPLE_IREF IREF VSS lofts_mim_decouple} {XDECOUPLE_MIRROR MIRROR VSS lofts_mim_decouple}} {{lofts_mim_decouple 27 1 {}}}}

test extracted-decouple-short {a decoupling array of 25 units fails} -body {
    pex_cell lofts_mim_decouple {TOP VSS} {25 {TOP VSS}}
    substitute lofts_mim_decouple
} -returnCodes error -result {extracted: lofts_mim_decouple does not hold the devices it replaces: cap_cmim 4.5x4.5 IREF VSS: 25 on the layout, 26 in the schematic; cap_cmim 4.5x4.5 MIRROR VSS: 25 on the layout, 26 in the schematic}

# the drawn mirror, which is run for its time alone

test extracted-mirror {the drawn mirror differs in M1, M2 and M3 and agrees in M4 and M5} -body {
    set units {10 {MIRROR MIRROR VSS VSS} 5 {MIRROR IREF IREF VSS}}
    foreach half {P N} {
        lappend units 10 "VSS MIRROR A1$half VSS" 5 "A1$half IREF TOP$half VSS" 10 "VSS A1$half DRAIN$half VSS" 1 "A1$half VSS VSS VSS"
    }
    pex_cell lofts_mirror_dac {IREF MIRROR VSS TOPP A1P DRAINP TOPN A1N DRAINN} $units sg13_lv_nmos "w=2u l=2u"
    lassign [substitute lofts_mirror_dac] text notes
    set differences [lindex $notes 0 3]
    list [lsearch -inline $text {XP *}] [llength $differences] \
        [lsearch -all -inline $differences {*gate IREF*}] [lsearch -all -inline $differences {*DRAIN*}]
} -result [list \
    {XP TOPP OUTP VDD VSS VREF VCM IREF MIRROR BOOST_BIAS PBIAS PHI1 PHI1B DP DPB TRIM0 TRIM1 TRIM2 TRIM3 A1P DRAINP ssi_dac_half_p m5_units={m5p_units}} 13 \
    {{sg13_lv_nmos 2x2 gate IREF bulk VSS A1N TOPN: 5 on the layout, 0 in the schematic} {sg13_lv_nmos 2x2 gate IREF bulk VSS A1P TOPP: 5 on the layout, 0 in the schematic}} {}]

# inputs that cannot be read

test extracted-pex-missing {a missing extracted netlist fails} -body {
    file delete [file join $pex lofts_mim_dac.spice]
    substitute lofts_mim_dac
} -returnCodes error -match glob -result {lofts: cannot read extracted netlist *lofts_mim_dac.spice}

test extracted-pex-garbled {a line of another kind in an extracted cell fails} -body {
    set handle [open [file join $pex lofts_mim_dac.spice] w]
    puts $handle ".subckt lofts_mim_dac TOP VSS BOTTOM0 BOTTOM1 BOTTOM2 BOTTOM3\nX1 TOP VSS cap_cmim w=4.5u l=4.5u\nM1 TOP VSS VSS VSS nmos\n.ends"
    close $handle
    substitute lofts_mim_dac
} -returnCodes error -match glob -result {extracted: *: cannot read 'M1 TOP VSS VSS VSS nmos'}

test extracted-pex-model {a device of a model that is not the kit's fails} -body {
    set handle [open [file join $pex lofts_mim_dac.spice] w]
    puts $handle ".subckt lofts_mim_dac TOP VSS BOTTOM0 BOTTOM1 BOTTOM2 BOTTOM3\nX1 TOP VSS cap_mim w=4.5u l=4.5u\n.ends"
    close $handle
    substitute lofts_mim_dac
} -returnCodes error -result {extracted: 'X1 TOP VSS cap_mim w=4.5u l=4.5u' is no device of the kit}

test extracted-pex-no-cell {an extracted netlist without the cell fails} -body {
    set handle [open [file join $pex lofts_mim_dac.spice] w]
    puts $handle ".subckt lofts_mim_4 TOP VSS BOT\n.ends"
    close $handle
    substitute lofts_mim_dac
} -returnCodes error -result {extracted: no subcircuit lofts_mim_dac}

test extracted-schematic-device {a schematic without a device that a cell replaces fails} -body {
    mim_dac $mim_units
    lofts::extracted::netlist [lsearch -all -inline -not $schematic {XT3 *}] $params lofts_mim_dac $pex
} -returnCodes error -result {extracted: xp holds 0 devices named XT3, not one}

test extracted-parameter {a size from a parameter that the file lacks fails} -body {
    lofts::extracted::evaluate {{cap_width}} $params
} -returnCodes error -result {extracted: no parameter cap_width in '{cap_width}'}

test extracted-parameter-garbled {a size that is no arithmetic of parameters fails} -body {
    lofts::extracted::evaluate {{cap_w[exit]}} $params
} -returnCodes error -result {extracted: no parameter exit in '{cap_w[exit]}'}

test extracted-parameter-command {a size with a bracket fails before it is evaluated} -body {
    lofts::extracted::evaluate {{cap_w*[1]}} $params
} -returnCodes error -result {extracted: cannot evaluate '{cap_w*[1]}'}

test extracted-nets {a transistor with three nets fails} -body {
    lofts::extracted::device "X1 A1P MIRROR VSS sg13_lv_nmos w=2u l=2u"
} -returnCodes error -result {extracted: 'X1 A1P MIRROR VSS sg13_lv_nmos w=2u l=2u' gives sg13_lv_nmos 3 nets}

# dummies

test extracted-dummy {tied-off units and side fingers are dummies, working units are not} -body {
    lmap nets {{VSS VSS VSS VSS} {A1P VSS VSS VSS} {VSS VSS A1P VSS} {VSS A1P DRAINP VSS} {MIRROR MIRROR VSS VSS} {VSS VSS} {TOP VSS}} {
        lofts::extracted::dummy [expr {[llength $nets] == 2 ? "cap_cmim" : "sg13_lv_nmos"}] $nets
    }
} -result {1 1 1 0 0 1 0}

# device counts

test extracted-count {devices are counted through every instance of a subcircuit} -body {
    set path [makeFile [join {
        ".subckt unit A B"
        "XM A B A B sg13_lv_nmos w=2u l=2u m=4"
        "XC A B cap_cmim w=4.5u l=4.5u"
        "Cw0 A B 1e-15"
        "R1 A B 10"
        ".ends"
        ".subckt ssi_dac A B"
        "X1 A B unit"
        "X2 A B unit"
        "XP A B B B sg13_lv_pmos w=1u l=1u"
        ".ends"
    } \n] count.spice]
    lofts::extracted::count_devices $path
} -result {mos 3 mim 2 wiring 2 resistor 2}

test extracted-count-unknown {an instance of a subcircuit that no file holds fails} -body {
    set path [makeFile ".subckt ssi_dac A B\nX1 A B unit\n.ends" count.spice]
    lofts::extracted::count_devices $path
} -returnCodes error -match glob -result {extracted: *: no subcircuit unit for X1}

test extracted-count-garbled {a line that is no device fails} -body {
    set path [makeFile ".subckt ssi_dac A B\nM1 A B A B nmos\n.ends" count.spice]
    lofts::extracted::count_devices $path
} -returnCodes error -match glob -result {extracted: *: cannot read 'M1 A B A B nmos'}

# the output of /usr/bin/time -v

proc time_file {wall status} {
    makeFile [join [list \
        "\tCommand being timed: \"ngspice -b jitter.sp\"" \
        "\tUser time (seconds): 60.50" \
        "\tSystem time (seconds): 0.50" \
        "\tElapsed (wall clock) time (h:mm:ss or m:ss): $wall" \
        "\tMaximum resident set size (kbytes): 102400" \
        "\tExit status: $status"] \n] time.txt
}

test extracted-time {wall times in m:ss and h:mm:ss} -body {
    list [lofts::extracted::read_time [time_file 1:02.50 0]] [dict get [lofts::extracted::read_time [time_file 1:02:03 0]] wall]
} -result {{wall 62.5 processor 61.0 memory_mb 100.0} 3723.0}

test extracted-time-status {a run that exited with another status fails} -body {
    lofts::extracted::read_time [time_file 1:02.50 124]
} -returnCodes error -match glob -result {extracted: the run of * exited with status 124}

test extracted-time-garbled {a wall time that is no number fails} -body {
    lofts::extracted::read_time [time_file 1:0x.50 0]
} -returnCodes error -match glob -result {extracted: *: cannot read the wall time '1:0x.50'}

test extracted-time-missing {a time file without its wall time fails} -body {
    lofts::extracted::read_time [makeFile "\tUser time (seconds): 60.50\n\tExit status: 0" time.txt]
} -returnCodes error -match glob -result {extracted: * has no line for the wall}

# the solver's counts in the log

set counts_log [join {
    "Total iterations = 886"
    "Transient iterations = 880"
    "Transient analysis time = 0.000967678"
    "Transient timepoints = 442"
    "Accepted timepoints = 410"
    "Rejected timepoints = 32"
    "Circuit Equations = 4"
} \n]

test extracted-counts {the counts of the solver from the log} -body {
    lofts::extracted::read_counts $counts_log jitter.log
} -result {iterations 886 transient_iterations 880 timepoints 442 accepted 410 rejected 32 equations 4}

test extracted-counts-missing {a log without the count of equations fails} -body {
    lofts::extracted::read_counts [join [lrange [split $counts_log \n] 0 end-1] \n] jitter.log
} -returnCodes error -result {extracted: jitter.log has no line 'Circuit Equations'}

test extracted-counts-garbled {a count that is no whole number fails} -body {
    lofts::extracted::read_counts [string map {"= 886" "= 8.86e2"} $counts_log] jitter.log
} -returnCodes error -result {extracted: jitter.log: Total iterations '8.86e2' is not a whole number}

test extracted-deck-counts {the deck prints the counts before the end of its control block} -body {
    set path [makeFile "title\n.control\ntran 1n 10n\n.endc\n.end" deck.sp]
    lofts::extracted::add_counts $path
    lrange [split [lofts::read_text $path deck] \n] 2 4
} -result {{tran 1n 10n} {rusage totiter traniter tranpoints accept rejected equations} .endc}

test extracted-deck-no-control {a deck without its control block fails} -body {
    lofts::extracted::add_counts [makeFile "title\n.end" deck.sp]
} -returnCodes error -match glob -result {extracted: * has 0 lines .endc, not one}

removeDirectory extracted_pex
foreach name {count.spice time.txt deck.sp} {
    removeFile $name
}
