set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require lofts
namespace import tcltest::*

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set rings [file join $root build tests rings]
file delete -force $rings
file mkdir $rings

# rings are drawn at test time, because no GDS is committed
proc draw {variant} {
    set path [file join $::rings $variant.gds]
    exec $::python [file join $::root tests cases guard_ring_draw.py] $variant $path
    return $path
}

proc ring_check {args} {
    set status [catch {exec $::python [file join $::root checks guard_ring.py] {*}$args 2>@1} output]
    return [list $status $output]
}

test guardring-closed {a closed ring passes} -body {
    ring_check [draw closed]
} -result {0 {guard ring closed: ring_closed}}

test guardring-diffusion-gap {a gap in the tap diffusion fails} -body {
    ring_check [draw diffusion]
} -match glob -result {1 {guard ring open: ring_diffusion: no closed tap diffusion around the devices*}}

test guardring-metal-gap {a gap in the metal strap alone fails} -body {
    ring_check [draw metal]
} -match glob -result {1 {guard ring open: ring_metal: no closed metal strap around the devices*}}

test guardring-none {a cell with no ring fails} -body {
    ring_check [draw none]
} -match glob -result {1 {guard ring open: ring_none: no closed tap diffusion*}}

test guardring-open-first {of two cells the open one is reported when it is read first} -body {
    ring_check [draw metal] [draw closed]
} -match glob -result {1 {guard ring open: ring_metal:*
guard ring closed: ring_closed*}}

test guardring-open-last {of two cells the open one is reported when it is read last} -body {
    ring_check [draw closed] [draw metal]
} -match glob -result {1 {guard ring closed: ring_closed
guard ring open: ring_metal:*}}

test guardring-missing {a missing file fails} -body {
    ring_check [file join $rings no_such_cell.gds]
} -match glob -result {1 {guard ring: *no_such_cell.gds: cannot read GDS*}}

test guardring-garbled {a garbled GDS fails} -setup {
    set path [file join $rings garbled.gds]
    set handle [open $path w]
    puts $handle "not a stream"
    close $handle
} -body {
    ring_check $path
} -match glob -result {1 {guard ring: *garbled.gds: cannot read GDS*}}

test guardring-nothing {a run without files fails} -body {
    ring_check
} -result {1 {guard ring: no GDS given
child process exited abnormally}}

test guardring-mim-closed {a closed ring around a MIM passes} -body {
    ring_check [draw mim]
} -result {0 {guard ring closed: ring_mim}}

test guardring-mim-gap {a gap in the diffusion around a MIM fails} -body {
    ring_check [draw mim_diffusion]
} -match glob -result {1 {guard ring open: ring_mim_diffusion: no closed tap diffusion around the devices*}}

test guardring-mim-none {a MIM with no ring fails} -body {
    ring_check [draw mim_none]
} -match glob -result {1 {guard ring open: ring_mim_none: no closed tap diffusion*}}

# the make target on drawn cells and on declarations from tests/cases, without make's own lines

proc drawn {case cells} {
    set folder build/tests/rings/$case
    file mkdir [file join $::root $folder]
    foreach {variant name} $cells {
        exec $::python [file join $::root tests cases guard_ring_draw.py] $variant [file join $::root $folder $name.gds] $name
    }
    return $folder
}

proc target {folder {instances ringed_instances} {rings ringed_rings}} {
    set status [catch {exec make -s --no-print-directory -C $::root guard-ring PYTHON_EXE=$::python \
        INSTANCES=tests/cases/$instances.tcl RINGS=tests/cases/$rings.tcl GDS=$folder 2>@1} output]
    return [list $status {*}[lsearch -all -inline -not -regexp [split $output \n] {^make|^child process}]]
}

test guardring-other-name {an open ring on an instance of another name than the old patterns fails} -body {
    target [drawn other_name {metal lofts_h3_0 closed lofts_ring_nswitch}]
} -result {1 {guard ring open: lofts_h3_0: no closed metal strap around the devices} {guard ring closed: lofts_ring_nswitch}}

test guardring-other-name-closed {a closed ring on an instance of another name is checked and passes} -body {
    target [drawn other_name_closed {closed lofts_h3_0 closed lofts_ring_nswitch}]
} -result {0 {guard ring closed: lofts_h3_0} {guard ring closed: lofts_ring_nswitch}}

test guardring-listed-missing {a listed ringed cell without its GDS fails} -body {
    target [drawn listed_missing {closed lofts_ring_nswitch}]
} -result {1 {guard ring missing: lofts_h3_0: no lofts_h3_0.gds in build/tests/rings/listed_missing} {guard ring closed: lofts_ring_nswitch}}

test guardring-top-name {a listed GDS whose top cell has another name fails} -setup {
    set folder [drawn top_name {closed ring_closed closed lofts_ring_nswitch}]
    file rename [file join $root $folder ring_closed.gds] [file join $root $folder lofts_h3_0.gds]
} -body {
    target $folder
} -result {1 {guard ring: build/tests/rings/top_name/lofts_h3_0.gds: top cell is ring_closed, not lofts_h3_0} {guard ring closed: lofts_ring_nswitch}}

