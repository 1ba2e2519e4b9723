package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# Runs tests/all.tcl on a folder of made-up test files and a pending list
proc harness {name files pending} {
    set folder [file join [scratch] harness-$name]
    file delete -force $folder
    file mkdir $folder
    dict for {file text} $files {
        amires::tools::write_file [file join $folder $file] $text
    }
    amires::tools::write_file [file join $folder pending] $pending
    lassign [run_command env AMIRES_TEST_DIR=$folder AMIRES_PENDING=[file join $folder pending] \
        tclsh [file join $::root tests all.tcl]] code output
    return [list $code [lindex [split $output \n] end]]
}

set header "package require tcltest 2\nnamespace import tcltest::*\n"
set good "test good {} -body {expr 1} -result 1\n"
set bad "test bad {} -body {expr 1} -result 2\n"

test harness-unlisted-miss {a failing test that is not listed fails the run} -body {
    harness unlisted [dict create a.test "$header$good$bad"] ""
} -result {1 {1 passed, 1 failed}}

test harness-listed-miss {a failing test listed as tests:miss:NAME does not fail the run} -body {
    harness listed [dict create a.test "$header$good$bad"] "tests:miss:bad   a made-up miss\n"
} -result {0 {1 passed, 1 failed}}

test harness-other-listed {a listed miss does not cover another failing test} -body {
    harness other [dict create a.test "$header$good$bad"] "tests:miss:good   a made-up miss\n"
} -result {1 {1 passed, 1 failed}}

test harness-broken-file {a test file that fails to load fails the run} -body {
    harness broken [dict create a.test "$header$good" b.test "$header\ntest broken \{\n"] ""
} -result {1 {1 passed, 1 failed}}

cleanupTests
