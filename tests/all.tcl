package require tcltest 2.5

# every case is recorded by name, so that listed misses can be told apart
rename tcltest::test tcltest::case
proc tcltest::test {name args} {
    variable numTests
    set before [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
    uplevel 1 [list tcltest::case $name {*}$args]
    lassign $before passed failed skipped
    if {$numTests(Failed) > $failed} {
        lappend ::outcomes $name failed
    } elseif {$numTests(Skipped) > $skipped} {
        lappend ::outcomes $name skipped
    } elseif {$numTests(Passed) > $passed} {
        lappend ::outcomes $name passed
    }
}
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set outcomes {}
file mkdir [file join [file dirname $here] build tests]
configure -testdir $here -tmpdir [file join [file dirname $here] build tests] -verbose e

# a listed miss still fails, is printed, and does not fail the suite
set misses {}
set handle [open [file join $here misses] r]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    lappend misses [lindex $line 0]
}
close $handle

# a file that stops with an error counts as one failed case
foreach file [lsort [glob -directory $here *.test]] {
    puts [file tail $file]
    if {[catch {source $file} message]} {
        puts "test file error: $message"
        lappend outcomes [file tail $file] failed
    }
    cd $here
}

set counts [dict create passed 0 failed 0 skipped 0]
set unlisted {}
foreach {name outcome} $outcomes {
    dict incr counts $outcome
    if {$outcome eq "failed" && $name in $misses} {
        puts "listed miss: $name"
    } elseif {$outcome ne "passed"} {
        lappend unlisted "$name $outcome"
    }
}
foreach name $misses {
    if {[dict exists $outcomes $name] && [dict get $outcomes $name] eq "passed"} {
        puts "listed miss now passes: $name"
        lappend unlisted "$name passes but is listed in tests/misses"
    }
}
foreach item $unlisted {
    puts "not accepted: $item"
}
puts "[dict get $counts passed] passed, [dict get $counts failed] failed"
exit [expr {[llength $unlisted] > 0 || [llength $outcomes] == 0}]
