lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require lofts

if {[catch {
    set folder [lindex $argv 0]
    set timing [lofts::bench_timing [file join $folder timing.spice]]
    set from [dict get $timing window_start]
    set to [dict get $timing window_end]
    foreach run {nominal xm1 xm3 xm5} {
        set table [lofts::read_table [file join $folder sensitivity_$run.txt] iout]
        set charge($run) [lofts::integral [dict get $table time] [dict get $table iout] $from $to]
    }
    foreach device {xm1 xm3 xm5} {
        set change [expr {100.0 * ($charge($device) - $charge(nominal)) / $charge(nominal)}]
        puts "[string range $device 1 end]_pct_per_mv = [format %.3f $change]"
    }
} message]} {
    puts stderr "sensitivity: $message"
    exit 1
}
