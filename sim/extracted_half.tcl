source [file join [file dirname [file dirname [file normalize [info script]]]] dac trim.tcl]

namespace eval lofts::extracted {
    variable root $lofts::trim::root
    variable pex build/signoff/lofts/netlists
    variable schematic dac/ssi_dac.spice
    variable models {sg13_lv_nmos mos sg13_lv_pmos mos cap_cmim mim}

    # each extracted cell with its ports, the DAC devices that it replaces and its instances, by
    # their path in the DAC, the top cell or half P (xp) or half N (xn). The capacitor array and
    # the decoupling hold the very devices they replace, which the deck step checks.
    variable substitutions {
        lofts_mim_dac {
            ports {TOP VSS BOTTOM0 BOTTOM1 BOTTOM2 BOTTOM3}
            same 1
            removed {xp {XC XT0 XT1 XT2 XT3}}
            instances {{xp XCAPACITOR {TOP VSS BOTTOM0 BOTTOM1 BOTTOM2 BOTTOM3}}}
        }
        lofts_mim_decouple {
            ports {TOP VSS}
            same 1
            removed {{} {XDC XDM}}
            instances {{{} XDECOUPLE_IREF {IREF VSS}} {{} XDECOUPLE_MIRROR {MIRROR VSS}}}
        }
        lofts_mirror_dac {
            ports {IREF MIRROR VSS TOPP A1P DRAINP TOPN A1N DRAINN}
            same 0
            removed {{} {XM4 XM2 XM2S} xp {XM3 XM1 XM1S XM5} xn {XM3 XM1 XM1S XM5}}
            instances {{{} XMIRROR {IREF MIRROR VSS TOPP A1P DRAINP TOPN A1N DRAINN}}}
            ports_added {xp {A1 A1P OUTPUT_STACK DRAINP} xn {A1 A1N OUTPUT_STACK DRAINN}}
        }
    }

    # the tiled mirror puts M2 and M1 in parallel where the DAC stacks them two high, and ties the
    # gates of M3 to IREF where the DAC drives them from BOOST, so its run is a run time alone
    variable runs {
        schematic {}
        extracted {lofts_mim_dac lofts_mim_decouple}
        mirror {lofts_mim_dac lofts_mim_decouple lofts_mirror_dac}
    }
}

# lines of one subcircuit of a netlist, from .subckt to .ends
proc lofts::extracted::block {lines name} {
    set first [lsearch -regexp $lines "^\\.subckt\\s+$name\\s"]
    if {$first < 0} {
        error "extracted: no subcircuit $name"
    }
    set last [lsearch -start $first -regexp $lines {^\.ends}]
    if {$last < 0} {
        error "extracted: subcircuit $name has no .ends"
    }
    foreach line [lrange $lines $first $last] {
        if {[string index $line 0] eq "+"} {
            error "extracted: subcircuit $name has a continuation line, which is not read"
        }
    }
    list $first $last
}

# a value of a device or instance line, a number or a braced expression of parameters
proc lofts::extracted::evaluate {text params} {
    if {![regexp {^\{(.*)\}$} $text -> body]} {
        return [lofts::spice_number $text]
    }
    set expression ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[^A-Za-z_]+} $body] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $params $token]} {
                error "extracted: no parameter $token in '$text'"
            }
            set token [dict get $params $token]
        }
        append expression $token
    }
    if {![regexp {^[-+*/(). 0-9eE]+$} $expression] || [catch {expr $expression} value]} {
        error "extracted: cannot evaluate '$text'"
    }
    return $value
}

# one device of the kit, as {name model nets params}; a line of any other kind fails
proc lofts::extracted::device {line} {
    variable models
    set words [regexp -all -inline {\S+} $line]
    set index [lsearch -regexp $words {=}]
    if {$index < 0} {
        set index [llength $words]
    }
    set model [lindex $words $index-1]
    if {[string toupper [string index $line 0]] ne "X" || ![dict exists $models $model] || $index < 3} {
        error "extracted: '$line' is no device of the kit"
    }
    set nets [lrange $words 1 $index-2]
    if {[llength $nets] != [dict get {mos 4 mim 2} [dict get $models $model]]} {
        error "extracted: '$line' gives $model [llength $nets] nets"
    }
    set params [dict create]
    foreach item [lrange $words $index end] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $item -> key value]} {
            error "extracted: cannot read '$item' in '$line'"
        }
        dict set params $key $value
    }
    list [lindex $words 0] $model $nets $params
}

