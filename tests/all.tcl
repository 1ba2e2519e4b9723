# Runs every tests/*.test in one interpreter and ends with 'N passed, N failed'.
# A failing test listed in signoff/pending as tests:miss:NAME is reported but
# does not fail the run.
package require tcltest 2
set here [file normalize [file dirname [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib amires]

tcltest::configure -testdir $here -singleproc 1 -verbose e {*}$argv
set failures {}
set counts {passed 0 skipped 0}
rename tcltest::test tcltest::test_plain
proc tcltest::test {name args} {
    foreach key {Failed Passed Skipped} {
        set before($key) $tcltest::numTests($key)
    }
    uplevel 1 [list tcltest::test_plain $name {*}$args]
    if {$tcltest::numTests(Failed) > $before(Failed)} {
        lappend ::failures $name
    }
    if {$tcltest::numTests(Passed) > $before(Passed)} {
        dict incr ::counts passed
    }
    if {$tcltest::numTests(Skipped) > $before(Skipped)} {
        dict incr ::counts skipped
    }
}
tcltest::runAllTests

set listed {}
set pending [file join $root signoff pending]
if {[file exists $pending]} {
    set channel [open $pending]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tests:miss:(\S+)} $line -> name]} {
            lappend listed $name
        }
    }
    close $channel
}
set unlisted {}
foreach name $failures {
    if {$name in $listed} {
        puts "listed miss: $name"
    } else {
        lappend unlisted $name
    }
}
set skipped [dict get $counts skipped]
if {$skipped} {
    puts "skipped tests count as failed: $skipped"
}
puts "[dict get $counts passed] passed, [expr {[llength $failures] + $skipped}] failed"
exit [expr {[llength $unlisted] > 0 || $skipped > 0}]
