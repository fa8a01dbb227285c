set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set folder $env(LOFTS_MIM_FOLDER)

proc write {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

if {[catch {
    lappend auto_path [file join $root tcl]
    package require lofts
    set lofts::mag_path [list [file join $root cells mag]]
    addpath [file join $root cells mag]
    set handle [open [file join $folder parameters] r]
    set parameters [read $handle]
    close $handle
    set result [lofts::mim_array mim_test $parameters]
    cd $folder
    save mim_test
    write [file join $folder result] $result
} message]} {
    write [file join $folder error] $message
    exit 1
}
quit -noprompt
