set root [file dirname [file dirname [file normalize [info script]]]]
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
