package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set record [amires::record::sized [file join $::root designs lna28.sized.tcl]]
set typ [amires::lna::typ_corner 1.2]
set models [amires::device::models]

proc bank_folder {name} {
    set folder [file join [scratch] bank-$name]
    file delete -force $folder
    return $folder
}

# CODES AND PORTS
test bank-code-bits {a code's bits come LSB first} -body {
    list [amires::bank::code_bits 1] [amires::bank::code_bits 8] [amires::bank::code_bits 11]
} -result {{1 0 0 0} {0 0 0 1} {1 1 0 1}}

test bank-code-past-15 {a code past the 4 bits fails} -body {
    amires::bank::code_bits 16
} -returnCodes error -match glob -result {*from 0 to 15*}

test bank-code-garbled {a code that is no number fails} -body {
    amires::bank::code_bits 8x
} -returnCodes error -match glob -result {*not '8x'*}

# With the bank cells placed
proc placed {} {
    set amires::circuit::ideal_banks 0
}
proc unplaced {} {
    set amires::circuit::ideal_banks 1
}

test bank-code-sources {load 1 at code 1 and load 3 at code 8: one bit of each at VCC} -setup placed -cleanup unplaced -body {
    set lines [amires::lna::code_sources {1 1 2 0 3 8}]
    lmap line $lines {expr {[string match "*\{vdd\}" $line] ? [lindex $line 1] : [continue]}}
} -result {t1_0 t3_3}

test bank-code-sources-missing {a code dict without load 2 fails} -setup placed -cleanup unplaced -body {
    amires::lna::code_sources {1 8 3 8}
} -returnCodes error -match glob -result {*no code for load 2*}

test bank-lna-ports {the LNA's trim ports follow its RF and supply ports, T1 bit 0 first} -setup placed -cleanup unplaced -body {
    list [lrange [amires::lna::ports] 3 8] [llength [amires::lna::ports]]
} -result {{VSS T1_0 T1_1 T1_2 T1_3 T2_0} 16}

test bank-lna-unplaced {without the bank cells the LNA has no trim ports and no bank instance} -body {
    set text [amires::lna::text $record ""]
    list [amires::lna::ports] [regexp {Xbank} $text] [amires::lna::code_sources 8]
} -result {{RFIN RFOUT VCC VSS} 0 {}}

test bank-lna-placed {with the bank cells the LNA holds one bank on each hot end, on its load's bits} -setup placed -cleanup unplaced -body {
    set text [amires::lna::text $record ""]
    regexp -all -inline -line {^Xbank\S+ \S+ T\d_0 T\d_1 T\d_2 T\d_3 VSS bank\S+$} $text
} -result {{Xbank1p c1 T1_0 T1_1 T1_2 T1_3 VSS bank1p} {Xbank1s s1 T1_0 T1_1 T1_2 T1_3 VSS bank1s} {Xbank2p c2 T2_0 T2_1 T2_2 T2_3 VSS bank2p} {Xbank2s s2 T2_0 T2_1 T2_2 T2_3 VSS bank2s} {Xbank3p c3 T3_0 T3_1 T3_2 T3_3 VSS bank3}}

# THE SHARE OF THE TANK
# A made-up swing with code 8 at 1 at every corner: the share is the least
# that holds, and a share just under it misses one corner
set swing {typ {0 0.40 8 1.0 15 1.50} slow_hot {0 0.42 8 0.95 15 1.40} fast_cold {0 0.38 8 1.0 15 1.55}}

test bank-share-just-short {a share 1% under the sized one misses the range at a corner} -body {
    set share [amires::size::bank_share 0.08 $swing]
    set down [expr {1.0 / 0.92 ** 2}]
    set up [expr {1.0 / 1.08 ** 2}]
    list [amires::size::share_holds $share $swing $down $up] \
        [amires::size::share_holds [expr {0.99 * $share}] $swing $down $up]
} -result {1 0}