# a device by model, size and nets, with the drain and source of a transistor in either order
proc lofts::extracted::device_key {model nets w l} {
    set size [format "%.4gx%.4g" [expr {$w * 1e6}] [expr {$l * 1e6}]]
    if {$model eq "cap_cmim"} {
        return [list $model $size {*}$nets]
    }
    lassign $nets drain gate source bulk
    list $model $size gate $gate bulk $bulk {*}[lsort [list $drain $source]]
}

# an unused unit, every terminal on one net, or a transistor with its gate and one side on the bulk
proc lofts::extracted::dummy {model nets} {
    if {[llength [lsort -unique $nets]] == 1} {
        return 1
    }
    if {$model eq "cap_cmim"} {
        return 0
    }
    lassign $nets drain gate source bulk
    expr {$gate eq $bulk && ($drain eq $bulk || $source eq $bulk)}
}

# ports and devices of an extracted cell, and its count of wiring capacitors
proc lofts::extracted::read_pex {path cell ports} {
    set lines [split [lofts::read_text $path "extracted netlist"] \n]
    lassign [block $lines $cell] first last
    set found [lrange [regexp -all -inline {\S+} [lindex $lines $first]] 2 end]
    if {$found ne $ports} {
        error "extracted: $path gives $cell the ports '$found', not '$ports'"
    }
    set devices {}
    set wiring 0
    foreach line [lrange $lines $first+1 $last-1] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        switch -- [string toupper [string index $line 0]] {
            X { lappend devices [device $line] }
            C {
                if {[llength $line] != 4} {
                    error "extracted: $path: cannot read '$line'"
                }
                incr wiring
            }
            default { error "extracted: $path: cannot read '$line'" }
        }
    }
    if {[llength $devices] == 0} {
        error "extracted: $path holds no device in $cell"
    }
    list $devices $wiring
}

# a net of a circuit by its path, named as in the top cell: a port of a half by the net of its
# instance, an inner net as path.net
proc lofts::extracted::top_net {net path hierarchy} {
    if {$path eq ""} {
        return $net
    }
    set map [dict get $hierarchy $path]
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    return $path.$net
}

# units of the DAC by device key, each line with its m, or of an extracted cell at each instance
proc lofts::extracted::schematic_units {devices params hierarchy} {
    set units [dict create]
    foreach {path line} $devices {
        lassign [device $line] name model nets values
        set scope [dict merge $params [dict get $hierarchy params:$path]]
        set count [expr {[dict exists $values m] ? [evaluate [dict get $values m] $scope] : 1}]
        if {$count != round($count) || $count < 1} {
            error "extracted: $name has m = $count, which is not a whole number of units"
        }
        set nets [lmap net $nets {top_net $net $path $hierarchy}]
        set key [device_key $model $nets [evaluate [dict get $values w] $scope] [evaluate [dict get $values l] $scope]]
        dict incr units $key [expr {int(round($count))}]
    }
    return $units
}

proc lofts::extracted::layout_units {cell devices ports instances hierarchy} {
    set units [dict create]
    foreach instance $instances {
        lassign $instance path name nets
        set map [dict create]
        foreach port $ports net $nets {
            dict set map $port [top_net $net $path $hierarchy]
        }
        foreach item $devices {
            lassign $item - model pins values
            if {[dummy $model $pins]} continue
            set pins [lmap pin $pins {expr {[dict exists $map $pin] ? [dict get $map $pin] : "$cell.$pin"}}]
            dict incr units [device_key $model $pins [evaluate [dict get $values w] {}] [evaluate [dict get $values l] {}]]
        }
    }
    return $units
}

# units that the two sides do not hold alike, as lines of words
proc lofts::extracted::differences {schematic layout} {
    set lines {}
    foreach key [lsort -unique [concat [dict keys $schematic] [dict keys $layout]]] {
        set wanted [expr {[dict exists $schematic $key] ? [dict get $schematic $key] : 0}]
        set found [expr {[dict exists $layout $key] ? [dict get $layout $key] : 0}]
        if {$wanted != $found} {
            lappend lines "$key: $found on the layout, $wanted in the schematic"
        }
    }
    return $lines
}

