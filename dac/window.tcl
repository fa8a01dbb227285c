source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval lofts::window {
    variable root $lofts::trim::root

    # the trim is chosen at room temperature, the peak row binds in the cold and the edge row in the heat
    variable inputs {
        temperatures {room 27 cold -40 hot 125}
        peak_row peak_current
        peak_figure pulse.peak_ratio
        edge_row edge_charge_per_ns
        edge_figure jitter.dq_per_ns_pct
        folder build/window
    }
    variable figures {room_ratio cold_peak_ratio cold_ratio hot_dq_per_ns_pct hot_ratio}
}

proc lofts::window::number {text} {
    lofts::finite_number $text
}

# the max of one row of the locked limits, which must judge the given figure
proc lofts::window::read_limit {path row figure} {
    if {![file readable $path]} {
        error "window: cannot read limits from $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set rows {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend rows $block
            }
            set inside [expr {$line eq {[[spec]]}}]
            set block [dict create]
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "window: $path:$number: cannot read '$line'"
        }
        dict set block $key [list $value $number]
    }
    if {$inside} {
        lappend rows $block
    }

    foreach block $rows {
        if {![dict exists $block name] || [lindex [dict get $block name] 0] ne "\"$row\""} continue
        if {![dict exists $block figure] || [lindex [dict get $block figure] 0] ne "\"$figure\""} {
            error "window: row $row of $path does not judge $figure"
        }
        if {![dict exists $block max]} {
            error "window: row $row of $path has no max"
        }
        lassign [dict get $block max] value number
        if {![number $value]} {
            error "window: $path:$number: max of $row is not a number ('$value')"
        }
        return [expr {double($value)}]
    }
    error "window: $path has no row $row"
}

proc lofts::window::limits {} {
    variable root
    variable inputs
    set path [file join $root [dict get $lofts::trim::inputs limits]]
    dict create \
        peak [read_limit $path [dict get $inputs peak_row] [dict get $inputs peak_figure]] \
        edge [read_limit $path [dict get $inputs edge_row] [dict get $inputs edge_figure]]
}

proc lofts::window::codes {} {
    set codes {}
    for {set code 0} {$code < (1 << $lofts::trim_bits)} {incr code} {
        lappend codes $code
    }
    return $codes
}

proc lofts::window::corner_inputs {label} {
    variable inputs
    dict replace $lofts::trim::inputs temperature [dict get $inputs temperatures $label]
}

proc lofts::window::run_bench {bench corner label code folder seconds} {
    variable root
    set run_folder [file join $folder ${bench}_$label]
    file mkdir $run_folder
    set header [lofts::trim::header $corner [corner_inputs $label]]
    set run [lofts::write_bench_deck [file join $root benches $bench.sp] [file join $run_folder $bench.sp] $header $code]
    lofts::run_ngspice $run $run_folder $bench.log $seconds
    set timing [lofts::bench_timing [file join $root benches timing.spice]]
    return [list $run_folder $timing [lofts::bench_report $bench $run_folder $timing]]
}

# one corner and one code at the three temperatures, into a result file beside its run folder
proc lofts::window::run_job {name code} {
    variable root
    variable inputs
    lofts::trim_check $code
    set corners [lofts::trim::read_corners [file join $root [dict get $lofts::trim::inputs limits]]]
    set corner [lofts::trim::find_corner $corners $name]
    set folder [file join $root [dict get $inputs folder] $name code_$code]
    set result [file join $root [dict get $inputs folder] $name code_$code.txt]
    file delete -force $folder $result
    file mkdir $folder

    # static plateau at each temperature
    foreach label {room cold hot} {
        set static_folder [file join $folder static_$label]
        file mkdir $static_folder
        set static($label) [lofts::trim::static_current $corner [corner_inputs $label] $static_folder]
    }

    # charge at room temperature, as the trim search measures it, and the pulse in the cold
    lassign [run_bench charge $corner room $code $folder 900] run_folder timing room
    lassign [run_bench pulse $corner cold $code $folder 900] run_folder timing cold
    set ts [dict get $timing ts]

    # edge and charge of the nominal jitter run in the heat
    lassign [run_bench jitter $corner hot $code $folder 1800] run_folder timing jitter
    set table [lofts::read_table [file join $run_folder jitter_nominal.txt] iout]
    set charge [lofts::integral [dict get $table time] [dict get $table iout] \
        [dict get $timing window_start] [dict get $timing window_end]]

    set values [dict create \
        room_ratio [expr {[dict get $room charge_pc] * 1e-12 / $ts / $static(room)}] \
        cold_peak_ratio [dict get $cold peak_ratio] \
        cold_ratio [expr {[dict get $cold charge_pc] * 1e-12 / $ts / $static(cold)}] \
        hot_dq_per_ns_pct [dict get $jitter dq_per_ns_pct] \
        hot_ratio [expr {$charge / $ts / $static(hot)}]]
    set lines [list "corner $name" "code $code"]
    dict for {figure value} $values {
        lappend lines [format "%s %.8g" $figure $value]
    }
    set handle [open $result w]
    puts $handle [join $lines \n]
    close $handle
    puts [format "%s code %d: static plateau %.3f, %.3f, %.3f uA at %s C" $name $code \
        [expr {$static(room) * 1e6}] [expr {$static(cold) * 1e6}] [expr {$static(hot) * 1e6}] \
        [join [dict values [dict get $inputs temperatures]] ", "]]
    puts [join $lines "\n  "]
}

