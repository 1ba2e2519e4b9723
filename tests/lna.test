package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set sized_path [file join $::root designs lna28.sized.tcl]
set sized [amires::record::sized $sized_path]
set corners [amires::size::corners [file join $::root signoff lna.limits.toml]]

proc fresh_folder {name} {
    set folder [file join [scratch] lna-$name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc run_bench {name bench corner {extra {}}} {
    return [amires::lna::run_bench [fresh_folder $name] $bench $corner $extra]
}

# THE SCHEMATIC
test lna-netlist-ports {the LNA's netlist has the ports RFIN, RFOUT, VCC and VSS} -body {
    set out [file join [fresh_folder netlist] lna.spice]
    amires::netlist::write lna $sized_path $out
    regexp -line -inline {^\.subckt lna .*$} [amires::tools::read_file $out]
} -result {{.subckt lna RFIN RFOUT VCC VSS}}

test lna-netlist-committed {cells/lna.spice is what amires netlist writes from the sized record} -body {
    set out [file join [fresh_folder committed] lna.spice]
    amires::netlist::write lna $sized_path $out
    expr {[amires::tools::read_file $out] eq [amires::tools::read_file [file join $::root cells lna.spice]]}
} -result 1

test lna-netlist-devices {three stages on their sinks, Le and Lg as inductor2, each load with its decoupling} -body {
    set text [amires::tools::read_file [file join $::root cells lna.spice]]
    set found {}
    foreach pattern {
        {^XQ1_1 c1 b1 e1 VSS npn13G2 Nx=2$} {^XQ2_1 c2 b2 tail2 VSS npn13G2 Nx=1$} {^XQ3_1 c3 b3 tail3 VSS npn13G2 Nx=1$}
        {^XLe e1 tail1 VSS inductor2 } {^XLg in b1 VSS inductor2 } {^Xload1 c1 VCC s1 VSS xfmr1$}
        {^Xload2 c2 VCC s2 VSS xfmr2$} {^Xload3 c3 VCC VSS ind3$} {^XCout c3 RFOUT cap_cmim }
        {^XCd1 VCC VSS cap_cmim } {^XCd2 VCC VSS cap_cmim } {^XCd3 VCC VSS cap_cmim }
    } {
        lappend found [regexp -line $pattern $text]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test lna-stage-degeneration {stage 3 with re in the record has its emitter on an rppd of that value to its sink, and without it on the sink} -body {
    set record [amires::record::sized $sized_path]
    dict set record stage3 units 1
    set plain [amires::lna::stage_device $record 3 c3]
    dict set record stage3 re 4
    set lines [amires::lna::stage_device $record 3 c3]
    regexp {w=(\S+)u l=(\S+)u m=(\d+)} [lindex $lines 1] -> w l m
    list $plain [lindex $lines 0] [format %.2f [expr {[amires::tank::rppd_ohm [expr {$w * 1e-6}] [expr {$l * 1e-6}]] / $m}]]
} -result {{{XQ3 c3 b3 tail3 VSS npn13G2 Nx=3}} {XQ3 c3 b3 e3 VSS npn13G2 Nx=3} 4.00}

test lna-stage-units {a stage of three units is three npn13G2 of one emitter on the same nodes, and its degeneration is shared} -body {
    set record [amires::record::sized $sized_path]
    dict set record stage3 units 3
    dict set record stage3 re 4
    set lines [amires::lna::stage_device $record 3 c3]
    list [lrange $lines 0 2] [lrange [lindex $lines 3] 0 2]
} -result {{{XQ3_1 c3 b3 e3 VSS npn13G2 Nx=1} {XQ3_2 c3 b3 e3 VSS npn13G2 Nx=1} {XQ3_3 c3 b3 e3 VSS npn13G2 Nx=1}} {XRd3 e3 tail3}}

# Each stage is drawn as its units, and the emitters add up to the record's
test lna-netlist-units {each stage holds the record's units and emitters} -body {
    set text [amires::tools::read_file [file join $::root cells lna.spice]]
    set result {}
    foreach {name nx count} [list XQ1 [dict get $sized stage1 nx] [dict get $sized stage1 units] \
            XQ2 [dict get $sized stage2 nx] [dict get $sized stage2 units] \
            XQ3 [dict get $sized stage3 nx] [dict get $sized stage3 units]] {
        set emitters 0
        set found 0
        foreach {- unit each} [regexp -all -inline -line "^(${name}(?:_\\d+)?) .* npn13G2 Nx=(\\d+)\$" $text] {
            incr found
            incr emitters $each
        }
        lappend result [expr {$found == $count && $emitters == $nx}]
    }
    set result
} -result {1 1 1}

# The dc and startup benches are decks of their own, so their sums must
# name every unit of the netlist
test lna-benches-sum-units {the dc and startup benches sum every unit of each stage} -body {
    set text [amires::tools::read_file [file join $::root cells lna.spice]]
    set dc [amires::tools::read_file [file join $::root benches dc.sp]]
    set startup [amires::tools::read_file [file join $::root benches startup.sp]]
    set result {}
    foreach n {1 2 3} {
        set units [lmap {- unit} [regexp -all -inline -line "^(XQ${n}(?:_\\d+)?) " $text] {string tolower $unit}]
        foreach {deck pattern} [list $dc "^let ic${n}_ma = (.*)\$" $startup "^let ic$n = (.*)\$"] {
            regexp -line $pattern $deck -> sum
            set probes [lmap {- unit} [regexp -all -inline {@q\.x1\.([a-z0-9_]+)\.qnpn13g2} $sum] {set unit}]
            lappend result [expr {[lsort $probes] eq [lsort $units]}]
        }
    }
    set result
} -result {1 1 1 1 1 1}

test lna-netlist-no-ideal {every device of the LNA is a kit device, a coil model or a cell} -body {
    set text [amires::tools::read_file [file join $::root cells lna.spice]]
    set odd {}
    foreach line [split $text \n] {
        if {$line eq "" || [string match {[*.]*} $line]} {
            continue
        }
        if {![string match X* $line]} {
            lappend odd [lindex $line 0]
        }
    }
    set odd
} -result {}

test lna-base-feed-at-least-2k {each base is fed through at least 2 kohm of rppd} -body {
    set text [amires::tools::read_file [file join $::root cells lna.spice]]
    set values {}
    foreach n {1 2 3} {
        if {![regexp -line "^XRb$n VCC b$n VSS rppd w=(\\S+) l=(\\S+)$" $text -> w l]} {
            lappend values missing
            continue
        }
        lappend values [expr {[amires::tank::rppd_ohm [amires::record::number $w] [amires::record::number $l]] >= 2000}]
    }
    set values
} -result {1 1 1}

# The dc bench's VCE list holds the collector and emitter of every
# npn13G2 of the cell, so that vce_max_v is the largest of all
test lna-dc-bench-every-npn {the dc bench takes VCE of each npn13G2 of cells/lna.spice, once for the units of an array} -body {
    set net {{node} {expr {$node eq "VSS" ? "vss" : "x1.$node"}}}
    set wanted {}
    foreach line [split [amires::tools::read_file [file join $::root cells lna.spice]] \n] {
        if {[regexp {^X\S+ (\S+) \S+ (\S+) \S+ npn13G2 } $line -> c e]} {
            lappend wanted "v([apply $net $c]) - v([apply $net $e])"
        }
    }
    set taken {}
    foreach line [split [amires::tools::read_file [file join $::root benches dc.sp]] \n] {
        if {[regexp {^let vce\[\d+\] = (.*)$} $line -> pair]} {
            lappend taken $pair
        }
    }
    set wanted [lsort -unique $wanted]
    list [llength $wanted] [expr {$wanted eq [lsort $taken]}]
} -result {4 1}

# HAND VALUES
test lna-sink-units {3.6, 1.2 and 4.25 mA in sink units of 200 uA are 18, 6 and 21 units} -body {
    set record $sized
    dict set record bias sink current 200e-6
    foreach n {1 2 3} ic {3.6e-3 1.2e-3 4.25e-3} {
        dict set record stage$n ic $ic
    }
    lmap n {1 2 3} {amires::lna::sink_units $record $n}
} -result {18 6 21}

test lna-sink-units-least {a stage of less than half a unit's current still has one unit} -body {
    set record $sized
    dict set record stage2 ic 50e-6
    amires::lna::sink_units $record 2
} -result 1

test lna-output-match-hand {200 ohm at 30 GHz: Q 1.732, a series 61.26 fF, 45.94 fF in parallel} -body {
    set match [amires::size::output_match 200.0 [expr {2 * acos(-1) * 30e9}]]
    list [format %.3f [dict get $match q]] [format %.2f [expr {[dict get $match series] * 1e15}]] \
        [format %.2f [expr {[dict get $match parallel] * 1e15}]]
} -result {1.732 61.26 45.94}

test lna-output-match-at-port {a series capacitor can't present the port's own 50 ohm} -body {
    amires::size::output_match 50.0 [expr {2 * acos(-1) * 30e9}]
} -returnCodes error -match glob -result "*must present 50.0 ohm*"

test lna-output-match-just-above-port {51 ohm is reachable, with a Q of 0.141} -body {
    format %.3f [dict get [amires::size::output_match 51.0 [expr {2 * acos(-1) * 30e9}]] q]
} -result 0.141

test lna-coil-deck-one-turn {a single ring's s is its lead gap of 3 um} -body {
    amires::lna::coil_deck {coil {metal TopMetal2 turns 1 width 5e-6 spacing 0 diameter 36.17e-6}}
} -result {w 5.0 s 3.0 d 36.17 nr_r 1}

test lna-coil-deck-two-turns {a spiral's s is its spacing} -body {
    amires::lna::coil_deck {coil {metal TopMetal2 turns 2 width 2e-6 spacing 2.5e-6 diameter 40e-6}}
} -result {w 2.0 s 2.5 d 40.0 nr_r 2}

# INPUT MATCH
# The first values of doc/lna.md: the npn13G2 of stage 1 at its bias,
# jwLe added to every entry of its Z matrix, and a 200 ohm load, give
# Zin = Z11 - Z12 Z21 / (Z22 + ZL) at 29 GHz
proc input_impedance {le zl} {
    set y [amires::device::at [amires::device::run [fresh_folder input-device] 3.6e-3 8 1.2] 29e9]
    dict with y {}
    set det [amires::device::sub [amires::device::mul $y11 $y22] [amires::device::mul $y12 $y21]]
    set jwl [list 0.0 [expr {2 * acos(-1) * 29e9 * $le}]]
    foreach {name value sign} [list z11 $y22 1 z12 $y12 -1 z21 $y21 -1 z22 $y11 1] {
        set z [amires::device::div [list [expr {$sign * [lindex $value 0]}] [expr {$sign * [lindex $value 1]}]] $det]
        set $name [amires::device::add $z $jwl]
    }
    set zin [amires::device::sub $z11 [amires::device::div [amires::device::mul $z12 $z21] \
        [amires::device::add $z22 [list $zl 0.0]]]]
    return [list [format %.1f [lindex $zin 0]] [format %.1f [lindex $zin 1]]]
}

test lna-input-without-le {stage 1 alone into 200 ohm: Zin is 16.5 - j19.5 ohm at 29 GHz} -body {
    input_impedance 0 200.0
} -result {16.5 -19.5}

test lna-input-with-le {with Le = 70 pH: Zin is 35.5 - j10.8 ohm at 29 GHz} -body {
    input_impedance 70e-12 200.0
} -result {35.5 -10.8}

test lna-input-l-match {the L-match from 35.5 ohm to 50 ohm: Lg 182 pH and a shunt 70 fF at 29.23 GHz} -body {
    set w [expr {2 * acos(-1) * 29.23e9}]
    set q [expr {sqrt(50 / 35.5 - 1)}]
    list [format %.0f [expr {($q * 35.5 + 10.8) / $w * 1e12}]] [format %.0f [expr {$q / 50 / $w * 1e15}]]
} -result {182 70}

# RECORD
test lna-record-no-bias {a design record without its bias fails and names the key} -body {
    amires::record::read [record_without bias]
} -returnCodes error -match glob -result "*bias: missing key"

test lna-record-rb-under-2k {a base feed of 1.9 kohm is under the 2 kohm floor} -body {
    amires::record::read [record_with {bias rb} 1.9k]
} -returnCodes error -match glob -result "*bias.rb: must be at least 2000*"

test lna-record-garbled-sinks {a sized record whose sink rppd is not a number fails} -body {
    amires::record::read [record_with {sinks r1} 1o75]
} -returnCodes error -match glob -result "*sinks.r1: not a number*"

# BIAS SEARCH
test lna-bias-search-unreachable {30 mA in stage 3 is out of the bias search's reach and fails} -body {
    set record $sized
    dict set record stage3 ic 30e-3
    amires::lna::bias_search $record [fresh_folder bias-unreachable]
} -returnCodes error -match glob -result "*bias search did not set the stage currents*"

# BENCHES ON THE SCHEMATIC
# A bench deck with lines added before its print
proc bench_with {name bench corner lines} {
    set folder [fresh_folder $name]
    set deck [amires::lna::bench_deck $bench $corner]
    set at [string first "print icc_ma" $deck]
    set deck "[string range $deck 0 $at-1][join $lines \n]\n[string range $deck $at end]"
    amires::tools::spiceinit $folder
    return [amires::tools::ngspice $folder $deck]
}

# The master current at typ from Ohm's law on the drawn XRm, between the
# clamp node and the master diode's gate
test lna-master-current-hand {the dc bench's master current at typ is (Vd - Vg) over the drawn XRm within 2%} -body {
    set text [amires::tools::read_file [file join $::root cells lna.spice]]
    regexp -line {^XRm d g VSS rppd w=(\S+) l=(\S+)$} $text -> w l
    set r [amires::tank::rppd_ohm [amires::record::number $w] [amires::record::number $l]]
    set printed [bench_with master dc [dict get $corners typ] [list "let vd = v(x1.d)" "let vg = v(x1.g)" "print vd vg"]]
    set hand [expr {([dict get $printed vd] - [dict get $printed vg]) / $r}]
    list [expr {abs([dict get $printed master_ua] * 1e-6 / $hand - 1) <= 0.02}] \
        [format "%.1f and %.1f uA" [dict get $printed master_ua] [expr {$hand * 1e6}]]
} -match glob -result {1 *}

test lna-startup-settles {the startup bench at typ settles} -body {
    dict get [run_bench startup startup [dict get $corners typ]] settled
} -result 1.000000e+00

# The master diode's gate is shorted to VSS in the transient, from its
# start until release, while the operating point is taken with it free
proc hold_lines {release} {
    return [list "Shold x1.g vss hold 0 holding" "Vhold hold 0 dc 0 pwl(0 1 $release 1 [expr {$release + 10e-9}] 0)" \
        ".model holding sw vt=0.5 ron=1 roff=1g"]
}

test lna-startup-master-held {with the master held off to the end the startup bench prints settled = 0} -body {
    dict get [run_bench held startup [dict get $corners typ] [hold_lines 7e-6]] settled
} -result 0.000000e+00

# The bias has no start-up device, because no node of it can rest
# without current: released at 2 us, it settles
test lna-startup-recovers {held off until 2 us and then let go, the bias starts again and settles} -body {
    dict get [run_bench released startup [dict get $corners typ] [hold_lines 2e-6]] settled
} -result 1.000000e+00

# The sinks hold their currents at slow_hot, the corner of least headroom:
# with VCC 50 mV under the row's 1.08 V, each emitter and so each sink's
# drain falls by about 50 mV, and a sink out of saturation would let its
# current fall with it
test lna-sinks-hold-slow-hot {at 85 C with VCC at 1.03 V each stage current lies within 2% of its value at 1.08 V} -body {
    set corner [dict get $corners slow_hot]
    set at [run_bench sinks-rated dc $corner]
    dict set corner vdd [expr {[dict get $corner vdd] - 0.05}]
    set under [run_bench sinks-under dc $corner]
    set changes [lmap n {1 2 3} {expr {[dict get $under ic${n}_ma] / [dict get $at ic${n}_ma] - 1}}]
    list {*}[lmap change $changes {expr {abs($change) <= 0.02}}] \
        [join [lmap change $changes {format %+.1f%% [expr {100 * $change}]}] ", "]
} -match glob -result {1 1 1 *}

# An extra load on VCC in the transient alone moves the supply current
# by a known share of its operating point
proc extra_draw {share} {
    set printed [run_bench draw-op dc [dict get $::corners typ]]
    set current [expr {[dict get $printed icc_ma] * 1e-3 * $share}]
    set name [string map {. p - m} $share]
    set lines [list "Iextra vcc vss dc 0 pwl(0 0 1u $current 6u $current)"]
    return [dict get [run_bench draw-$name startup [dict get $::corners typ] $lines] settled]
}

test lna-startup-just-within {4.5% more supply current still counts as settled} -body {
    extra_draw 0.045
} -result 1.000000e+00

test lna-startup-just-past {5.5% more supply current is not settled} -body {
    extra_draw 0.055
} -result 0.000000e+00

test lna-startup-just-past-below {5.5% less supply current is not settled} -body {
    extra_draw -0.055
} -result 0.000000e+00

test lna-startup-no-stage-current {a bench that names a device the cell lacks does not print settled = 1} -body {
    set folder [fresh_folder missing-device]
    amires::tools::spiceinit $folder
    set deck [string map {@q.x1.xq2_1.qnpn13g2 @q.x1.xq9_1.qnpn13g2} [amires::lna::bench_deck startup [dict get $corners typ]]]
    if {[catch {amires::tools::ngspice $folder $deck} printed]} {
        return refused
    }
    expr {[dict exists $printed settled] ? [dict get $printed settled] : "none"}
} -match regexp -result {^(refused|none|0\.0+e\+00)$}

# LE HALVED
# Design review R6: with Le halved, S11 at typ must pass the row's -10 dB
# by at least 1 dB somewhere in the ripple band, or the fault
# half_degeneration is too close to call. The fault's own patch is applied
# to a copy of the sized record, and the LNA of that copy runs through the
# rf bench at typ with the record's wiring, as signoff runs it.
test lna-le-halved-r6 {with Le halved the rf bench at typ gives S11 at least 1 dB above -10 dB} -body {
    set folder [fresh_folder le-halved]
    file mkdir [file join $folder designs]
    file copy [file join $::root designs lna28.sized.tcl] [file join $folder designs lna28.sized.tcl]
    lassign [run_command patch -s -p1 -d $folder -i [file join $::root tests faults half_degeneration.patch]] code output
    if {$code} {
        error "the fault's patch does not apply: $output"
    }
    set record [file join $folder designs lna28.sized.tcl]
    set netlist ""
    foreach cell [list xfmr1 xfmr2 ind3 {*}[amires::bank::names]] {
        append netlist [amires::tools::read_file [file join $::root cells $cell.spice]]
    }
    append netlist [amires::lna::text [amires::record::sized $record] $record]
    amires::tools::write_file [file join $folder header.spice] "[join [amires::lna::typ_header 1.2] \n]\n"
    amires::tools::write_file [file join $folder cells.spice] $netlist
    foreach {key value} [list SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file join $folder cells.spice] \
            SIGNOFF_DIR $folder SIGNOFF_TEMP 27] {
        set ::env($key) $value
    }
    set failed [catch {amires::tools::parse_values [amires::bench::rf $record] bench} printed]
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
        unset ::env($key)
    }
    if {$failed} {
        error $printed
    }
    set s11 [dict get $printed s11_max_db]
    list [expr {$s11 >= -9.0}] [format %.2f $s11]
} -match glob -result {1 *}

cleanupTests