# port of each half to its net, and the parameters of each half, from the instance lines of the top cell
proc lofts::extracted::hierarchy {lines params} {
    lassign [block $lines ssi_dac_half] first
    set header [regexp -all -inline {\S+} [lindex $lines $first]]
    set ports [lsearch -all -inline -not -regexp [lrange $header 2 end] {=}]
    set defaults [dict create]
    foreach item [lsearch -all -inline -regexp $header {=}] {
        regexp {^([^=]+)=(.+)$} $item -> key value
        dict set defaults $key [evaluate $value $params]
    }
    set hierarchy [dict create params: {}]
    lassign [block $lines ssi_dac] first last
    foreach half {XP XN} {
        set index [lsearch -regexp [lrange $lines $first $last] "^$half\\s"]
        if {$index < 0} {
            error "extracted: the DAC has no half $half"
        }
        set words [regexp -all -inline {\S+} [lindex $lines $first+$index]]
        set nets [lrange [lsearch -all -inline -not -regexp [lrange $words 1 end] {=}] 0 end-1]
        if {[llength $nets] != [llength $ports]} {
            error "extracted: $half gives [llength $nets] nets to the [llength $ports] ports of ssi_dac_half"
        }
        set path [string tolower $half]
        set map [dict create]
        foreach port $ports net $nets {
            dict set map $port $net
        }
        dict set hierarchy $path $map
        set values $defaults
        foreach item [lsearch -all -inline -regexp $words {=}] {
            regexp {^([^=]+)=(.+)$} $item -> key value
            dict set values $key [evaluate $value $params]
        }
        dict set hierarchy params:$path $values
    }
    return $hierarchy
}

# the devices of a block by name, each exactly once, which are taken out of its lines
proc lofts::extracted::take {lines names what} {
    set devices {}
    foreach name $names {
        set indices [lsearch -all -regexp $lines "^$name\\s"]
        if {[llength $indices] != 1} {
            error "extracted: $what holds [llength $indices] devices named $name, not one"
        }
        lappend devices [lindex $lines [lindex $indices 0]]
        set lines [lreplace $lines [lindex $indices 0] [lindex $indices 0]]
    }
    list $lines $devices
}

# the DAC netlist with the cells of a run in place of the devices they hold, and the checks of
# each cell against those devices
proc lofts::extracted::netlist {lines params cells pex} {
    variable substitutions
    set hierarchy [hierarchy $lines $params]
    lassign [block $lines ssi_dac_half] half_first half_last
    lassign [block $lines ssi_dac] top_first top_last
    set bodies [dict create \
        {} [lrange $lines $top_first+1 $top_last-1] \
        xp [lrange $lines $half_first+1 $half_last-1] \
        xn [lrange $lines $half_first+1 $half_last-1]]
    set touched {}
    set notes {}

    # the inner nets of a half that a cell brings out are named by their new nets
    set added [dict create]
    foreach cell $cells {
        set entry [dict get $substitutions $cell]
        if {![dict exists $entry ports_added]} continue
        dict for {path pairs} [dict get $entry ports_added] {
            dict set added $path $pairs
            dict set hierarchy $path [dict merge [dict get $hierarchy $path] $pairs]
        }
    }

    foreach cell $cells {
        set entry [dict get $substitutions $cell]
        set ports [dict get $entry ports]
        lassign [read_pex [file join $pex $cell.spice] $cell $ports] devices wiring
        set removed {}
        dict for {path names} [dict get $entry removed] {
            lassign [take [dict get $bodies $path] $names [expr {$path eq "" ? "ssi_dac" : $path}]] body taken
            dict set bodies $path $body
            foreach line $taken {
                lappend removed $path $line
            }
            lappend touched $path
        }
        foreach instance [dict get $entry instances] {
            lassign $instance path name nets
            dict set bodies $path [list {*}[dict get $bodies $path] "$name [join $nets] $cell"]
            lappend touched $path
        }

        set differences [differences [schematic_units $removed $params $hierarchy] \
            [layout_units $cell $devices $ports [dict get $entry instances] $hierarchy]]
        if {[dict get $entry same] && [llength $differences] > 0} {
            error "extracted: $cell does not hold the devices it replaces: [join $differences {; }]"
        }
        lappend notes [list $cell [llength $devices] $wiring $differences]
    }

    # each half that a cell touches becomes a subcircuit of its own, with the ports that the cells add
    set top [dict get $bodies {}]
    set halves {}
    foreach path {xp xn} {
        if {$path ni $touched} continue
        set name ssi_dac_half_[string index $path 1]
        set header [regexp -all -inline {\S+} [lindex $lines $half_first]]
        set ports [lsearch -all -inline -not -regexp [lrange $header 2 end] {=}]
        set defaults [lsearch -all -inline -regexp $header {=}]
        set nets {}
        if {[dict exists $added $path]} {
            foreach {port net} [dict get $added $path] {
                lappend ports $port
                lappend nets $net
            }
        }
        lappend halves ".subckt $name [join [concat $ports $defaults]]" {*}[dict get $bodies $path] .ends ""
        set index [lsearch -regexp $top "^[string toupper $path]\\s"]
        set words [regexp -all -inline {\S+} [lindex $top $index]]
        set cell [lsearch -exact $words ssi_dac_half]
        lset top $index [join [concat [lrange $words 0 $cell-1] $nets $name [lrange $words $cell+1 end]]]
    }

    set text [concat \
        [lrange $lines 0 $half_last] "" $halves \
        [lrange $lines $half_last+1 $top_first] $top [lrange $lines $top_last end]]
    list $text $notes
}

