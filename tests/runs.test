package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

proc runs_folder {name} {
    set folder [file join [scratch] runs-$name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Runs body with AMIRES_JOBS at count, and puts back what was there
proc with_jobs {count body} {
    set saved [array get ::env AMIRES_JOBS]
    set ::env(AMIRES_JOBS) $count
    set code [catch {uplevel 1 $body} result options]
    unset ::env(AMIRES_JOBS)
    array set ::env $saved
    return -options $options $result
}

# An RC charged by a pulse train for stop seconds, printing its peak. The
# run's length goes with stop, and its figure with r.
proc rc_deck {r stop {tail {}}} {
    return [join [list "* runs test: RC of $r for $stop" "R1 in out $r" "C1 out 0 1n" \
        "V1 in 0 pulse(0 1 0 1n 1n 5u 10u)" .control "tran 1n $stop" "meas tran top max v(out)" "print top" \
        {*}$tail .endc .end] \n]\n
}

# The runs' folders in the order in which their logs were written
proc end_order {runs} {
    set times [lmap run $runs {exec stat -c %.9Y [file join [lindex $run 0] run.log]}]
    return [lsort -real -indices $times]
}

# Processes whose parent is this one
proc children {} {
    set found {}
    foreach path [glob -nocomplain /proc/\[0-9\]*/stat] {
        if {[catch {amires::tools::read_file $path} text]} {
            continue
        }
        set fields [split [string range $text [string last ) $text]+2 end]]
        if {[lindex $fields 1] == [pid]} {
            lappend found [file tail [file dirname $path]]
        }
    }
    return $found
}

# THE ORDER OF THE RESULTS
# The first run is the longest and the last the shortest, so at three at
# once they end in the reverse order.
test runs-order {the logs come back in the order given at one run at once and at three, although three end in reverse} -body {
    set results {}
    foreach count {1 3} {
        set folder [runs_folder order-$count]
        set runs {}
        foreach {r stop} {1k 0.2m 2k 0.05m 3k 0.01m} {
            lappend runs [list [file join $folder rc$r] [rc_deck $r $stop]]
        }
        set logs [with_jobs $count {amires::tools::ngspice_many $runs}]
        set tops [lmap log $logs run $runs {
            dict get [amires::tools::parse_values $log [lindex $run 0]] top
        }]
        lappend results $tops [end_order $runs]
    }
    lassign $results tops1 order1 tops3 order3
    list [expr {$tops1 eq $tops3}] [llength [lsort -unique $tops1]] $order1 $order3
} -result {1 3 {0 1 2} {2 1 0}}

test runs-one-log {ngspice_log returns the log of its run and keeps it in run.log} -body {
    set folder [runs_folder one]
    set log [amires::tools::ngspice_log $folder [rc_deck 1k 0.01m]]
    list [expr {$log eq [amires::tools::read_file [file join $folder run.log]]}] \
        [dict exists [amires::tools::parse_values $log $folder] top]
} -result {1 1}

# THE FAILURES
# Of four runs at three at once, the third fails at once and the second
# after a short run, while the first runs on. The second is named, because
# it comes first in the order given, and the fourth never starts.
test runs-failure-first-in-order {a failing run among good ones is named after the others have ended} -body {
    set folder [runs_folder failure]
    set runs [list [list [file join $folder slow] [rc_deck 1k 0.2m]] \
        [list [file join $folder reported] [rc_deck 2k 0.05m {"echo Error: a made-up fault"}]] \
        [list [file join $folder exit] [rc_deck 3k 0.01m {"quit 3"}]] \
        [list [file join $folder later] [rc_deck 4k 0.01m]]]
    set code [with_jobs 3 {catch {amires::tools::ngspice_many $runs} message}]
    set slow [amires::tools::read_file [file join $folder slow run.log]]
    list $code [string map [list $folder FOLDER] $message] [regexp -line {^top = \S+$} $slow] \
        [file exists [file join $folder exit run.log]] [file exists [file join $folder later run.log]] [children]
} -result {1 {ngspice reported in FOLDER/reported/run.log: Error: a made-up fault} 1 1 0 {}}

test runs-failure-exit {a run that exits with a code fails, naming its folder, at one run at once as at three} -body {
    set messages {}
    foreach count {1 3} {
        set folder [runs_folder exit-$count]
        set runs [list [list [file join $folder good] [rc_deck 1k 0.05m]] \
            [list [file join $folder exit] [rc_deck 3k 0.01m {"quit 3"}]]]
        with_jobs $count {catch {amires::tools::ngspice_many $runs} message}
        lappend messages [string map [list $folder FOLDER] $message]
    }
    set messages
} -result [lrepeat 2 "ngspice failed in FOLDER/exit: child process exited abnormally"]

test runs-failure-output {a run that writes no file named among its outputs fails} -body {
    set folder [runs_folder output]
    catch {amires::tools::ngspice_many [list [list $folder [rc_deck 1k 0.01m] {rc.data}]]} message
    string map [list $folder FOLDER] $message
} -result "ngspice failed in FOLDER: it wrote no rc.data"

# THE COUNT
test runs-count-refused {a count of 0, -1 or x is refused before any run} -body {
    set folder [runs_folder count]
    set messages [lmap count {0 -1 x} {
        with_jobs $count {catch {amires::tools::ngspice_many [list [list $folder [rc_deck 1k 0.01m]]]} message}
        set message
    }]
    list $messages [file exists [file join $folder run.log]]
} -result [list [list "AMIRES_JOBS must be a whole number of 1 or more, not '0'" \
    "AMIRES_JOBS must be a whole number of 1 or more, not '-1'" \
    "AMIRES_JOBS must be a whole number of 1 or more, not 'x'"] 0]

test runs-count-given-refused {a count of 0 or x given to the proc is refused before any run} -body {
    set folder [runs_folder given]
    set messages [lmap count {0 x} {
        catch {amires::tools::ngspice_many [list [list $folder [rc_deck 1k 0.01m]]] $count} message
        set message
    }]
    list $messages [file exists [file join $folder run.log]]
} -result [list [list "jobs must be a whole number of 1 or more, not '0'" \
    "jobs must be a whole number of 1 or more, not 'x'"] 0]

test runs-count-machine {without AMIRES_JOBS the count is the processors online} -body {
    set saved [array get ::env AMIRES_JOBS]
    unset -nocomplain ::env(AMIRES_JOBS)
    set count [amires::tools::jobs]
    array set ::env $saved
    expr {$count == [exec getconf _NPROCESSORS_ONLN]}
} -result 1

# ONE PASS OF THE SIZING
# The in-circuit check and S21 of the sized record at typ, as a pass runs
# them
test runs-pass {a pass's side rows and chain are the same at one run at once and at three} -body {
    set sized [amires::record::sized [file join $::root designs lna28.sized.tcl]]
    set typ [dict get [amires::size::corners [file join $::root signoff lna.limits.toml]] typ]
    set results {}
    foreach count {1 3} {
        set work [runs_folder pass-$count]
        with_jobs $count {amires::tools::ngspice_many [amires::size::pass_runs $sized $typ $work]}
        set rows [amires::circuit::read_sides [file join $work check]]
        lappend results [list [amires::size::placed $sized $rows] [amires::size::chain [file join $work s21]]]
    }
    lassign $results one three
    list [expr {$one eq $three}] [dict size [lindex $one 0]] [dict exists [lindex $one 1] centre]
} -result {1 3 1}

cleanupTests
