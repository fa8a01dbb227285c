lappend auto_path [file join [pwd] tcl]
package require lofts

if {[catch {
    set timing [lofts::bench_timing benches/timing.spice]
    set figures [dict create]
    foreach run {early late} {
        set table [lofts::read_table [file join $env(SIGNOFF_DIR) steering_$run.txt] {iout ivdd ivref ivcm}]
        dict set figures peak_ratio_$run [dict get [lofts::pulse_figures $table $timing] peak_ratio]
    }
    lofts::print_figures $figures
} message]} {
    puts stderr "steering: $message"
    exit 1
}
