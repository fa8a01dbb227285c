set leaves {
    lofts_nfet_unit lofts_pfet_unit lofts_nswitch lofts_pswitch lofts_cmim_unit
    lofts_ptap_strip lofts_ntap_strip
}
set checks {
    {lofts_check_nfet_unit lofts_nfet_unit lofts_ptap_strip -join B}
    {lofts_check_pfet_unit lofts_pfet_unit lofts_ntap_strip -join B}
    {lofts_check_nswitch lofts_nswitch lofts_ptap_strip -gap 0.3}
    {lofts_check_pswitch lofts_pswitch lofts_ntap_strip}
    {lofts_check_cmim_unit lofts_cmim_unit lofts_ptap_strip -gap 0.3}
}

proc stream {name} {
    set path build/gds/$name.gds
    gds write $path
    if {![file exists $path] || [file size $path] == 0} {
        error "no GDS written for $name"
    }
}

proc save_mag {name} {
    select top cell
    set here [pwd]
    cd build/mag
    save $name
    cd $here
}

proc save_built {name} {
    save_mag $name
    stream $name
}

proc build {leaves checks} {
    lappend ::auto_path [file normalize tcl]
    package require lofts

    # a refused entry stops the build before any cell is drawn
    set instances [lofts::read_instances cells/instances.tcl .]
    file mkdir build/mag build/gds
    set lofts::mag_path [list [file normalize cells/mag] [file normalize build/mag]]
    addpath cells/mag
    gds library false

    foreach leaf $leaves {
        load [lofts::find_cell $leaf]
        stream $leaf
    }

    # check cells are saved outside the source tree
    foreach check $checks {
        set name [lindex $check 0]
        lofts::check_cell {*}$check
        save_built $name
    }

    set rings [lofts::read_rings cells/rings.tcl]
    dict for {name parameters} $rings {
        lofts::guard_ring $name $parameters
        save_built $name
    }

    # what each procedure placed is kept for the netlister's unit test
    file mkdir build/placed
    dict for {name entry} $instances {
        set placed [lofts::build_instance $name $entry build/mag]
        set handle [open build/placed/$name.tcl w]
        puts $handle [dict get $placed units]
        close $handle
        save_built $name
    }
    puts "built [llength $leaves] leaf cells, [llength $checks] check cells, [dict size $rings] ringed cells and [dict size $instances] tiled primitives"
}

if {[catch {build $leaves $checks} message]} {
    puts stderr "cells: $message"
    exit 1
}
quit -noprompt
