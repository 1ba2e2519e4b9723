package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set sized [amires::record::sized [file join $::root designs lna28.sized.tcl]]
set w0 [expr {2 * acos(-1) * 29.23e9}]

# A lossless Lg without own capacitance
proc ideal_lg {l} {
    return [dict create l $l q 1e12 f0 29.23e9 csub 0.0]
}

proc db {value} {
    return [format %.2f [expr {20 * log10($value)}]]
}

# PARTS OF THE NETWORK
test match-shunt {50 ohm in parallel with 20 mS of capacitive susceptance is 25 - j25 ohm} -body {
    lmap part [amires::match::shunt 50.0 0.0 0.02] {format %.3f $part}
} -result {25.000 -25.000}

test match-shunt-none {no susceptance leaves the impedance alone} -body {
    amires::match::shunt 12.0 -7.0 0
} -result {12.0 -7.0}

# 25 ohm at the base into 50 ohm from the L-match formulas: Q = 1, a series reactance of
# 25 ohm and a shunt susceptance of 1/50 S on the port's side
test match-l-match-formula {the formula L-match of 25 ohm is a perfect match at its frequency} -body {
    set network [dict create cin [expr {0.02 / $w0}] cbase 0.0]
    set rows [list [list 29.23e9 25.0 0.0]]
    set got [lindex [amires::match::reflections $rows $network [ideal_lg [expr {25.0 / $w0}]] 1.0] 0]
    expr {$got < 1e-6}
} -result 1

test match-l-match-swapped {the same parts with the shunt MIM at the base instead reflect 0.47 of the wave} -body {
    set network [dict create cin 0.0 cbase [expr {0.02 / $w0}]]
    set rows [list [list 29.23e9 25.0 0.0]]
    format %.2f [lindex [amires::match::reflections $rows $network [ideal_lg [expr {25.0 / $w0}]] 1.0] 0]
} -result 0.47

test match-worst-orders {the worst reflection of the band is found whether it comes first or last} -body {
    set network [dict create cin 0.0 cbase 0.0]
    set lg [ideal_lg 1e-15]
    set first [amires::match::worst {{28e9 100.0 0.0} {29e9 50.0 0.0} {30e9 60.0 0.0}} $network $lg 1.0]
    set last [amires::match::worst {{28e9 60.0 0.0} {29e9 50.0 0.0} {30e9 100.0 0.0}} $network $lg 1.0]
    list [format %.4f $first] [format %.4f $last]
} -result {0.3333 0.3333}

test match-best-orders {the grid's best network is found at either end of the grid} -body {
    set rows [list [list 29.23e9 25.0 0.0]]
    set right [expr {25.0 / $w0}]
    set wrong [expr {60.0 / $w0}]
    set cin [expr {0.02 / $w0}]
    set a [amires::match::best_network $rows [dict create $right [ideal_lg $right] $wrong [ideal_lg $wrong]] [list 0.0 $cin] {0.0} 1.0]
    set b [amires::match::best_network $rows [dict create $wrong [ideal_lg $wrong] $right [ideal_lg $right]] [list $cin 0.0] {0.0} 1.0]
    list [expr {[dict get $a lg] == $right && [dict get $a cin] == $cin}] [expr {[dict get $b lg] == $right && [dict get $b cin] == $cin}]
} -result {1 1}

test match-grid-smallest-mim {a shunt MIM grid skips values between 0 and the kit's smallest MIM} -body {
    lmap value [amires::match::grid 0 20e-15 2.5e-15 1] {format %.1f [expr {$value * 1e15}]}
} -result {0.0 7.5 10.0 12.5 15.0 17.5 20.0}

# THE CHOICE OF LE
proc entry {le worst_db} {
    return [dict create le [dict create model [dict create l $le]] worst [expr {10 ** ($worst_db / 20.0)}]]
}

test match-choose-least {the least Le that reaches -15 dB is kept, in either order of the table} -body {
    set table [list [entry 70e-12 -14.0] [entry 80e-12 -15.2] [entry 90e-12 -16.0]]
    list [dict get [amires::match::choose $table -15] le model l] [dict get [amires::match::choose [lreverse $table] -15] le model l]
} -result {80e-12 80e-12}

test match-choose-just-past {-14.99 dB misses a -15 dB target and -15.01 dB reaches it} -body {
    set table [list [entry 70e-12 -14.99] [entry 80e-12 -15.01]]
    dict get [amires::match::choose $table -15] le model l
} -result 80e-12