# a job's result, which must name its corner and code and give every figure once as a finite number
proc lofts::window::read_result {path name code} {
    variable figures
    if {![file readable $path]} {
        error "window: no result for $name code $code in $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle

    set result [dict create]
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            error "window: $path:$number: expected a name and a value"
        }
        lassign $words key value
        if {$key ni [list corner code {*}$figures]} {
            error "window: $path:$number: unknown name $key"
        }
        if {[dict exists $result $key]} {
            error "window: $path:$number: $key given twice"
        }
        if {$key ni {corner code} && ![number $value]} {
            error "window: $path:$number: $key is not a number ('$value')"
        }
        dict set result $key $value
    }
    foreach key [list corner code {*}$figures] {
        if {![dict exists $result $key]} {
            error "window: $path has no $key"
        }
    }
    if {[dict get $result corner] ne $name || [dict get $result code] ne $code} {
        error "window: $path holds [dict get $result corner] code [dict get $result code], not $name code $code"
    }
    return [dict remove $result corner code]
}

# every corner's results by code
proc lofts::window::collect {folder names codes} {
    set measurements [dict create]
    foreach name $names {
        foreach code $codes {
            dict set measurements $name $code [read_result [file join $folder $name code_$code.txt] $name $code]
        }
    }
    return $measurements
}

# the ratio from which every later point holds the row, between the last point that misses and the
# next; points are code, ratio and figure in the order the ratio is walked
proc lofts::window::boundary {points limit} {
    set last -1
    set index 0
    set least [lindex $points 0]
    foreach point $points {
        if {[lindex $point 2] > $limit} {
            set last $index
        }
        if {[lindex $point 2] < [lindex $least 2]} {
            set least $point
        }
        incr index
    }
    if {$last < 0} {
        lassign [lindex $points 0] code ratio
        return [dict create state every ratio $ratio codes [list $code]]
    }

    # a row that the end code misses has no boundary, whether or not an inner code holds it
    if {$last == [llength $points] - 1} {
        set state [expr {[lindex $least 2] > $limit ? "none" : "end"}]
        return [dict create state $state ratio "" codes {} least [lindex $least 2] least_code [lindex $least 0]]
    }

    lassign [lindex $points $last] code_miss ratio_miss value_miss
    lassign [lindex $points $last+1] code_hold ratio_hold value_hold
    set fraction [expr {($value_miss - $limit) / ($value_miss - $value_hold)}]
    return [dict create state between ratio [expr {$ratio_miss + $fraction * ($ratio_hold - $ratio_miss)}] \
        codes [lsort -integer [list $code_miss $code_hold]]]
}

proc lofts::window::points {measurement codes figure} {
    lmap code $codes {
        list $code [dict get $measurement $code room_ratio] [dict get $measurement $code $figure]
    }
}

