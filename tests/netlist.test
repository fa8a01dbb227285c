set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require lofts
namespace import tcltest::*

set cases [file join $root tests cases]
set lofts::spice_path [list [file join $root cells spice]]

proc instances {name} {
    lofts::read_instances [file join $::cases $name.tcl] $::cases
}

# the primitive's own subcircuit, after those of its leaves
proc body {text} {
    set lines [split [string trim $text] \n]
    set start [lindex [lsearch -all -glob $lines {.subckt *}] end]
    join [lrange $lines $start end] \n
}

proc tally {text} {
    set counts [dict create]
    foreach line [split $text \n] {
        if {[regexp {^X([A-Za-z0-9]+)_\d+ (.*) (\S+)$} $line -> label nets leaf]} {
            dict incr counts "$label {$nets} $leaf"
        }
    }
    lsort -stride 2 -index 0 $counts
}

# instance file

test netlist-resolve {a count named after a parameter takes its value} -body {
    dict get [instances instances_good] named_pair parameters units
} -result 6

test netlist-comment {comment lines between and inside entries are left out} -body {
    set entries [instances instances_comment]
    list [dict keys $entries] [dict get $entries small_pair parameters]
} -result {small_pair {unit lofts_nfet_unit units 2}}

test netlist-fraction {a count that is not whole fails} -body {
    instances instances_fraction
} -returnCodes error -result {lofts: instance half_pair takes half_units = 2.5, which is not a whole number of units}

test netlist-unknown-name {a count named after a missing parameter fails} -body {
    instances instances_unknown_name
} -returnCodes error -result {lofts: instance other_pair names m9_units, which the parameter file lacks}

test netlist-no-params {an instance file without a parameter file fails} -body {
    instances instances_no_params
} -returnCodes error -match glob -result {lofts: *instances_no_params.tcl names no parameter file}

test netlist-garbled {a garbled instance file fails} -body {
    instances instances_garbled
} -returnCodes error -match glob -result {lofts: *instances_garbled.tcl is not a list of names and values}

test netlist-missing {a missing instance file fails} -body {
    instances instances_none
} -returnCodes error -match glob -result {lofts: cannot read instances *instances_none.tcl}

test netlist-bad-ring {a ring that is neither p nor n fails} -body {
    instances instances_bad_ring
} -returnCodes error -result {lofts: instance small_pair has ring 'deep', not p or n}

test netlist-unknown-key {an unknown key of an instance fails} -body {
    instances instances_unknown_key
} -returnCodes error -result {lofts: instance small_pair has an unknown key spacing}

test netlist-wrong-ring {an nfet pair in an n ring stops the whole file} -body {
    instances instances_nfet_n_ring
} -returnCodes error -result {lofts: instance wrong_pair is refused: lofts_nfet_unit takes ring p, not ring n}

test netlist-odd-pair {a pair of 9 units stops the whole file} -body {
    instances instances_odd_pair
} -returnCodes error -result {lofts: instance odd_pair is refused: pair units '9' must be even, since an odd count cannot be centred in one row}

# entries that the layout procedures refuse, given to the netlister alone

proc refused {name} {
    set handle [open [file join $::cases refused_entries.tcl] r]
    set entries [read $handle]
    close $handle
    dict get $entries $name
}

# the netlister's message, that of the procedure that builds a whole entry, and with -procedure that of the primitive's own
proc refusals {name args} {
    set entry [refused $name]
    set result {}
    lappend result [expr {[catch {lofts::netlist $name $entry} message] ? $message : "written"}]
    lappend result [expr {[catch {lofts::build_instance $name $entry [file join $::root build tests]} message] ? $message : "built"}]
    if {$args eq "-procedure"} {
        set procedure lofts::[dict get $entry primitive]
        lappend result [expr {[catch {$procedure $name [dict get $entry parameters]} message] ? $message : "built"}]
    }
    return $result
}

test netlist-refused-nfet-ring {an nfet pair in an n ring is refused} -body {
    refusals pair_nfet_n_ring
} -result [lrepeat 2 {lofts: lofts_nfet_unit takes ring p, not ring n}]