test match-choose-none {when no Le reaches the target the largest is kept, in either order} -body {
    set table [list [entry 70e-12 -11.0] [entry 90e-12 -12.0] [entry 80e-12 -13.0]]
    list [dict get [amires::match::choose $table -15] le model l] [dict get [amires::match::choose [lreverse $table] -15] le model l]
} -result {90e-12 90e-12}

test match-choose-keep {an earlier Le that still reaches the target is kept over a lesser one, in either order} -body {
    set table [list [entry 70e-12 -15.2] [entry 80e-12 -15.5] [entry 90e-12 -16.0]]
    list [dict get [amires::match::choose $table -15 80e-12] le model l] \
        [dict get [amires::match::choose [lreverse $table] -15 80e-12] le model l]
} -result {80e-12 80e-12}

test match-choose-keep-lost {an earlier Le 0.01 dB short of the target gives way to the least that reaches it} -body {
    set table [list [entry 70e-12 -14.0] [entry 80e-12 -14.99] [entry 90e-12 -15.3]]
    dict get [amires::match::choose $table -15 80e-12] le model l
} -result 90e-12

# THE IMPEDANCE RUN'S DATA
proc impedance_file {name text} {
    set path [file join [scratch] match-$name.data]
    amires::tools::write_file $path $text
    return $path
}

test match-impedance-missing {a missing impedance file fails} -body {
    amires::match::read_impedance [file join [scratch] no-such-zb.data] 3
} -returnCodes error -match glob -result "*cannot read the base impedance*"

test match-impedance-garbled {a line of two numbers fails} -body {
    amires::match::read_impedance [impedance_file garbled "28e9 30 -20\n29e9 31\n30e9 32 -18\n31e9 33 -18\n32e9 34 -18\n"] 5
} -returnCodes error -match glob -result "*not 'frequency re im'*"

test match-impedance-short {a run with fewer frequencies than asked for fails} -body {
    amires::match::read_impedance [impedance_file short "25e9 30 -20\n26e9 31 -19\n27e9 32 -19\n28e9 33 -19\n29e9 34 -19\n"] 6
} -returnCodes error -match glob -result "*5 frequencies, not 6*"

# THE SIZED MATCH AGAINST THE RF BENCH
# The sizing's own S11 estimate, from the simulated base impedance and the
# coil model of Lg, must agree with the rf bench on the schematic at typ,
# which adds the record's wiring as signoff runs it
test match-estimate-against-bench {the sized match's worst S11 over the ripple band is the rf bench's within 1 dB at typ} -body {
    set rows [amires::match::base_impedance $sized [file join [scratch] match-base]]
    set lg [dict get [amires::coil::inductor [dict get $sized lg]] model]
    dict set lg l [dict get $sized lg L]
    set estimate [amires::match::worst [amires::match::band_rows $sized $rows] [dict get $sized match] $lg \
        [dict get $sized input block]]

    set folder [file join [scratch] match-bench]
    file delete -force $folder
    file mkdir $folder
    amires::tools::write_file [file join $folder header.spice] "[join [amires::lna::typ_header 1.2] \n]\n"
    set netlist ""
    foreach cell [list xfmr1 xfmr2 ind3 {*}[amires::bank::names] lna] {
        append netlist [amires::tools::read_file [file join $::root cells $cell.spice]]
    }
    amires::tools::write_file [file join $folder cells.spice] $netlist
    foreach {key value} [list SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file join $folder cells.spice] \
            SIGNOFF_DIR $folder SIGNOFF_TEMP 27] {
        set ::env($key) $value
    }
    set printed [amires::tools::parse_values [amires::bench::rf [file join $::root designs lna28.sized.tcl]] bench]
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
        unset ::env($key)
    }
    set bench [dict get $printed s11_max_db]
    list [expr {abs([db $estimate] - $bench) < 1.0}] [db $estimate] [format %.2f $bench]
} -match glob -result {1 *}

# THE INPUT'S COILS
test match-coils-drawn {Le and Lg of the sized record are what the coil model gives their geometry, within 3%} -body {
    lmap name {le lg} {
        set model [dict get [amires::coil::inductor [dict get $sized $name]] model]
        expr {abs([dict get $model l] / [dict get $sized $name L] - 1) < 0.03}
    }
} -result {1 1}

cleanupTests
