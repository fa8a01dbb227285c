lappend auto_path [file join [pwd] tcl]
package require lofts

if {[catch {
    set timing [lofts::bench_timing benches/timing.spice]
    foreach run {early late} {
        set table [lofts::read_table [file join $env(SIGNOFF_DIR) steering_$run.txt] {iout ivdd ivref ivcm}]
        set figures [lofts::pulse_figures $table $timing]
        puts "peak_ratio_$run = [format %.6g [dict get $figures peak_ratio]]"
    }
} message]} {
    puts stderr "steering: $message"
    exit 1
}