test bank-share-corner-order {the share follows the worst corner whichever order the corners come in} -body {
    set reversed [dict create fast_cold [dict get $swing fast_cold] slow_hot [dict get $swing slow_hot] \
        typ [dict get $swing typ]]
    set typ_only [dict create typ [dict get $swing typ]]
    list [expr {[amires::size::bank_share 0.08 $swing] == [amires::size::bank_share 0.08 $reversed]}] \
        [expr {[amires::size::bank_share 0.08 $typ_only] < [amires::size::bank_share 0.08 $swing]}]
} -result {1 1}

test bank-share-out-of-reach {a bank whose code 15 gains too little can't reach the range} -body {
    amires::size::bank_share 0.08 {typ {0 0.9 8 1.0 15 1.05}} 0.02
} -returnCodes error -match glob -result {*no bank of these switches*}

# THE RANGE FIGURES
test bank-range-least-up {the least rise over the sides, in either order} -body {
    set a [amires::range::figures {one {0 33.0e9 8 30.0e9 15 27.0e9} two {0 32.37e9 8 30.0e9 15 27.0e9}}]
    set b [amires::range::figures {two {0 32.37e9 8 30.0e9 15 27.0e9} one {0 33.0e9 8 30.0e9 15 27.0e9}}]
    list [format %.2f [dict get $a up_pct]] [format %.2f [dict get $b up_pct]] [format %.2f [dict get $a down_pct]]
} -result {7.90 7.90 10.00}

test bank-range-least-down {the least fall over the sides, in either order} -body {
    set a [amires::range::figures {one {0 33.0e9 8 30.0e9 15 27.63e9} two {0 33.0e9 8 30.0e9 15 27.0e9}}]
    set b [amires::range::figures {two {0 33.0e9 8 30.0e9 15 27.0e9} one {0 33.0e9 8 30.0e9 15 27.63e9}}]
    list [format %.2f [dict get $a down_pct]] [format %.2f [dict get $b down_pct]]
} -result {7.90 7.90}

test bank-range-missing-code {a side without code 15 fails} -body {
    amires::range::figures {one {0 33.0e9 8 30.0e9}}
} -returnCodes error -match glob -result {*no f0 of one at code 15*}

test bank-range-uncoupled {load 1's k alone goes to 0} -body {
    set text [amires::tools::read_file [file join $::root cells xfmr1.spice]]
    append text [amires::tools::read_file [file join $::root cells xfmr2.spice]]
    set out [amires::range::uncoupled $text xfmr1]
    list [regexp {subckt xfmr1[^\n]*\n[^\n]* k=0 } $out] [regexp {subckt xfmr2[^\n]*\n[^\n]* k=0\.} $out]
} -result {1 1}

test bank-range-uncoupled-missing {a netlist without the cell fails} -body {
    amires::range::uncoupled ".subckt other P VCC S VSS\n.ends other\n" xfmr1
} -returnCodes error -match glob -result {*0 inductor3 lines*}

# SECOND COMPUTATION OF A BANK
# The record's C and Q at code 8 against the bank combined in Tcl from
# its parts simulated one at a time at 28 GHz: the unit MIM, the unit
# switch on and off at its drain, and the hold rhigh. Bit k is 2^k
# MIMs in series with 2^k switches and the hold across them.
proc part_admittance {folder element} {
    amires::tools::spiceinit $folder
    set values [amires::tools::ngspice $folder [join [list "* one part of a bank at 28 GHz" \
        {*}[amires::lna::header [amires::lna::typ_corner 1.2]] $element "Va a 0 dc 0 ac 1" ".control" \
        "ac lin 1 28g 28g" "let g = real(-i(Va))" "let b = imag(-i(Va))" "print g b" ".endc" ".end"] \n]]
    return [list [dict get $values g] [dict get $values b]]
}

proc times {value m} {
    return [lmap part $value {expr {$part * $m}}]
}