test netlist-refused-pfet-ring {a pfet pair in a p ring is refused} -body {
    refusals pair_pfet_p_ring
} -result [lrepeat 2 {lofts: lofts_pfet_unit takes ring n, not ring p}]

test netlist-refused-mirror-ring {an nfet mirror in an n ring is refused} -body {
    refusals mirror_n_ring
} -result [lrepeat 2 {lofts: lofts_nfet_unit takes ring p, not ring n}]

test netlist-refused-mim-ring {a MIM array in an n ring is refused} -body {
    refusals mim_n_ring
} -result [lrepeat 2 {lofts: lofts_cmim_unit takes ring p, not ring n}]

test netlist-refused-mim-uncentred {a MIM array that cannot be centred is refused} -body {
    refusals mim_uncentred -procedure
} -result [lrepeat 3 {lofts: A with an odd unit count cannot be centred in 2 rows of 2, which needs an odd number of both}]

test netlist-refused-three-branches {a mirror of three branches is refused} -body {
    refusals mirror_three_branches -procedure
} -result [lrepeat 3 {lofts: a mirror takes at most two branches, not 3}]

test netlist-refused-twelve-nets {a MIM array of twelve bottom plate nets is refused} -body {
    refusals mim_twelve_nets -procedure
} -result [lrepeat 3 {lofts: 12 bottom plate nets with VSS need more than the 11 tracks of a row}]

test netlist-refused-odd-mirror {odd counts in a mirror of 2 rows of 4 are refused} -body {
    refusals mirror_odd_two_by_four -procedure
} -result [lrepeat 3 {lofts: M2, M1P with an odd unit count cannot be centred in 2 rows of 4, which needs an odd number of both}]

test netlist-refused-pfet-mirror {a pfet mirror is refused} -body {
    refusals mirror_pfet -procedure
} -result [lrepeat 3 {lofts: unknown mirror unit 'lofts_pfet_unit', not lofts_nfet_unit}]

test netlist-refused-mim-split {a MIM array whose dummies split the top plates is refused} -body {
    refusals mim_split -procedure
} -result [lrepeat 3 {lofts: dummies split the units of 1 rows of 5, whose top plates join only edge to edge}]

test netlist-refused-odd-pair {a pair of 9 units is refused} -body {
    refusals pair_odd -procedure
} -result [lrepeat 3 {lofts: pair units '9' must be even, since an odd count cannot be centred in one row}]

test netlist-refused-missing {an entry that the case file lacks fails} -body {
    refused no_such_entry
} -returnCodes error -result {key "no_such_entry" not known in dictionary}

test netlist-no-ring {an entry without its ring fails} -body {
    lofts::netlist small_pair {primitive interdigitated_pair parameters {unit lofts_nfet_unit units 2}}
} -returnCodes error -result {lofts: instance small_pair has no ring}

test netlist-entry-garbled {an entry that is not in pairs fails} -body {
    lofts::netlist small_pair {primitive interdigitated_pair ring}
} -returnCodes error -result {lofts: instance small_pair is not a list of names and values}

# subcircuits, hand-worked

test netlist-pair {a pair of two units each with its end dummies} -body {
    body [lofts::netlist small_pair [dict get [instances instances_good] small_pair]]
} -result {.subckt small_pair DA DB G S VSS
XA_1 DA G S VSS lofts_nfet_unit
XA_2 DA G S VSS lofts_nfet_unit
XB_1 DB G S VSS lofts_nfet_unit
XB_2 DB G S VSS lofts_nfet_unit
Xdummy_1 VSS VSS VSS VSS lofts_nfet_unit
Xdummy_2 VSS VSS VSS VSS lofts_nfet_unit
.ends}

test netlist-pair-leaf {the leaf's own subcircuit comes first} -body {
    set text [lofts::netlist named_pair [dict get [instances instances_good] named_pair]]
    lrange [split $text \n] 1 2
} -result {{.subckt lofts_pfet_unit D G S B} {XM D G S B sg13_lv_pmos w=2u l=2u ng=1}}

