lappend auto_path [file join $env(LOFTS_ROOT) tcl]
package require lofts
set lofts::mag_path [list [file join $env(LOFTS_ROOT) cells mag]]
addpath [file join $env(LOFTS_ROOT) cells mag]
cd $env(LOFTS_OUT)

# the cell's name and parameters from the test, the returned dict back to it
if {[catch {
    set handle [open request.txt r]
    lassign [read $handle] name parameters
    close $handle
    set result [lofts::cascode_mirror $name $parameters]
    save $name
    set handle [open result.txt w]
    puts $handle $result
    close $handle
} message]} {
    puts stderr "mirror build: $message"
    exit 1
}
quit -noprompt
