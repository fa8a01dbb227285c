lappend auto_path [file join [pwd] tcl]
package require lofts

if {[catch {
    set timing [lofts::bench_timing benches/timing.spice]
    set table [lofts::read_table [file join $env(SIGNOFF_DIR) pulse.txt] {iout ivdd ivref ivcm}]
    lofts::print_figures [lofts::pulse_figures $table $timing]
} message]} {
    puts stderr "pulse: $message"
    exit 1
}