test netlist-pfet-pair {a pfet pair takes VDD as its bulk and ring} -body {
    tally [lofts::netlist named_pair [dict get [instances instances_good] named_pair]]
} -result {{A {DA G S VDD} lofts_pfet_unit} 6 {B {DB G S VDD} lofts_pfet_unit} 6 {dummy {VDD VDD VDD VDD} lofts_pfet_unit} 2}

test netlist-mirror {a mirror with one branch, its spare cells and dummy columns} -body {
    set entry {primitive cascode_mirror ring p parameters {
        unit lofts_nfet_unit rows 1 columns 5 cascode_rows 1 cascode_columns 4
        reference {mirror 2 cascode 2} branches {P {mirror 1 cascode 2 output 2}}}}
    set text [lofts::netlist small_mirror $entry]
    list [lindex [split $text \n] [lsearch [split $text \n] {.subckt small_mirror*}]] [tally $text]
} -result {{.subckt small_mirror IREF MIRROR VSS TOPP A1P DRAINP} {{M1P {A1P MIRROR VSS VSS} lofts_nfet_unit} 1 {M2 {MIRROR MIRROR VSS VSS} lofts_nfet_unit} 2 {M3P {TOPP IREF A1P VSS} lofts_nfet_unit} 2 {M4 {IREF IREF MIRROR VSS} lofts_nfet_unit} 2 {M5P {DRAINP A1P VSS VSS} lofts_nfet_unit} 2 {dummy {VSS VSS VSS VSS} lofts_nfet_unit} 4}}

test netlist-mirror-no-output {a branch without output devices has no DRAIN port} -body {
    set entry {primitive cascode_mirror ring p parameters {
        unit lofts_nfet_unit rows 1 columns 4 cascode_rows 1 cascode_columns 4
        reference {mirror 2 cascode 2} branches {P {mirror 2 cascode 2 output 0}}}}
    lsearch -inline [split [lofts::netlist small_mirror $entry] \n] {.subckt small_mirror*}
} -result {.subckt small_mirror IREF MIRROR VSS TOPP A1P}

test netlist-mirror-overfull {a mirror whose units overflow its grid fails} -body {
    set entry {primitive cascode_mirror ring p parameters {
        unit lofts_nfet_unit rows 1 columns 3 cascode_rows 1 cascode_columns 4
        reference {mirror 2 cascode 2} branches {P {mirror 2 cascode 2 output 0}}}}
    lofts::netlist small_mirror $entry
} -returnCodes error -result {lofts: 4 units do not fit in 1 rows of 3}

test netlist-mirror-branch-name {a branch name that is not a word of letters fails} -body {
    set entry {primitive cascode_mirror ring p parameters {
        unit lofts_nfet_unit rows 1 columns 4 cascode_rows 1 cascode_columns 4
        reference {mirror 2 cascode 2} branches {P_1 {mirror 2 cascode 2 output 0}}}}
    lofts::netlist small_mirror $entry
} -returnCodes error -result {lofts: branch name 'P_1' is not one word of letters}

test netlist-mim {a 2 by 2 array has a ring of twelve dummies} -body {
    set entry {primitive mim_array ring p parameters {unit lofts_cmim_unit rows 2 columns 2 groups {BOT 4}}}
    set text [lofts::netlist small_array $entry]
    list [lsearch -inline [split $text \n] {.subckt small_array*}] [tally $text]
} -result {{.subckt small_array TOP BOT VSS} {{BOT {TOP BOT} lofts_cmim_unit} 4 {dummy {VSS VSS} lofts_cmim_unit} 12}}

test netlist-mim-spare {spare inner cells of an array are dummies too} -body {
    set entry {primitive mim_array ring p parameters {unit lofts_cmim_unit rows 3 columns 3 groups {VSS 6 TRIM 1}}}
    tally [lofts::netlist small_array $entry]
} -result {{TRIM {TOP TRIM} lofts_cmim_unit} 1 {VSS {TOP VSS} lofts_cmim_unit} 6 {dummy {VSS VSS} lofts_cmim_unit} 18}

