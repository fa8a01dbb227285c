lappend auto_path [file join [pwd] tcl]
package require lofts

# run folder, trim code and deck lines of the corner that signoff gives
proc signoff_setup {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set code [lofts::trim_code dac/trim_table.txt $env(SIGNOFF_CORNER)]
    return [list $env(SIGNOFF_DIR) $code [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]]
}

# one DAC bench at the corner that signoff gives, with that corner's trim code
proc run_bench {bench} {
    set deck [file join benches $bench.sp]
    if {![file readable $deck]} {
        error "no deck $deck"
    }
    lassign [signoff_setup] folder code lines
    set run [file join $folder $bench.sp]
    lofts::write_bench_deck $deck $run $lines $code

    lofts::run_ngspice $run $folder $bench.log 1800
    set timing [lofts::bench_timing benches/timing.spice]
    lofts::print_figures [lofts::bench_report $bench $folder $timing]
}

# the static bench finds the charging level, and the noise deck holds the top plates there
proc run_noise {} {
    lassign [signoff_setup] folder code lines
    set run [lofts::write_bench_deck benches/static.sp [file join $folder static.sp] $lines $code]
    set text [lofts::run_ngspice $run $folder static.log 300]
    set level [lofts::plateau_level $text [file join $folder static.log]]

    set run [lofts::write_bench_deck benches/noise.sp [file join $folder noise.sp] [list {*}$lines ".param plateau_level=$level"] $code]
    set text [lofts::run_ngspice $run $folder noise.log 300]
    lofts::print_figures [lofts::noise_figures $text [file join $folder noise.log] $level]
}

if {[catch {
    if {[lindex $argv 0] eq "noise"} {
        run_noise
    } else {
        run_bench [lindex $argv 0]
    }
} message]} {
    puts stderr "bench: $message"
    exit 1
}