# boundaries, window, trim step and drift of one corner
proc lofts::window::corner_window {measurement limits} {
    set codes [lsort -integer [dict keys $measurement]]
    if {[llength $codes] < 2} {
        error "window: a corner needs at least two codes"
    }
    foreach lower [lrange $codes 0 end-1] higher [lrange $codes 1 end] {
        if {[dict get $measurement $higher room_ratio] <= [dict get $measurement $lower room_ratio]} {
            error "window: the ratio at room temperature does not grow from code $lower to code $higher"
        }
    }

    # the peak falls as the code grows, the edge change grows with it
    set low [boundary [points $measurement $codes cold_peak_ratio] [dict get $limits peak]]
    set high [boundary [points $measurement [lreverse $codes] hot_dq_per_ns_pct] [dict get $limits edge]]
    set result [dict create low $low high $high window ""]

    if {[dict get $low ratio] ne "" && [dict get $high ratio] ne ""} {
        dict set result window [expr {[dict get $high ratio] - [dict get $low ratio]}]
        set ends [concat [dict get $low codes] [dict get $high codes]]
        set first [tcl::mathfunc::min {*}$ends]
        set last [tcl::mathfunc::max {*}$ends]
        set span {}
        foreach code $codes {
            if {$code >= $first && $code <= $last} {
                lappend span $code
            }
        }
        dict set result near 1
    } else {
        set span $codes
        dict set result near 0
    }
    dict set result span $span

    # largest step between neighbouring codes of the span
    set step ""
    foreach lower [lrange $span 0 end-1] higher [lrange $span 1 end] {
        set change [expr {[dict get $measurement $higher room_ratio] - [dict get $measurement $lower room_ratio]}]
        if {$step eq "" || $change > $step} {
            set step $change
            set step_codes [list $lower $higher]
        }
    }
    dict set result step $step
    dict set result step_codes $step_codes

    # largest change from room temperature over the span
    set drift ""
    foreach code $span {
        foreach label {cold hot} {
            set change [expr {abs([dict get $measurement $code ${label}_ratio] - [dict get $measurement $code room_ratio])}]
            if {$drift eq "" || $change > $drift} {
                set drift $change
                dict set result drift_code $code
                dict set result drift_label $label
            }
        }
    }
    dict set result drift $drift
    dict set result wider [expr {[dict get $result window] ne "" && [dict get $result window] > $step + $drift}]
    return $result
}

# the greatest low and least high boundary over the corners, and the target at the centre
proc lofts::window::overlap {windows} {
    set result [dict create low "" low_corner "" high "" high_corner "" overlap "" target "" missing {}]
    foreach {name window} $windows {
        foreach {side pick} {low max high min} {
            set ratio [dict get $window $side ratio]
            if {$ratio eq ""} {
                dict lappend result missing "$name $side"
                continue
            }
            set best [dict get $result $side]
            if {$best eq "" || ($pick eq "max" ? $ratio > $best : $ratio < $best)} {
                dict set result $side $ratio
                dict set result ${side}_corner $name
            }
        }
    }
    if {[llength [dict get $result missing]] > 0} {
        return $result
    }
    set low [dict get $result low]
    set high [dict get $result high]
    dict set result overlap [expr {$high - $low}]
    if {$high >= $low} {
        set target [expr {($low + $high) / 2.0}]
        dict set result target $target
        dict set result below [expr {$target - $low}]
        dict set result above [expr {$high - $target}]
    }
    return $result
}

proc lofts::window::describe_boundary {boundary row} {
    switch -- [dict get $boundary state] {
        between { return "between codes [join [dict get $boundary codes] { and }]" }
        every { return "every code holds the $row row, so the boundary is code [dict get $boundary codes]" }
        none {
            return [format "no code holds the %s row, the least figure is %.4g at code %d" \
                $row [dict get $boundary least] [dict get $boundary least_code]]
        }
        end {
            return [format "the end code misses the %s row, though code %d holds it with %.4g" \
                $row [dict get $boundary least_code] [dict get $boundary least]]
        }
    }
}

proc lofts::window::ratio_text {value} {
    if {$value eq ""} {
        return none
    }
    format %.4f $value
}