test netlist-mim-top-group {a group on TOP fails} -body {
    set entry {primitive mim_array ring p parameters {unit lofts_cmim_unit rows 2 columns 2 groups {TOP 4}}}
    lofts::netlist small_array $entry
} -returnCodes error -result {lofts: a group cannot be named TOP}

test netlist-zero {a zero unit count fails} -body {
    set entry {primitive interdigitated_pair ring p parameters {unit lofts_nfet_unit units 0}}
    lofts::netlist small_pair $entry
} -returnCodes error -result {lofts: pair units '0' must be a whole number above 0}

test netlist-unknown-unit {an unknown unit fails} -body {
    set entry {primitive interdigitated_pair ring p parameters {unit lofts_nokit_unit units 2}}
    lofts::netlist small_pair $entry
} -returnCodes error -result {lofts: unknown pair unit 'lofts_nokit_unit', not lofts_nfet_unit or lofts_pfet_unit}

test netlist-unknown-primitive {an unknown primitive fails} -body {
    lofts::netlist small {primitive spiral ring p parameters {}}
} -returnCodes error -result {lofts: instance small has an unknown primitive 'spiral'}

test netlist-leaf-missing {a leaf without a schematic fails} -body {
    lofts::leaf_subckt lofts_nokit_unit
} -returnCodes error -match glob -result {lofts: no schematic for cell 'lofts_nokit_unit' in *}

# what the layout procedures placed, against the netlister, on every instance that make built

proc leaf_ports {leaf} {
    lrange [lindex [split [lofts::leaf_subckt $leaf] \n] 0] 2 end
}

proc netlister_devices {name entry} {
    set devices {}
    foreach line [split [lofts::netlist $name $entry] \n] {
        if {[regexp {^X([A-Za-z0-9]+)_\d+ (.*) (\S+)$} $line -> label nets leaf]} {
            lappend devices [list $label $nets]
        }
    }
    lsort $devices
}

proc placed_devices {name entry} {
    set path [file join $::root build placed $name.tcl]
    if {![file readable $path]} {
        error "no placement of $name in build/placed, run make first"
    }
    set handle [open $path r]
    set units [read $handle]
    close $handle
    set devices {}
    foreach unit $units {
        lassign $unit device x y terminals
        lappend devices [list $device [lmap port [leaf_ports [dict get $entry parameters unit]] {dict get $terminals $port}]]
    }
    lsort $devices
}

set built [lofts::read_instances [file join $root cells instances.tcl] $root]
dict for {name entry} $built {
    test netlist-placed-$name "the units placed in $name equal the netlister's devices" -body {
        expr {[placed_devices $name $entry] eq [netlister_devices $name $entry] ? "equal" : "differ"}
    } -result equal
}

test netlist-leading-zero {a count with a leading zero fails rather than reading as octal} -body {
    set entry {primitive interdigitated_pair ring p parameters {unit lofts_nfet_unit units 010}}
    lofts::netlist small_pair $entry
} -returnCodes error -result {lofts: pair units '010' must be a whole number above 0}

test netlist-padded {a padded count fails} -body {
    set entry {primitive interdigitated_pair ring p parameters {unit lofts_nfet_unit units { 2}}}
    lofts::netlist small_pair $entry
} -returnCodes error -result {lofts: pair units ' 2' must be a whole number above 0}

test netlist-reference-key {an unknown key of the mirror's reference fails} -body {
    set entry {primitive cascode_mirror ring p parameters {
        unit lofts_nfet_unit rows 1 columns 4 cascode_rows 1 cascode_columns 4
        reference {mirror 2 cascode 2 output 2} branches {P {mirror 2 cascode 2 output 0}}}}
    lofts::netlist small_mirror $entry
} -returnCodes error -result {lofts: reference has an unknown count output}

test netlist-branch-missing {a branch without its output count fails} -body {
    set entry {primitive cascode_mirror ring p parameters {
        unit lofts_nfet_unit rows 1 columns 4 cascode_rows 1 cascode_columns 4
        reference {mirror 2 cascode 2} branches {P {mirror 2 cascode 2}}}}
    lofts::netlist small_mirror $entry
} -returnCodes error -result {lofts: branch P needs the output count}
