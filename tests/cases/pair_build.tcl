set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

proc build {root} {
    lappend ::auto_path [file join $root tcl]
    package require lofts
    set folder [file join $root build tests pair]
    file mkdir $folder
    set lofts::mag_path [list [file join $root cells mag]]
    addpath [file join $root cells mag]

    set results {}
    foreach {name unit} {lofts_test_pair_n lofts_nfet_unit lofts_test_pair_p lofts_pfet_unit} {
        dict set results $name [lofts::interdigitated_pair $name [list unit $unit units 2]]
        select top cell
        cd $folder
        save $name
        cd $root
    }
    set handle [open [file join $folder results.txt] w]
    puts $handle $results
    close $handle
}

if {[catch {build $root} message]} {
    puts stderr "pair_build: $message"
    exit 1
}
quit -noprompt