# the bench at one corner and temperature, written for each run into a folder of its own
proc lofts::extracted::write_decks {corner_name temperature folder} {
    variable root
    variable pex
    variable schematic
    variable runs
    variable substitutions
    set corners [lofts::trim::read_corners [file join $root [dict get $lofts::trim::inputs limits]]]
    set corner [lofts::trim::find_corner $corners $corner_name]
    if {![lofts::finite_number $temperature]} {
        error "extracted: the temperature '$temperature' is not a number"
    }
    set inputs [dict replace $lofts::trim::inputs temperature $temperature]
    set code [lofts::trim_code [file join $root dac trim_table.txt] $corner_name]
    set params [lofts::read_params [file join $root dac ssi_dac_params.spice]]
    set source [file join $root $schematic]
    set lines [split [lofts::read_text $source schematic] \n]
    set pex_folder [file join $root $pex]
    foreach cell [dict keys $substitutions] {
        if {![file readable [file join $pex_folder $cell.spice]]} {
            error "extracted: no extracted netlist [file join $pex_folder $cell.spice], run make cells and signoff run signoff/lofts.toml first"
        }
    }

    # the kit's setup, with one thread for each run
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set init [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit]
    set init_text "[lofts::read_text $init "ngspice setup of the kit"]\nset num_threads=1\n"

    set lines [lmap line $lines {
        if {[regexp {^\.include\s+(\S+)$} $line -> name] && [file pathtype $name] eq "relative"} {
            set line ".include [file join [file dirname $source] $name]"
        }
        set line
    }]
    dict for {run cells} $runs {
        set run_folder [file join $folder $run]
        file mkdir $run_folder
        lassign [netlist $lines $params $cells $pex_folder] text notes
        foreach cell $cells {
            file copy -force [file join $pex_folder $cell.spice] $run_folder
        }
        set includes [lmap cell $cells {list .include $cell.spice}]
        set handle [open [file join $run_folder ssi_dac.spice] w]
        puts $handle [join [concat [list "* $schematic with [expr {$cells eq "" ? "no extracted cell" : [join $cells {, }]}], written by sim/extracted_half.tcl"] $includes $text] \n]
        close $handle
        set handle [open [file join $run_folder notes.txt] w]
        puts $handle $notes
        close $handle

        set header [lreplace [lofts::trim::header $corner $inputs] end end ".include [file join [file normalize $run_folder] ssi_dac.spice]"]
        set deck [lofts::write_bench_deck [file join $root benches jitter.sp] [file join $run_folder jitter.sp] $header $code]
        add_counts $deck
        set handle [open [file join $run_folder .spiceinit] w]
        puts -nonewline $handle $init_text
        close $handle
    }
    set handle [open [file join $folder conditions.txt] w]
    puts $handle [list corner $corner_name temperature $temperature code $code runs [dict keys $runs]]
    close $handle
    lmap run [dict keys $runs] {file join $folder $run}
}

