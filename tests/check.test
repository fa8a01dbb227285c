set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require lofts
namespace import tcltest::*

set lofts::mag_path [list [file join $root cells mag] [file join $root tests cases]]

# option errors are raised before Magic is needed

test check-gap-negative {a gap just below zero fails} -body {
    lofts::check_cell check lofts_nswitch lofts_ptap_strip -gap -0.001
} -returnCodes error -result {lofts: gap '-0.001' must be a number not below 0}

test check-gap-garbled {a garbled gap fails} -body {
    lofts::check_cell check lofts_nswitch lofts_ptap_strip -gap 0.3um
} -returnCodes error -result {lofts: gap '0.3um' must be a number not below 0}

test check-option-unknown {an unknown option fails} -body {
    lofts::check_cell check lofts_nswitch lofts_ptap_strip -spacing 0.3
} -returnCodes error -result {lofts: unknown option -spacing}

test check-leaf-missing {a leaf with no layout fails} -body {
    lofts::check_cell check lofts_nokit_unit lofts_ptap_strip
} -returnCodes error -match glob -result {lofts: no layout for cell 'lofts_nokit_unit' in *}

test check-join-unknown {joining a port the leaf lacks fails} -body {
    lofts::check_cell check lofts_nswitch lofts_ptap_strip -join VSUB
} -returnCodes error -result {lofts: lofts_nswitch has no port VSUB to join}

test check-strip-ports {a strip with two ports fails} -body {
    lofts::check_cell check lofts_nswitch two_port_strip
} -returnCodes error -result {lofts: tap strip two_port_strip must have exactly one port}

# built check cells, read back from build/mag

proc built_ports {cell} {
    set path [file join $::root build mag $cell.mag]
    lmap port [lofts::mag_ports $path] {lindex $port 0}
}

test check-built-nfet {the nfet check cell has the leaf's ports with B joined to the tap} -body {
    built_ports lofts_check_nfet_unit
} -result {D G S VSS}

test check-built-pfet {the pfet check cell has the leaf's ports with B joined to the tap} -body {
    built_ports lofts_check_pfet_unit
} -result {D G S VDD}

test check-built-nswitch {the nmos switch check cell keeps every leaf port and adds the tap} -body {
    built_ports lofts_check_nswitch
} -result {A B G GB VSS}

test check-built-pswitch {the pmos switch check cell keeps every leaf port and adds the tap} -body {
    built_ports lofts_check_pswitch
} -result {A B G GB VDD}

test check-built-cmim {the MIM check cell keeps both plates and adds the tap} -body {
    built_ports lofts_check_cmim_unit
} -result {TOP BOT VSS}

test check-built-row {the nfet tap row covers the leaf with its overhang} -body {
    lassign [lofts::mag_bbox [file join $::root cells mag lofts_nfet_unit.mag]] left bottom right top
    lassign [lofts::mag_bbox [file join $::root build mag lofts_check_nfet_unit.mag]] x1 y1 x2 y2
    list [expr {$x1 <= $left - 0.28 + 1e-9}] [expr {$x2 >= $right + 0.28 - 1e-9}] [expr {$y1 < $bottom}]
} -result {1 1 1}

# guard ring parameters, checked before Magic is needed

test ring-width-past {a ring just narrower than a contact with its enclosure fails} -body {
    lofts::guard_ring ring {cell lofts_nswitch width 0.299}
} -returnCodes error -result {lofts: guard ring width '0.299' must be at least 0.3 um, the contact and its enclosure}

test ring-space-negative {a space just below zero fails} -body {
    lofts::guard_ring ring {cell lofts_nswitch space -0.001}
} -returnCodes error -result {lofts: guard ring space '-0.001' must be a number not below 0}

test ring-kind {a kind other than p or n fails} -body {
    lofts::guard_ring ring {cell lofts_nswitch kind nokit}
} -returnCodes error -result {lofts: guard ring kind 'nokit' is not p or n}

test ring-no-cell {a ring without its cell fails} -body {
    lofts::guard_ring ring {kind p}
} -returnCodes error -result {lofts: a guard ring needs the cell it encloses}

test ring-unknown {an unknown parameter fails} -body {
    lofts::guard_ring ring {cell lofts_nswitch gap 1}
} -returnCodes error -result {lofts: unknown guard ring parameter gap}

test ring-missing-cell {a cell with no layout fails} -body {
    lofts::guard_ring ring {cell lofts_nokit_unit}
} -returnCodes error -match glob -result {lofts: no layout for cell 'lofts_nokit_unit' in *}

test ring-built-ports {the ringed switch keeps its ports and adds the ring's} -body {
    built_ports lofts_ring_nswitch
} -result {A B G GB VSS}

test ring-built-size {the ring lies its space and width outside the switch} -body {
    lassign [lofts::mag_bbox [file join $::root cells mag lofts_nswitch.mag]] left bottom right top
    lassign [lofts::mag_bbox [file join $::root build mag lofts_ring_nswitch.mag]] x1 y1 x2 y2
    lmap value [list [expr {$left - $x1}] [expr {$bottom - $y1}] [expr {$x2 - $right}] [expr {$y2 - $top}]] {format %.3f $value}
} -result {0.600 0.600 0.600 0.600}
