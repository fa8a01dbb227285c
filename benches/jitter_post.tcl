lappend auto_path [file join [pwd] tcl]
package require lofts

if {[catch {
    set timing [lofts::bench_timing benches/timing.spice]
    set from [dict get $timing window_start]
    set to [dict get $timing window_end]
    foreach run {early nominal late} {
        set table [lofts::read_table [file join $env(SIGNOFF_DIR) jitter_$run.txt] iout]
        set charge($run) [lofts::integral [dict get $table time] [dict get $table iout] $from $to]
    }
    set edge_time [expr {[dict get $timing phase_end] - [dict get $timing edge]}]
    set table [lofts::read_table [file join $env(SIGNOFF_DIR) jitter_nominal.txt] iout]
    set edge_current [lofts::value_at [dict get $table time] [dict get $table iout] $edge_time]
    lofts::print_figures [lofts::edge_figures $charge(early) $charge(nominal) $charge(late) [dict get $timing jitter_shift] $edge_current]
} message]} {
    puts stderr "jitter: $message"
    exit 1
}