# the solver's counts over the three runs, which ngspice prints at the end of the control block
proc lofts::extracted::add_counts {deck} {
    set lines [split [lofts::read_text $deck deck] \n]
    set ends [lsearch -all $lines .endc]
    if {[llength $ends] != 1} {
        error "extracted: $deck has [llength $ends] lines .endc, not one"
    }
    set handle [open $deck w]
    puts $handle [join [linsert $lines [lindex $ends 0] "rusage totiter traniter tranpoints accept rejected equations"] \n]
    close $handle
}

proc lofts::extracted::read_counts {text path} {
    set counts [dict create]
    foreach {key label} {
        iterations {Total iterations}
        transient_iterations {Transient iterations}
        timepoints {Transient timepoints}
        accepted {Accepted timepoints}
        rejected {Rejected timepoints}
        equations {Circuit Equations}
    } {
        if {![regexp -line "^$label = (\\S+)\\s*\$" $text -> value]} {
            error "extracted: $path has no line '$label'"
        }
        if {![regexp {^[0-9]+$} $value]} {
            error "extracted: $path: $label '$value' is not a whole number"
        }
        dict set counts $key $value
    }
    return $counts
}

# devices that ngspice builds from a netlist, each instance of a subcircuit expanded from ssi_dac
proc lofts::extracted::count_devices {path} {
    variable models
    set subcircuits [dict create]
    set pending [list $path]
    while {[llength $pending] > 0} {
        set pending [lassign $pending file]
        set current ""
        foreach line [split [lofts::read_text $file netlist] \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} continue
            set words [regexp -all -inline {\S+} $line]
            switch -regexp -- [string tolower [lindex $words 0]] {
                {^\.include$} {
                    set name [lindex $words 1]
                    lappend pending [expr {[file pathtype $name] eq "relative" ? [file join [file dirname $file] $name] : $name}]
                }
                {^\.subckt$} {
                    set current [lindex $words 1]
                    dict set subcircuits $current {}
                }
                {^\.ends$} { set current "" }
                {^\.param$} {}
                {^[xcr]} {
                    if {$current eq ""} {
                        error "extracted: $file: '$line' stands outside a subcircuit"
                    }
                    dict lappend subcircuits $current $words
                }
                default { error "extracted: $file: cannot read '$line'" }
            }
        }
    }
    if {![dict exists $subcircuits ssi_dac]} {
        error "extracted: $path has no subcircuit ssi_dac"
    }
    set counts [dict create mos 0 mim 0 wiring 0 resistor 0]
    set stack [list ssi_dac]
    while {[llength $stack] > 0} {
        set stack [lassign $stack name]
        foreach words [dict get $subcircuits $name] {
            switch -- [string tolower [string index [lindex $words 0] 0]] {
                c { dict incr counts wiring }
                r { dict incr counts resistor }
                x {
                    set cell [lindex [lsearch -all -inline -not -regexp $words {=}] end]
                    if {[dict exists $models $cell]} {
                        dict incr counts [dict get $models $cell]
                    } elseif {[dict exists $subcircuits $cell]} {
                        lappend stack $cell
                    } else {
                        error "extracted: $path: no subcircuit $cell for [lindex $words 0]"
                    }
                }
            }
        }
    }
    return $counts
}

# wall and processor time of one run from the output of /usr/bin/time -v, which must have exited 0
proc lofts::extracted::read_time {path} {
    set text [lofts::read_text $path "time of the run"]
    foreach {key pattern} {
        wall {Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (\S+)}
        user {User time \(seconds\): (\S+)}
        system {System time \(seconds\): (\S+)}
        memory {Maximum resident set size \(kbytes\): (\S+)}
        status {Exit status: (\S+)}
    } {
        if {![regexp -line "^\\s*$pattern\\s*\$" $text -> value($key)]} {
            error "extracted: $path has no line for the $key"
        }
    }
    if {$value(status) ne "0"} {
        error "extracted: the run of $path exited with status $value(status)"
    }
    set seconds 0.0
    foreach part [split $value(wall) :] {
        if {![lofts::finite_number $part]} {
            error "extracted: $path: cannot read the wall time '$value(wall)'"
        }
        set seconds [expr {$seconds * 60 + $part}]
    }
    foreach key {user system memory} {
        if {![lofts::finite_number $value($key)]} {
            error "extracted: $path: the $key '$value($key)' is not a number"
        }
    }
    dict create wall $seconds processor [expr {$value(user) + $value(system)}] memory_mb [expr {$value(memory) / 1024.0}]
}

