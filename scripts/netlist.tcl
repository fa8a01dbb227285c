lappend auto_path [file normalize tcl]
package require lofts

set lofts::spice_path [list [file normalize cells/spice]]
file mkdir build/spice
set instances [lofts::read_instances cells/instances.tcl .]
dict for {name entry} $instances {
    set handle [open build/spice/$name.spice w]
    puts -nonewline $handle [lofts::netlist $name $entry]
    close $handle
}
puts "wrote [dict size $instances] netlists"
