package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set sized_path [file join $::root designs lna28.sized.tcl]
set sized [amires::record::sized $sized_path]
set corners [amires::size::corners [file join $::root signoff lna.limits.toml]]

proc fresh {name} {
    set folder [file join [scratch] circuit-$name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# THE MEASURE ON A PARALLEL RLC
# 300 ohm, 200 pH and 150 fF: f0 = 1 / (2 pi sqrt(200p x 150f)) = 29.0576 GHz
# and Q = 300 sqrt(150f / 200p) = 8.2158, driven and read as the check
# drives and reads a hot end
test circuit-rlc {a parallel RLC through the check's measure gives its f0 and Q} -body {
    set folder [fresh rlc]
    dict with amires::circuit::sweep {}
    amires::tools::ngspice_log $folder "* parallel RLC
I1 0 p dc 0 ac 1
R1 p 0 300
L1 p 0 200p
C1 p 0 150f
.control
ac lin $points $start $stop
let z = v(p)
set wr_singlescale
wrdata z.data z
.endc
.end
"
    set figures [amires::circuit::resonance_of [amires::circuit::read_rows [file join $folder z.data]]]
    list [expr {abs([dict get $figures f0] / 29.0576e9 - 1) < 0.001}] \
        [expr {abs([dict get $figures Q] / 8.2158 - 1) < 0.005}]
} -result {1 1}

test circuit-peak-at-end {a curve that peaks at the end of its sweep fails} -body {
    amires::circuit::resonance {1 2 3 4 5} {1 2 3 4 5} {1 1 0 -1 -1}
} -returnCodes error -match glob -result "*peaks at the end of its sweep*"

test circuit-flat {a curve that stays within 3 dB of its peak to an end fails} -body {
    amires::circuit::resonance {1 2 3 4 5} {0.9 0.95 1.0 0.9 0.5} {1 1 0 -1 -1}
} -returnCodes error -match glob -result "*stays within 3 dB*"

test circuit-no-resonance {a curve whose phase never turns capacitive fails} -body {
    amires::circuit::resonance {1 2 3 4 5} {0.5 0.9 1.0 0.9 0.5} {1 1 0.5 0.2 0.1}
} -returnCodes error -match glob -result "*does not cross zero*"

test circuit-phase-zero {f0 is the phase's zero nearest the peak, between the points around it} -body {
    dict get [amires::circuit::resonance {1 2 3 4 5 6 7} {0.2 0.5 0.9 1.0 0.9 0.5 0.2} {-1 1 1 0.5 -0.5 -1 -1}] f0
} -result 4.5

# THE DECK
# The record's wiring at every hot end, and the coupling of the load under
# test at 0
test circuit-deck-wiring {the check's deck holds the record's wiring at each hot end} -body {
    set deck [amires::circuit::deck $::sized [dict get $::corners typ] test {zero 1} {} {}]
    lmap node {c1 s1 c2 s2 c3} {
        lindex [regexp -inline -line "^Cwire$node x1.$node vcc \\S+$" $deck] 0
    }
} -result [list "Cwirec1 x1.c1 vcc 8f" "Cwires1 x1.s1 vcc 8.4f" "Cwirec2 x1.c2 vcc 8f" "Cwires2 x1.s2 vcc 8.4f" \
    "Cwirec3 x1.c3 vcc 8f"]

test circuit-deck-zero {the load under test has its coupling at 0 and the others keep theirs} -body {
    set deck [amires::circuit::deck $::sized [dict get $::corners typ] test {zero 1} {} {}]
    list [regexp -inline -all {k=\S+} $deck]
} -result [list [list k=0 k=[format %.4g [dict get $::sized xfmr2 k]]]]

# Two humps, the larger first or last: the larger is the peak, and f0 is
# the phase's zero beside it
test circuit-larger-hump-orders {the larger of two humps gives the resonance, in either order} -body {
    set frequencies {1 2 3 4 5 6 7 8 9 10 11}
    set first {0.1 0.5 1.0 0.5 0.1 0.2 0.6 0.8 0.6 0.2 0.1}
    set phase_first {1 1 0.2 -1 -1 1 1 -0.5 -1 -1 -1}
    set last [lreverse $first]
    set phase_last {1 1 1 0.5 -1 -1 1 1 -0.2 -1 -1}
    list [dict get [amires::circuit::resonance $frequencies $first $phase_first] f0] \
        [dict get [amires::circuit::resonance $frequencies $last $phase_last] f0]
} -result {3.1666666666666665 8.833333333333334}

# THE DATA OF A RUN
proc rows_file {name lines} {
    set path [file join [fresh data] $name.data]
    amires::tools::write_file $path [join $lines \n]\n
    return $path
}

test circuit-rows-missing {a missing data file fails} -body {
    amires::circuit::read_rows [file join [fresh missing] z.data]
} -returnCodes error -match glob -result "*cannot read the impedance*"

test circuit-rows-short {a run with fewer frequencies than the sweep fails} -body {
    set lines {}
    for {set i 0} {$i < 10} {incr i} {
        lappend lines "[expr {10e9 + $i * 25e6}] 1.0 0.5"
    }
    amires::circuit::read_rows [rows_file short $lines]
} -returnCodes error -match glob -result "*10 frequencies, not 2001"

test circuit-rows-garbled {a line of two numbers fails} -body {
    set lines {}
    for {set i 0} {$i < 2001} {incr i} {
        lappend lines "[expr {10e9 + $i * 25e6}] 1.0 0.5"
    }
    lset lines 7 "1.0e10 nan"
    amires::circuit::read_rows [rows_file garbled $lines]
} -returnCodes error -match glob -result "*line 8 is not 'frequency re im'*"

# THE TOLERANCES
# Every side at its record's figures, then one figure moved by a share
proc moved {n side key share} {
    set stated [amires::circuit::stated $::sized]
    set measured $stated
    dict set measured $n $side $key [expr {[dict get $stated $n $side $key] * (1 + $share)}]
    lindex [amires::circuit::judge $::sized $stated $measured] 1
}

foreach {name n side key share result} {
    f0-past-high    2 2 f0  0.0201 {{xfmr2 secondary f0}}
    f0-past-low     2 2 f0 -0.0201 {{xfmr2 secondary f0}}
    f0-within-high  2 2 f0  0.0199 {}
    f0-within-low   2 2 f0 -0.0199 {}
    q-past-high     1 1 Q   0.151  {{xfmr1 primary Q}}
    q-past-low      1 1 Q  -0.151  {{xfmr1 primary Q}}
    q-within-high   1 1 Q   0.149  {}
    q-within-low    1 1 Q  -0.149  {}
    coil-past       3 1 f0  0.0201 {{ind3 coil f0}}
} {
    test circuit-tolerance-$name "a side moved by [expr {100 * $share}]% of its $key" -body {
        moved $n $side $key $share
    } -result $result
}

test circuit-sides-both-orders {the primary and the secondary are named right in either order} -body {
    set stated [amires::circuit::stated $::sized]
    set measured $stated
    dict set measured 1 2 Q [expr {[dict get $stated 1 2 Q] * 1.3}]
    set forward [dict create 1 [dict create 1 [dict get $measured 1 1] 2 [dict get $measured 1 2]]]
    set reverse [dict create 1 [dict create 2 [dict get $measured 1 2] 1 [dict get $measured 1 1]]]
    foreach n {2 3} {
        dict set forward $n [dict get $measured $n]
        dict set reverse $n [dict get $measured $n]
    }
    list [lindex [amires::circuit::judge $::sized $stated $forward] 1] \
        [lindex [amires::circuit::judge $::sized $stated $reverse] 1]
} -result {{{xfmr1 secondary Q}} {{xfmr1 secondary Q}}}

test circuit-side-missing {a side with no measured figures fails} -body {
    set stated [amires::circuit::stated $::sized]
    set measured $stated
    dict unset measured 2 1
    amires::circuit::judge $::sized $stated $measured
} -returnCodes error -result "no figures of xfmr2 primary were measured"

# THE CHECK ON THE LNA
# A copy of the sized record whose load-1 primary MIM is 20% larger: its
# f0 falls by several per cent, and the check names it
test circuit-check-off {the check fails a record whose load-1 primary sits off its f0} -body {
    set record [design_record]
    dict set record load1 side1 mim [expr {1.2 * ([dict get $record load1 side1 mim] + [dict get $record load1 side1 bank])
        - [dict get $record load1 side1 bank]}]
    set path [record_file load1-mim $record]
    lassign [amires_run check-loads --record $path] code output
    list $code [regexp -line {^outside the tolerance: xfmr1 primary f0$} $output] \
        [string match "*CHECK-LOADS FAIL" $output]
} -result {1 1 1}

test circuit-check-garbled {the check of a record that can't be read fails} -body {
    lassign [amires_run check-loads --record [record_garbled]] code output
    list $code [string match "error: *CHECK-LOADS FAIL" $output]
} -result {1 1}

# THE IMPEDANCE AT A STAGE'S BASE
# The device parted from its base by 1 H and the device taken out give the
# same impedance, so that the 1 H neither loads the node at 28 GHz nor
# moves the other stages' bias
test circuit-base-parted-removed {stage 1's and stage 3's base impedance at typ is the same with the device parted or removed, within 0.5%} -body {
    set typ [dict get $corners typ]
    lmap n {1 3} {
        set parted [amires::circuit::base_impedance $sized $typ [fresh base-parted-$n] $n 28e9 parted]
        set removed [amires::circuit::base_impedance $sized $typ [fresh base-removed-$n] $n 28e9 removed]
        expr {hypot([lindex $parted 0] - [lindex $removed 0], [lindex $parted 1] - [lindex $removed 1]) \
            < 0.005 * hypot([lindex $removed 0], [lindex $removed 1]) && [lindex $parted 0] > 0}
    }
} -result {1 1}

test circuit-base-no-stage {a stage with no device line in the netlist fails} -body {
    amires::circuit::base_impedance $sized [dict get $corners typ] [fresh base-none] 4 28e9
} -returnCodes error -result "the LNA's netlist holds no device line of stage 4"

test circuit-base-unknown-way {a way of keeping the device off the node other than parted or removed fails} -body {
    amires::circuit::base_impedance $sized [dict get $corners typ] [fresh base-way] 3 28e9 shorted
} -returnCodes error -result "the device is parted or removed, not shorted"

cleanupTests
