package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

test record-design {the design record is valid} -body {
    lindex [amires_run record] 0
} -result 0

foreach {name file key} {
    record-missing-key     {record_without {xfmr1 Q2}}                         "xfmr1.Q2: missing key"
    record-unknown-key     {record_with {xfmr1 Q3} 4}                          "xfmr1.Q3: unknown key"
    record-non-numeric     {record_with {xfmr1 L1} 225pH}                      "xfmr1.L1: not a number"
    record-negative-width  {record_with {xfmr1 secondary width} -2.5u}         "xfmr1.secondary.width: must be above 0"
    record-zero-turns      {record_with {xfmr1 secondary turns} 0}             "xfmr1.secondary.turns: must be at least 1"
    record-garbled         {record_garbled}                                    "the record is not a dict"
    record-tank-wiring     {record_without {tank1 wiring C2}}                  "tank1.wiring.C2: missing key"
    record-tank-load       {record_with {tank1 load} xfmr9}                    "tank1.load: must be one of xfmr1"
    record-tank-narrow     {record_with {tank1 rppd width} 0.495u}             "tank1.rppd.width: must be at least"
} {
    test $name "a bad record fails and names the file and key" -body {
        set path [eval $file]
        lassign [amires_run record $path] code output
        list $code [string match "*$path: $key*" $output]
    } -result {1 1}
}

test record-missing-file {a record that is not there fails} -body {
    lassign [amires_run record [file join $::cases no_such_record.tcl]] code output
    list $code [string match "*no_such_record.tcl: cannot read*" $output]
} -result {1 1}

test record-suffixes {SPICE suffixes and plain numbers} -body {
    lmap text {200p 155f 28g 2.5meg 3 1e-3 .5u} {format %.6g [amires::record::number $text]}
} -result {2e-10 1.55e-13 2.8e+10 2.5e+06 3 0.001 5e-07}

test record-not-a-number {a word with a unit is not a number} -body {
    amires::record::number 200pH
} -returnCodes error -result "not a number: '200pH'"

cleanupTests
