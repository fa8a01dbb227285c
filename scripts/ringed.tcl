lappend auto_path [file normalize tcl]
package require lofts

if {[llength $argv] != 2} {
    puts stderr "ringed: give the instance file and the ring file"
    exit 1
}
lassign $argv instances rings
if {[catch {lofts::ringed_cells $instances $rings .} names]} {
    puts stderr "ringed: $names"
    exit 1
}
puts [join $names \n]
