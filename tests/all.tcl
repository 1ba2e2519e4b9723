# Runs every tests/*.test in one interpreter and ends with 'N passed, N failed'.
# A failing test listed in signoff/pending as tests:miss:NAME is reported but
# does not fail the run.
package require tcltest 2
set root [file dirname [file normalize [file dirname [info script]]]]
lappend auto_path [file join $root lib amires]

# The harness test points these at its own cases
set here [expr {[info exists env(AMIRES_TEST_DIR)] ? $env(AMIRES_TEST_DIR) : [file join $root tests]}]
set pending [expr {[info exists env(AMIRES_PENDING)] ? $env(AMIRES_PENDING) : [file join $root signoff pending]}]

tcltest::configure -singleproc 1 -verbose e {*}$argv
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
# Each file is sourced here, so that a file that fails to load counts
set file_errors {}
foreach file [lsort [glob -directory $here *.test]] {
    puts [file tail $file]
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "error in [file tail $file]: $message"
        lappend file_errors [file tail $file]
    }
}

set listed {}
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
puts "[dict get $counts passed] passed, [expr {[llength $failures] + $skipped + [llength $file_errors]}] failed"
exit [expr {[llength $unlisted] > 0 || $skipped > 0 || [llength $file_errors] > 0}]