# the table's lines, first the measurements, then each corner's window, then the overlap
proc lofts::window::table_lines {measurements windows overlap limits} {
    variable inputs
    set temperatures [dict get $inputs temperatures]
    lassign [lmap label {room cold hot} {dict get $temperatures $label}] room cold hot
    set lines [list \
        "* written by dac/window.tcl (make window), do not edit by hand" \
        "" \
        [format "peak_ratio at most %g at %s C, dq_per_ns_pct at most %g at %s C, trim at %s C" \
            [dict get $limits peak] $cold [dict get $limits edge] $hot $room] \
        "each ratio is the mean OUTP current over the static plateau at its own temperature" \
        "" \
        [format "%-7s %4s %9s %9s %9s %9s %9s" corner code ratio_$room peak_$cold ratio_$cold dq_$hot ratio_$hot]]
    dict for {name measurement} $measurements {
        foreach code [lsort -integer [dict keys $measurement]] {
            set values [dict get $measurement $code]
            lappend lines [format "%-7s %4d %9.4f %9.3f %9.4f %9.4f %9.4f" $name $code \
                [dict get $values room_ratio] [dict get $values cold_peak_ratio] [dict get $values cold_ratio] \
                [dict get $values hot_dq_per_ns_pct] [dict get $values hot_ratio]]
        }
    }

    lappend lines "" "window of each corner in ratio at $room C, and the margins of the target to its boundaries" ""
    lappend lines [format "%-7s %7s %7s %8s %7s %7s %6s %7s %7s" corner low high window step drift wider below above]
    set target [dict get $overlap target]
    dict for {name window} $windows {
        set low [dict get $window low ratio]
        set high [dict get $window high ratio]
        set below [expr {$target eq "" ? "" : $target - $low}]
        set above [expr {$target eq "" ? "" : $high - $target}]
        lappend lines [format "%-7s %7s %7s %8s %7.4f %7.4f %6s %7s %7s" $name [ratio_text $low] [ratio_text $high] \
            [ratio_text [dict get $window window]] [dict get $window step] [dict get $window drift] \
            [expr {[dict get $window wider] ? "yes" : "no"}] [ratio_text $below] [ratio_text $above]]
    }
    lappend lines ""
    dict for {name window} $windows {
        set span [dict get $window span]
        set where [expr {[dict get $window near]
            ? "near the window, codes [lindex $span 0] to [lindex $span end]"
            : "over every code, because the corner has no window"}]
        lappend lines "$name low [describe_boundary [dict get $window low] peak]."
        lappend lines "$name high [describe_boundary [dict get $window high] edge]."
        lappend lines "$name step from code [join [dict get $window step_codes] { to }], the largest $where."
        lappend lines [format "%s drift at %s C, code %d, the largest %s." $name \
            [dict get $temperatures [dict get $window drift_label]] [dict get $window drift_code] $where]
    }

    lappend lines "" "overlap of every corner" ""
    foreach side {low high} {
        if {[dict get $overlap $side] ne ""} {
            lappend lines [format "%s %.4f at %s" $side [dict get $overlap $side] [dict get $overlap ${side}_corner]]
        }
    }
    if {[llength [dict get $overlap missing]] > 0} {
        lappend lines "no overlap, because these boundaries are missing: [join [dict get $overlap missing] {, }]"
        return $lines
    }
    lappend lines [format "overlap %.4f" [dict get $overlap overlap]]
    if {$target eq ""} {
        lappend lines "no target, because the overlap is empty"
    } else {
        lappend lines [format "target %.4f, margin %.4f below and %.4f above" \
            $target [dict get $overlap below] [dict get $overlap above]]
    }
    return $lines
}

proc lofts::window::write_table {} {
    variable root
    variable inputs
    set corners [lofts::trim::read_corners [file join $root [dict get $lofts::trim::inputs limits]]]
    set names [lmap corner $corners {dict get $corner name}]
    set limits [limits]
    set folder [file join $root [dict get $inputs folder]]
    set measurements [collect $folder $names [codes]]
    set windows [dict create]
    foreach name $names {
        if {[catch {corner_window [dict get $measurements $name] $limits} window]} {
            error "$window at corner $name"
        }
        dict set windows $name $window
    }
    set lines [table_lines $measurements $windows [overlap $windows] $limits]

    set path [file join $folder window_table.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    puts [join $lines \n]
    puts "wrote $path"
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            jobs {
                set path [file join $lofts::window::root [dict get $lofts::trim::inputs limits]]
                foreach corner [lofts::trim::read_corners $path] {
                    foreach code [lofts::window::codes] {
                        puts "[dict get $corner name] $code"
                    }
                }
            }
            job { lofts::window::run_job [lindex $argv 1] [lindex $argv 2] }
            table { lofts::window::write_table }
            default { error "window: usage: window.tcl jobs | job CORNER CODE | table" }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
