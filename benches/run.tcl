lappend auto_path [file join [pwd] tcl]
package require lofts

# one DAC bench at the corner that signoff gives, with that corner's trim code
proc run_bench {bench} {
    global env
    set deck [file join benches $bench.sp]
    if {![file readable $deck]} {
        error "no deck $deck"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set code [lofts::trim_code dac/trim_table.txt $env(SIGNOFF_CORNER)]
    set run [file join $folder $bench.sp]
    lofts::write_bench_deck $deck $run [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"] $code

    lofts::run_ngspice $run $folder $bench.log 1800
    set timing [lofts::bench_timing benches/timing.spice]
    lofts::print_figures [lofts::bench_report $bench $folder $timing]
}

if {[catch {run_bench [lindex $argv 0]} message]} {
    puts stderr "bench: $message"
    exit 1
}