test guardring-unlisted {a closed ring in a GDS that no declaration lists fails} -body {
    target [drawn unlisted {closed lofts_h3_0 closed lofts_ring_nswitch closed lofts_extra}]
} -result {1 {guard ring closed: lofts_h3_0} {guard ring closed: lofts_ring_nswitch} {guard ring unlisted: lofts_extra: tap diffusion on every side of its devices}}

test guardring-unlisted-gap {an unlisted ring with a gap is still a ring and fails} -body {
    target [drawn unlisted_gap {closed lofts_h3_0 closed lofts_ring_nswitch diffusion lofts_extra}]
} -result {1 {guard ring closed: lofts_h3_0} {guard ring closed: lofts_ring_nswitch} {guard ring unlisted: lofts_extra: tap diffusion on every side of its devices}}

test guardring-unlisted-mim {an unlisted ring around a MIM fails} -body {
    target [drawn unlisted_mim {closed lofts_h3_0 closed lofts_ring_nswitch mim lofts_extra}]
} -result {1 {guard ring closed: lofts_h3_0} {guard ring closed: lofts_ring_nswitch} {guard ring unlisted: lofts_extra: tap diffusion on every side of its devices}}

test guardring-unlisted-three-sides {tap diffusion on three sides is not a ring} -body {
    target [drawn unlisted_three_sides {closed lofts_h3_0 closed lofts_ring_nswitch three_sides lofts_extra}]
} -result {0 {guard ring closed: lofts_h3_0} {guard ring closed: lofts_ring_nswitch} {guard ring none: lofts_extra}}

test guardring-unlisted-garbled {a garbled GDS that no declaration lists fails} -setup {
    set folder [drawn unlisted_garbled {closed lofts_h3_0 closed lofts_ring_nswitch}]
    set handle [open [file join $root $folder lofts_extra.gds] w]
    puts $handle "not a stream"
    close $handle
} -body {
    target $folder
} -match glob -result {1 {guard ring closed: lofts_h3_0} {guard ring closed: lofts_ring_nswitch} {guard ring: build/tests/rings/unlisted_garbled/lofts_extra.gds: cannot read GDS*}}

test guardring-no-folder {a missing GDS folder fails} -body {
    target build/tests/rings/no_such_folder
} -result {1 {guard ring: no folder build/tests/rings/no_such_folder}}

test guardring-nothing-listed {declarations without a ringed cell fail} -body {
    target [drawn nothing_listed {closed lofts_ring_nswitch}] ringed_instances_empty ringed_rings_empty
} -result {1 {guard ring: no ringed cell listed}}

test guardring-rings-missing {a missing ring declaration file fails} -body {
    target [drawn rings_missing {closed lofts_h3_0}] ringed_instances ringed_rings_none
} -result {1 {ringed: lofts: cannot read rings tests/cases/ringed_rings_none.tcl}}

test guardring-rings-garbled {a garbled ring declaration file fails} -body {
    target [drawn rings_garbled {closed lofts_h3_0}] ringed_instances ringed_rings_garbled
} -result {1 {ringed: lofts: tests/cases/ringed_rings_garbled.tcl is not a list of names and values}}

test guardring-rings-no-cell {a ring declaration without its cell fails} -body {
    target [drawn rings_no_cell {closed lofts_h3_0}] ringed_instances ringed_rings_no_cell
} -result {1 {ringed: lofts: ring lofts_ring_nswitch has no cell}}

test guardring-ring-garbled {a garbled ring entry fails} -body {
    target [drawn ring_garbled {closed lofts_h3_0}] ringed_instances ringed_rings_entry_garbled
} -result {1 {ringed: lofts: ring lofts_ring_nswitch is not a list of names and values}}

test guardring-declared-twice {a cell declared as an instance and as a ring fails} -body {
    target [drawn declared_twice {closed lofts_h3_0 closed lofts_ring_nswitch}] ringed_instances ringed_rings_twice
} -result {1 {ringed: lofts: lofts_h3_0 is declared both in tests/cases/ringed_instances.tcl and in tests/cases/ringed_rings_twice.tcl}}

test guardring-instances-garbled {a garbled instance file fails} -body {
    target [drawn instances_garbled {closed lofts_ring_nswitch}] instances_garbled ringed_rings
} -result {1 {ringed: lofts: tests/cases/instances_garbled.tcl is not a list of names and values}}

# the build, after make cells, with what the target printed against what the declarations and build/gds call for

test guardring-build {every declared ringed cell of the build is closed and no other cell holds a ring} -body {
    set declared [lofts::ringed_cells [file join $root cells instances.tcl] [file join $root cells rings.tcl] $root]
    set expected [lmap name $declared {string cat "guard ring closed: " $name}]
    foreach path [lsort [glob -directory [file join $root build gds] *.gds]] {
        set name [file rootname [file tail $path]]
        if {$name ni $declared} {
            lappend expected "guard ring none: $name"
        }
    }
    set status [catch {exec make -s --no-print-directory -C $root guard-ring PYTHON_EXE=$python 2>@1} output]
    set printed [split $output \n]
    set unprinted [lmap line $expected {if {$line in $printed} continue; set line}]
    set unexpected [lmap line $printed {if {$line in $expected} continue; set line}]
    list $status $unprinted $unexpected
} -result {0 {} {}}
