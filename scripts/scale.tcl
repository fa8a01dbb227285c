set arrays {2 4 8 16}
set mirrors {
    4 {1 4 1 4 {mirror 2 cascode 2} {mirror 2 cascode 2 output 0}}
    8 {1 8 1 6 {mirror 4 cascode 4} {mirror 2 cascode 2 output 2}}
    16 {2 8 1 12 {mirror 8 cascode 8} {mirror 4 cascode 4 output 4}}
    32 {2 16 2 12 {mirror 16 cascode 16} {mirror 8 cascode 8 output 8}}
    64 {4 16 2 24 {mirror 32 cascode 32} {mirror 16 cascode 16 output 16}}
}
set repeats 3

# magic's tcl has no clock command, but tcl::clock is there
proc time_ms {script} {
    set start [::tcl::clock::microseconds]
    uplevel 1 $script
    return [expr {([::tcl::clock::microseconds] - $start) / 1000.0}]
}

proc median {values} {
    lindex [lsort -real $values] [expr {[llength $values] / 2}]
}

proc scale {arrays mirrors repeats} {
    lappend ::auto_path [file normalize tcl]
    package require lofts
    set lofts::mag_path [list [file normalize cells/mag]]
    addpath cells/mag

    puts "scale primitive units placed median_ms"
    foreach side $arrays {
        set times {}
        for {set run 0} {$run < $repeats} {incr run} {
            set name scale_mim_${side}_$run
            lappend times [time_ms {set placed [lofts::mim_array $name [list unit lofts_cmim_unit rows $side columns $side groups [list BOT [expr {$side * $side}]]]]}]
        }
        puts "scale mim_array [expr {$side * $side}] [llength [dict get $placed units]] [median $times]"
    }
    foreach {units shape} $mirrors {
        lassign $shape rows columns cascode_rows cascode_columns reference branch
        set parameters [list unit lofts_nfet_unit rows $rows columns $columns \
            cascode_rows $cascode_rows cascode_columns $cascode_columns \
            reference $reference branches [list P $branch]]
        set times {}
        for {set run 0} {$run < $repeats} {incr run} {
            set name scale_mirror_${units}_$run
            lappend times [time_ms {set placed [lofts::cascode_mirror $name $parameters]}]
        }
        puts "scale cascode_mirror $units [llength [dict get $placed units]] [median $times]"
    }
}

if {[catch {scale $arrays $mirrors $repeats} message]} {
    puts stderr "scale: $message"
    exit 1
}
quit -noprompt