# figures, devices and times of every run, against those of the schematic
proc lofts::extracted::report {folder} {
    variable root
    set conditions [lofts::read_text [file join $folder conditions.txt] conditions]
    set timing [lofts::bench_timing [file join $root benches timing.spice]]
    puts "jitter bench at [dict get $conditions corner] and [dict get $conditions temperature] C, trim code [dict get $conditions code]"
    foreach run [dict get $conditions runs] {
        set run_folder [file join $folder $run]
        set log [file join $run_folder jitter.log]
        set text [lofts::read_text $log "ngspice log"]
        set errors [lofts::ngspice_errors $text]
        if {[llength $errors] > 0} {
            error "extracted: ngspice reported '[lindex $errors 0]' in $log"
        }
        set counts [read_counts $text $log]
        set figures [lofts::bench_report jitter $run_folder $timing]
        set table [lofts::read_table [file join $run_folder jitter_nominal.txt] iout]
        dict set figures charge_pc [expr {[lofts::pulse_charge [dict get $table time] [dict get $table iout] $timing] * 1e12}]
        set devices [count_devices [file join $run_folder ssi_dac.spice]]
        set time [read_time [file join $run_folder time.txt]]
        set result($run) [dict merge $figures $devices $time $counts]

        puts "\n$run: [dict get $devices mos] mos, [dict get $devices mim] mim, each with the kit's series resistor, [dict get $devices wiring] wiring capacitors, [dict get $devices resistor] resistors"
        puts [format "  wall %.1f s, processor %.1f s, memory %.0f MB" [dict get $time wall] [dict get $time processor] [dict get $time memory_mb]]
        puts [format "  %d equations, %d timepoints of which %d rejected, %d iterations, %.2f ms an iteration" \
            [dict get $counts equations] [dict get $counts timepoints] [dict get $counts rejected] [dict get $counts iterations] \
            [expr {1000.0 * [dict get $time processor] / [dict get $counts iterations]}]]
        puts [format "  charge_pc %.6g, edge_dq_fc %.6g, edge_current_fc %.6g, dq_per_ns_pct %.6g" \
            [dict get $figures charge_pc] [dict get $figures edge_dq_fc] [dict get $figures edge_current_fc] [dict get $figures dq_per_ns_pct]]
        foreach note [lofts::read_text [file join $run_folder notes.txt] notes] {
            lassign $note cell devices wiring differences
            puts "  $cell: $devices devices and $wiring wiring capacitors"
            foreach line $differences {
                puts "    differs: $line"
            }
        }
    }
    if {![info exists result(schematic)]} {
        error "extracted: $folder has no schematic run"
    }
    foreach run [dict get $conditions runs] {
        if {$run eq "schematic"} continue
        set line "\n$run against the schematic:"
        foreach key {wall processor iterations} {
            append line [format " %s %.2f times," $key [expr {double([dict get $result($run) $key]) / [dict get $result(schematic) $key]}]]
        }
        foreach key {charge_pc edge_dq_fc edge_current_fc} {
            set reference [dict get $result(schematic) $key]
            append line [format " %s %+.3f %%," $key [expr {100.0 * ([dict get $result($run) $key] - $reference) / $reference}]]
        }
        puts [string trimright $line ,]
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            deck {
                if {[llength $argv] != 4} {
                    error "extracted: usage: extracted_half.tcl deck CORNER TEMPERATURE FOLDER"
                }
                puts [join [lofts::extracted::write_decks {*}[lrange $argv 1 end]] \n]
            }
            report { lofts::extracted::report [lindex $argv 1] }
            default { error "extracted: usage: extracted_half.tcl deck CORNER TEMPERATURE FOLDER | report FOLDER" }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
