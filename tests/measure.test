package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

proc curve_file {name lines} {
    set out [file join [scratch] measure-$name.data]
    amires::tools::write_file $out [join $lines \n]\n
    return $out
}

# A curve on frequencies 1, 2, 3, ... GHz
proc curve {name values} {
    set lines {}
    set f 0
    foreach z $values {
        lappend lines "[expr {[incr f] * 1e9}] $z"
    }
    return [curve_file $name $lines]
}

proc figures {path} {
    return [amires::measure::band {*}[amires::measure::read_curve $path]]
}

# |Z| of a parallel RLC and its exact -3 dB edges
proc rlc {f r l c} {
    set w [expr {2 * acos(-1) * $f}]
    set b [expr {$w * $c - 1.0 / ($w * $l)}]
    return [expr {1.0 / sqrt(1.0 / ($r * $r) + $b * $b)}]
}

proc rlc_edges {r l c} {
    set f0 [expr {1.0 / (2 * acos(-1) * sqrt($l * $c))}]
    set q [expr {$r * sqrt($c / $l)}]
    set root [expr {sqrt(1 + 1.0 / (4 * $q * $q))}]
    return [list [expr {$f0 * ($root - 1.0 / (2 * $q))}] [expr {$f0 * ($root + 1.0 / (2 * $q))}]]
}

proc near_share {a b tolerance} {
    expr {abs($a / $b - 1) < $tolerance}
}

set r 300.0
set l 225e-12
set c 125e-15

# BAND EDGES AGAINST A HAND-COMPUTED RLC TANK
test measure-rlc-edges {the edges of a parallel RLC sampled every 10 MHz are its exact edges within 0.01%} -body {
    set lines {}
    for {set i 0} {$i <= 5000} {incr i} {
        set f [expr {10e9 + $i * 10e6}]
        lappend lines "$f [rlc $f $r $l $c]"
    }
    set got [figures [curve_file rlc $lines]]
    lassign [rlc_edges $r $l $c] low high
    list [near_share [dict get $got low] $low 1e-4] [near_share [dict get $got high] $high 1e-4] \
        [near_share [dict get $got peak] $r 1e-4] [dict get $got ripple] [dict get $got peaks]
} -result {1 1 1 0.0 1}

test measure-rlc-ngspice {the same RLC run in ngspice and written by wrdata gives the exact edges within 0.01%} -body {
    set folder [file join [scratch] measure-rlc-ngspice]
    amires::tools::ngspice $folder [string map [list @R $r @L $l @C $c] {* parallel RLC
        R1 p 0 @R
        L1 p 0 @L
        C1 p 0 @C
        I1 0 p dc 0 ac 1
        .control
        ac lin 5001 10g 60g
        let z11 = mag(v(p))
        wrdata z11.data z11
        let points = length(z11)
        print points
        .endc
        .end
    }]
    lassign [rlc_edges $r $l $c] low high
    set got [figures [file join $folder z11.data]]
    list [near_share [dict get $got low] $low 1e-4] [near_share [dict get $got high] $high 1e-4]
} -result {1 1}

# RIPPLE
# Peaks of 10 and 8 with a dip of 5 between them, in both orders: the
# larger peak over the dip is 20 log10(10 / 5) = 6.0206 dB
test measure-ripple-larger-first {two peaks, the larger first} -body {
    format %.4f [dict get [figures [curve larger-first {0.5 1 5 10 6 5 6 8 4 1 0.5}]] ripple]
} -result 6.0206

test measure-ripple-larger-second {two peaks, the larger second} -body {
    format %.4f [dict get [figures [curve larger-second {0.5 1 4 8 6 5 6 10 5 1 0.5}]] ripple]
} -result 6.0206

test measure-ripple-one-peak {one peak has no ripple} -body {
    set got [figures [curve one-peak {0.5 1 5 8 10 8 5 1 0.5}]]
    list [dict get $got ripple] [dict get $got peaks]
} -result {0.0 1}

test measure-ripple-low-bump {a bump below the -3 dB level is no peak, so the dip is the least value between the peaks} -body {
    format %.4f [dict get [figures [curve low-bump {0.5 1 5 10 6 3 3.5 3 6 8 4 1 0.5}]] ripple]
} -result 10.4576

test measure-outer-edges {the band runs between the outer edges, across a dip below the -3 dB level} -body {
    set got [figures [curve outer {0 2 10 2 2 10 2 0}]]
    format "%.4f %.4f" [expr {[dict get $got low] / 1e9}] [expr {[dict get $got high] / 1e9}]
} -result {2.6339 6.3661}

# INPUTS THAT MUST FAIL
test measure-edge-below {a curve that starts within 3 dB of its peak fails} -body {
    figures [curve edge-below {9 10 5 1 0.5}]
} -returnCodes error -match glob -result "*low edge lies below the sweep"

test measure-edge-above {a curve that ends within 3 dB of its peak fails} -body {
    figures [curve edge-above {0.5 1 5 10 9}]
} -returnCodes error -match glob -result "*high edge lies above the sweep"

test measure-garbled {a line that is not two numbers fails} -body {
    amires::measure::read_curve [curve_file garbled {"1e10 1.0" "1.1e10 abc" "1.2e10 1.0"}]
} -returnCodes error -match glob -result "*line 2 is not 'frequency value': 1.1e10 abc"

test measure-three-columns {a complex curve of three columns fails} -body {
    amires::measure::read_curve [curve_file columns {"1e10 1.0 0.5" "1.1e10 1.0 0.5"}]
} -returnCodes error -match glob -result "*line 1 is not 'frequency value'*"

test measure-nan {a value that is nan fails} -body {
    amires::measure::read_curve [curve nan {0.5 1 nan 1 0.5}]
} -returnCodes error -match glob -result "*line 3 is not 'frequency value'*"

test measure-empty {an empty curve fails} -body {
    amires::measure::read_curve [curve_file empty {}]
} -returnCodes error -match glob -result "*0 points, fewer than 5"

test measure-falling {frequencies that do not rise fail} -body {
    amires::measure::read_curve [curve_file falling {"2e10 1" "1e10 2" "3e10 1" "4e10 1" "5e10 1"}]
} -returnCodes error -match glob -result "*line 2: the frequency does not rise"

test measure-missing {a missing curve fails} -body {
    amires::measure::read_curve [file join [scratch] no-such.data]
} -returnCodes error -match glob -result "*cannot read the curve"

test measure-command-garbled {amires measure exits non-zero on a garbled curve and prints no figure} -body {
    lassign [amires_run measure z11 [curve_file command {"1e10 1.0" "garbled"}]] code output
    list $code [string match "*z11_*=*" $output]
} -result {1 0}

test measure-command {amires measure prints the six figures of the tank bench} -body {
    lassign [amires_run measure z11 [curve command-good {0.5 1 5 10 6 5 6 8 4 1 0.5}]] code output
    list $code [regexp -all -inline {z11_\w+} $output]
} -result {0 {z11_peak_ohm z11_peak_ghz z11_low_ghz z11_high_ghz z11_band_ghz z11_ripple_db}}

cleanupTests
