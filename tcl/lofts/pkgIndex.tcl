package ifneeded lofts 0.1 [list apply {{dir} {
    source [file join $dir lofts.tcl]
    source [file join $dir check.tcl]
    source [file join $dir pair.tcl]
    source [file join $dir waveform.tcl]
    source [file join $dir pulse.tcl]
    source [file join $dir ngspice.tcl]
    source [file join $dir trim.tcl]
}} $dir]