test bank-second-computation {each bank's C and Q at code 8 within 5% of its parts simulated one at a time and combined} -body {
    set results {}
    foreach name [amires::bank::names] {
        set devices [amires::bank::of $record $name]
        set um amires::netlist::um
        set folder [bank_folder second-$name]
        set mim [part_admittance $folder/mim "XC a 0 cap_cmim w=[$um [dict get $devices side]] l=[$um [dict get $devices side]]"]
        set switch "sg13_lv_nmos w=[$um [dict get $devices switch]] l=[$um [dict get $devices length]]\
            ng=[dict get $devices fingers]"
        set on [part_admittance $folder/on "XM a g 0 0 $switch\nVg g 0 dc 1.2"]
        set off [part_admittance $folder/off "XM a g 0 0 $switch\nVg g 0 dc 0"]
        set hold [part_admittance $folder/hold "XR a 0 0 rhigh w=[$um [dict get $devices hold_w]] l=[$um [dict get $devices hold_l]]"]
        set total {0.0 0.0}
        foreach k {0 1 2 3} bit [amires::bank::code_bits 8] {
            set m [expr {double(1 << $k)}]
            set node [amires::device::add [times [expr {$bit ? $on : $off}] $m] $hold]
            set series [amires::device::add [amires::device::div {1.0 0.0} [times $mim $m]] \
                [amires::device::div {1.0 0.0} $node]]
            set total [amires::device::add $total [amires::device::div {1.0 0.0} $series]]
        }
        lassign $total g b
        set c [expr {$b / (2 * acos(-1) * 28e9)}]
        set q [expr {$b / $g}]
        set stated [dict get $record banks $name]
        lappend results [expr {abs($c / [dict get $stated C8] - 1) < 0.05 && abs($q / [dict get $stated Q8] - 1) < 0.05}]
    }
    set results
} -result {1 1 1 1 1}

# THE SWITCHES' NOISE
# A bank as a shunt across a 50 ohm line at 27 C, every bit off and every
# bit on: a passive shunt of conductance G has F = 1 + G Rs, so .sp's
# noise figure must match that within 0.05 dB. A switch model whose noise
# is wrong (negative, as the kit's thick-oxide NMOS fully on) reads low.
test bank-switch-noise {.sp's noise figure of a bank across the line is that of its conductance, switches off and on} -body {
    set devices [amires::bank::of $record bank1p]
    set results {}
    foreach code {0 15} {
        set folder [bank_folder noise-$code]
        set bank [list {*}[amires::bank::subckt bank $devices "under test"] "Xbank line b0 b1 b2 b3 0 bank"]
        foreach k {0 1 2 3} bit [amires::bank::code_bits $code] {
            lappend bank "Vb$k b$k 0 dc [expr {$bit ? 1.2 : 0}]"
        }
        amires::tools::spiceinit $folder
        set values [amires::tools::ngspice $folder [join [list "* a bank across a 50 ohm line, code $code" \
            {*}[amires::lna::header $typ] {*}$bank "V1 line 0 dc 0 ac 1 portnum 1 z0 50" "Rthrough line out 1m" \
            "V2 out 0 dc 0 ac 0 portnum 2 z0 50" ".control" "sp lin 3 27g 29g 1" "let nf28 = real(nf\[1\])" "print nf28" \
            ".endc" ".end"] \n]]
        set g [lindex [part_admittance $folder/g [join [string map {line a} $bank] \n]] 0]
        set hand [expr {10 * log10(1 + $g * 50)}]
        # Every bit off leaves almost no conductance, so that figure must
        # not read below 0; every bit on must read a figure that counts
        lappend results [near [dict get $values nf28] $hand 0.05] \
            [expr {$code == 0 ? [dict get $values nf28] >= 0 : $hand > 0.01}]
    }
    set results
} -result {1 1 1 1}

cleanupTests
