source [file join [file dirname [file dirname [file normalize [info script]]]] dac trim.tcl]

# the charging current source at the end of phase 1, at the two crossings of the timing window
if {[catch {
    set root $lofts::trim::root
    set corners [lofts::trim::read_corners [file join $root [dict get $lofts::trim::inputs limits]]]
    foreach {name temperature} {ss_bcs -40 ff_wcs 125} {
        set inputs [dict replace $lofts::trim::inputs temperature $temperature]
        set folder [file join $root build headroom ${name}_$temperature]
        file delete -force $folder
        file mkdir $folder
        set run [lofts::write_bench_deck [file join $root benches static.sp] [file join $folder static.sp] \
            [lofts::trim::header [lofts::trim::find_corner $corners $name] $inputs] 0]
        set text [lofts::run_ngspice $run $folder static.log 120]
        foreach figure {charge_level source_vsd source_vdsat} {
            if {![regexp -line "^$figure = (\\S+)\$" $text -> $figure]} {
                error "headroom: no $figure in [file join $folder static.log]"
            }
        }
        puts [format "%s %s C: charging level %.3f V, source Vsd %.3f V, Vdsat %.3f V, headroom %.0f mV" \
            $name $temperature $charge_level $source_vsd $source_vdsat [expr {($source_vsd - $source_vdsat) * 1000}]]
    }
} message]} {
    puts stderr $message
    exit 1
}
