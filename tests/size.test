package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set design_path [file join $::root designs lna28.tcl]
set geometry [dict get [amires::record::read $design_path] geometry]
set band {25.5e9 33.5e9}
set ripple_band {26.5e9 32.5e9}
set stagger_loads {1 {k 0.205 Q1 6 Q2 4.16} 2 {k 0.205 Q1 6 Q2 4.16}}

proc relative {got want} {
    return [expr {abs($got / $want - 1)}]
}

# Emptied first, so that no earlier run's files are read
proc fresh {name} {
    set folder [file join [scratch] size-$name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc scratch_text {folder name text} {
    set path [file join [fresh $folder] $name]
    amires::tools::write_file $path $text
    return $path
}

# GEOMETRY SEARCH
test size-transformer-target {the nested form meets L1 225 pH, L2 312 pH and k 0.182 at 30 GHz within 3%, 3% and 5%} -body {
    set targets {L1 225e-12 L2 312e-12 k 0.182}
    set model [dict get [amires::size::transformer [dict get $geometry transformer] 30e9 $targets] model]
    list [expr {[relative [dict get $model l1] 225e-12] <= 0.03}] \
        [expr {[relative [dict get $model l2] 312e-12] <= 0.03}] \
        [expr {[relative [dict get $model k] 0.182] <= 0.05}]
} -result {1 1 1}

test size-inductor-target {the spiral meets L 350 pH at 30 GHz within 3%} -body {
    set model [dict get [amires::size::inductor [dict get $geometry inductor] 30e9 350e-12] model]
    expr {[relative [dict get $model l] 350e-12] <= 0.03}
} -result 1

test size-transformer-unreachable {a k of 0.6 is beyond the nested form} -body {
    amires::size::transformer [dict get $geometry transformer] 30e9 {L1 225e-12 L2 312e-12 k 0.6}
} -returnCodes error -match glob -result "no geometry of the nested form meets*k 0.6*"

test size-inductor-unreachable {an L of 20 pH is below any drawable spiral} -body {
    amires::size::inductor [dict get $geometry inductor] 30e9 20e-12
} -returnCodes error -match glob -result "no spiral of*"

# DEVICE CAPACITANCE
# The collector C of stage 2 from its admittance run is held to a
# transient of the same device, with the base at the bias that the run
# found. The SIN source carries the 1.2 V as its offset, because ngspice
# takes the DC value for the operating point alone and runs the transient
# about the offset.
test size-device-collector-transient {the collector C at 30 GHz agrees with a transient of the same npn13G2 within 10%} -body {
    set folder [fresh device-ac]
    set admittance [amires::device::run $folder 2.8e-3 2 1.2]
    lassign [amires::device::collector_shorted $admittance 30e9] c
    set vbe [dict get [amires::tools::parse_values [amires::tools::read_file [file join $folder run.log]] \
        [file join $folder run.log]] vbe_bias]

    # Ten periods to settle, then ten to integrate over
    set period [expr {1.0 / 30e9}]
    set start [format %.6e [expr {10 * $period}]]
    set stop [format %.6e [expr {20 * $period}]]
    set values [amires::tools::ngspice [fresh device-tran] [format {* amires size test: collector C of npn13G2 from a transient
.lib %s/cornerHBT.lib hbt_typ
.temp 27
X1 c b 0 0 npn13G2 Nx=2
Vb b 0 dc %s
Vc c 0 dc 1.2 sin(1.2 1m 30g)
.control
tran 0.05p %s %s 0.05p
linearize
let w = 2 * pi * 30e9
let quadrature = -i(Vc) * cos(w * time)
meas tran area integ quadrature from=%s to=%s
let ctran = 2 * area / ((%s - %s) * 1m * w)
print ctran
.endc
.end
} [amires::device::models] $vbe $stop $start $start $stop $stop $start]]
    expr {[relative $c [dict get $values ctran]] < 0.10}
} -result 1

# THE DESIGN RECORD
proc design_without {path} {
    set record [amires::record::text $::design_path]
    dict unset record {*}$path
    return [record_file design-without-[join $path -] $record]
}

foreach {name path key} {
    size-record-no-ic {stage2 ic} stage2.ic
    size-record-no-nx {stage1 nx} stage1.nx
} {
    test $name "a design record without $key fails at the record check and names the key" -body {
        set copy [design_without $path]
        set out [file join [scratch] size-out.tcl]
        file delete $out
        lassign [amires_run size --record $copy --out $out] code output
        list $code [string match "*$copy: $key: missing key*" $output] [file exists $out]
    } -result {1 1 0}
}

# A copy of the design record under a name of its own, with one change
proc own_design {name path value} {
    set record [amires::record::text $::design_path]
    if {[llength $path]} {
        dict set record {*}$path $value
    }
    set out [file join [scratch] $name]
    amires::tools::write_file $out $record
    return $out
}

# With no ngspice on PATH, the first run would fail on that; a check that
# comes first names the record's fault instead
test size-check-before-runs {a ripple target above the limit fails before any ngspice run} -body {
    set copy [own_design my_lna.tcl {lna ripple target} 4.5]
    set out [file join [scratch] my_lna.sized.tcl]
    file delete $out
    lassign [run_command env PATH=[file join [scratch] no-tools] [info nameofexecutable] \
        [file join $::root bin amires] size --record $copy --out $out] code output
    list $code [string match "*my_lna.tcl: lna.ripple.target: 4.5 dB lies above the limit of 4 dB*" $output] \
        [file exists $out]
} -result {1 1 0}

test size-check-supply-slipped {a supply of 12 V fails before any ngspice run, naming lna.vcc} -body {
    set copy [own_design supply.tcl {lna vcc} 12]
    set out [file join [scratch] supply.sized.tcl]
    file delete $out
    lassign [run_command env PATH=[file join [scratch] no-tools] [info nameofexecutable] \
        [file join $::root bin amires] size --record $copy --out $out] code output
    list $code [string match "*supply.tcl: lna.vcc: 12 V lies outside the specification's supply of 1.08 to 1.32 V*" \
        $output] [file exists $out]
} -result {1 1 0}

# SUPPLY RANGE OF THE SPECIFICATION
# The ends pass, a step of 10 mV past either end fails, as do the slipped
# decimal points 0.12 V and 12 V
foreach {name vcc} {low 1.08 high 1.32} {
    test size-check-supply-$name "a supply of $vcc V passes the check" -body {
        set copy [own_design supply.tcl {lna vcc} $vcc]
        amires::size::check_design [amires::record::read $copy] $copy
    } -result {}
}
foreach {name vcc} {below 1.07 above 1.33 tenth 0.12 tenfold 12} {
    test size-check-supply-$name "a supply of $vcc V fails the check, naming lna.vcc" -body {
        set copy [own_design supply.tcl {lna vcc} $vcc]
        amires::size::check_design [amires::record::read $copy] $copy
    } -returnCodes error -result "[file join [scratch] supply.tcl]: lna.vcc: $vcc V lies outside the specification's\
        supply of 1.08 to 1.32 V"
}

test size-check-supply-missing {a record without a supply fails, naming lna.vcc} -body {
    set record [amires::record::text $::design_path]
    dict unset record lna vcc
    set copy [file join [scratch] supply.tcl]
    amires::tools::write_file $copy $record
    amires::record::read $copy
} -returnCodes error -result "[file join [scratch] supply.tcl]: lna.vcc: missing key"

test size-check-just-within {a ripple target equal to the limit passes the check} -body {
    set copy [own_design my_lna.tcl {lna ripple target} 4]
    amires::size::check_design [amires::record::read $copy] $copy
} -result {}

test size-check-ripple-band {a ripple band outside the band and an Le range upside down are both named} -body {
    set copy [own_design other.tcl {lna ripple high} 34g]
    set record [amires::record::read $copy]
    dict set record input le low 130e-12
    amires::size::check_design $record $copy
} -returnCodes error -match glob -result "*other.tcl: lna.ripple: the ripple band must lie inside lna.band;\
    input.le: low must not lie above high"

test size-check-units {units that do not divide a stage's emitters, and a unit of 12 emitters, are both named} -body {
    set copy [own_design units.tcl {stage1 units} 3]
    set record [amires::record::read $copy]
    dict set record stage2 nx 24
    amires::size::check_design $record $copy
} -returnCodes error -match glob -result "*units.tcl: stage1: nx 8 is no whole number of emitters in each of 3 units;\
    stage2: a unit of 12 emitters is past the npn13G2's 10"

test size-check-units-just-within {a unit of 10 emitters passes the check} -body {
    set copy [own_design units.tcl {stage2 nx} 20]
    amires::size::check_design [amires::record::read $copy] $copy
} -result {}

test size-record-any-name {a sized record written from a design record of any name reads} -body {
    set record [amires::record::text [file join $::root designs lna28.sized.tcl]]
    dict set record generated from my_own_lna.tcl
    dict get [amires::record::sized [record_file own-name $record]] generated from
} -result my_own_lna.tcl

test size-record-name-path {a sized record whose source names a folder fails} -body {
    set record [amires::record::text [file join $::root designs lna28.sized.tcl]]
    dict set record generated from designs/lna28.tcl
    amires::record::sized [record_file folder-name $record]
} -returnCodes error -match glob -result "*generated.from: not the name of a .tcl file: 'designs/lna28.tcl'"

# LIMITS OF THE SIZING'S CHECKS
# Range 0.08 from code 8:
#   down by 8% at code 15: (1 / 0.92^2 - 1) / 7 = 0.181474 / 7 = 0.0259249
#   up by 8% at code 0:    (1 - 1 / 1.08^2) / 8 = 0.142661 / 8 = 0.0178326
#   share = 8 x 0.0259249 = 0.207399
# An ideal bank keeps nothing at code 0 and 15 / 8 at code 15.
test size-bank-share {the ideal bank's share for a range of 8% is the hand value} -body {
    expr {abs([amires::size::bank_share 0.08 {typ {0 0.0 8 1.0 15 1.875}}] - 0.207399) < 1e-6}
} -result 1

# With the units at 0.9 and the share y = 8 u: code 15 needs
# (1 - y + 1.6875 y) >= 1.18147 (1 - 0.1 y), so y >= 0.18147 / 0.805647 = 0.22525,
# and code 0 needs (1 - y) <= 0.857339 (1 - 0.1 y), so y >= 0.15604
test size-bank-share-corner {the ideal bank's share with the MIM units at 0.9 at a corner is the hand value} -body {
    expr {abs([amires::size::bank_share 0.08 {typ {0 0.0 8 1.0 15 1.875} wcs {0 0.0 8 0.9 15 1.6875}}] - 0.22525) < 1e-4}
} -result 1

# l 225 pH, qc 27.5, q 6 at 30 GHz, where w l = 42.4115 ohm:
#   tank  1 / (6 x 42.4115 x (1 + 1 / 27.5^2)) = 1 / 254.8055 = 3.92456 mS
#   coil  1 / (42.4115 x (27.5 + 1 / 27.5)) = 1 / 1167.858 = 0.856268 mS
#   g     3.92456 - 0.856268 = 3.06829 mS leaves nothing for the rppd
set rppd_case [list 225e-12 27.5 6 [expr {2 * acos(-1) * 30e9}]]
set g_full 3.06829e-3

test size-rppd-past {devices 1% above the hand conductance leave no room for an rppd} -body {
    amires::size::rppd_conductance "stage 3" {*}$rppd_case [expr {1.01 * $g_full}]
} -returnCodes error -match glob -result "stage 3: the coil and the devices alone bring the tank to Q = 5.95, below the target of 6"

test size-rppd-within {devices 1% below the hand conductance leave 1% of it to the rppd} -body {
    set rest [amires::size::rppd_conductance "stage 3" {*}$rppd_case [expr {0.99 * $g_full}]]
    expr {[relative $rest [expr {0.01 * $g_full}]] < 0.01}
} -result 1

# THE TUNING OF A SIDE
# A lossless coil of 281.4 pH, 20 fF fixed and a rest of 30 fF and 0.5 mS
# make a parallel RLC. For f0 = 30 GHz the whole capacitance is 100 fF, so
# the MIM takes 50 fF, and for Q = 5 the whole conductance is
# w0 100 fF / 5 = 3.76991 mS, so the rppd takes 3.26991 mS.
set w30 [expr {2 * acos(-1) * 30e9}]
set l100 [expr {1.0 / ($w30 * $w30 * 100e-15)}]

proc rlc_part {c g} {
    return [amires::size::first_part $::l100 1e12 30e9 5 20e-15 [amires::size::constant_rest $c $g] 0]
}

test size-tune-rlc {a side tuned to 30 GHz and Q 5 takes the hand MIM and rppd} -body {
    set part [amires::size::tune "stage 1 primary" [rlc_part 30e-15 0.5e-3] 30e9 5]
    list [expr {[relative [dict get $part cvar] 50e-15] < 0.002}] \
        [expr {[relative [dict get $part g] 3.26991e-3] < 0.003}]
} -result {1 1}

test size-tune-past {a rest 1% above the whole conductance leaves no rppd for Q 5} -body {
    amires::size::tune "stage 2 primary" [rlc_part 30e-15 [expr {1.01 * 3.76991e-3}]] 30e9 5
} -returnCodes error -match glob -result "stage 2 primary: the coil and the circuit alone bring the tank to Q = 4.95, below the target of 5"

test size-tune-within {a rest 1% below the whole conductance leaves 1% of it to the rppd} -body {
    set part [amires::size::tune "stage 2 primary" [rlc_part 30e-15 [expr {0.99 * 3.76991e-3}]] 30e9 5]
    expr {[relative [dict get $part g] 3.76991e-5] < 0.3}
} -result 1

# A measure that jumps: any f0 within gap of 30 GHz reads 3% low, as when
# the check's zero of the phase jumps to another crossing
proc jumping_tune {gap} {
    rename amires::size::side_resonance amires::size::saved_side_resonance
    proc amires::size::side_resonance {part} [string map [list GAP $gap] {
        set figures [saved_side_resonance $part]
        if {abs([dict get $figures f0] / 30e9 - 1) < GAP} {
            dict set figures f0 [expr {[dict get $figures f0] * 0.97}]
        }
        return $figures
    }]
    set failed [catch {amires::size::tune "stage 1 primary" [rlc_part 30e-15 0.5e-3] 30e9 5} result]
    rename amires::size::side_resonance {}
    rename amires::size::saved_side_resonance amires::size::side_resonance
    if {$failed} {
        error $result
    }
    return $result
}

test size-tune-jump-kept {with no f0 reachable within 0.2% of the target, the best step within the passes' 0.5% is kept} -body {
    set part [jumping_tune 0.002]
    set f [dict get $part figures f0]
    list [dict get $part loose] [expr {abs($f / 30e9 - 1) >= 0.002 && abs($f / 30e9 - 1) < 0.005}]
} -result {1 1}

test size-tune-jump-refused {with no f0 reachable within 1% of the target, the tuning fails} -body {
    jumping_tune 0.01
} -returnCodes error -match glob -result "stage 1 primary: the tuning did not settle in 30 steps: at best f0 *"

# The sized side of a tuned part of 100 fF with a bank share of 0.2 and a
# margin of 0.1: the devices, the wiring and the coil may take 70 fF
proc sized_case {coil device {match 0}} {
    set part [dict create l $::l100 r 0.0 c [expr {$coil + 8e-15}] cvar [expr {100e-15 - $coil - 8e-15 - $device}] \
        g 1e-3 match $match rest [amires::size::constant_rest $device 2e-3] figures {Q 5}]
    if {$match > 0} {
        dict set part cvar [expr {[dict get $part cvar] - [amires::size::match_c $part $::w30]}]
    }
    return [amires::size::sized_side "stage 1 primary" $part 30e9 $coil 8e-15 {share 0.2 least 0} 0.1]
}

test size-side-past {a MIM 0.1 fF under the margin is refused} -body {
    sized_case 12.1e-15 50e-15
} -returnCodes error -match glob -result "stage 1 primary: the devices, the wiring and the coil take 70.1 fF of the tank's 100.0 fF,\
    which leaves 9.9 fF after the bank of 20.0 fF, less than the margin"

# A series MIM of 20.76 fF into 50 ohm at 30 GHz: X = 255.5 ohm, and its
# parallel part X / (50^2 + X^2) / w = 20.0 fF
test size-side-output-match {the output match's parallel capacitance counts against the margin} -body {
    sized_case 12.1e-15 30e-15 20.76e-15
} -returnCodes error -match glob -result "stage 1 primary: the devices, the wiring, the coil and the output match take 70.1 fF*"

test size-side-within {a MIM 0.1 fF over the margin is kept, with the devices and the rppd of the part} -body {
    set side [sized_case 11.9e-15 50e-15]
    list [format %.2f [expr {[dict get $side mim] * 1e15}]] [format %.2f [expr {[dict get $side device] * 1e15}]] \
        [format %.1f [dict get $side rppd]] [dict get $side Q]
} -result {10.10 50.00 1000.0 5}

# DEVICE ADMITTANCE
# Y11 = j w 10 fF, Y12 = -j w 2 fF, Y21 = 50 mS and Y22 = 0 at 20 and 40 GHz
proc made_up_admittance {} {
    set rows {}
    foreach f {20e9 40e9} {
        set w [expr {2 * acos(-1) * $f}]
        lappend rows [list $f [list 0.0 [expr {$w * 10e-15}]] [list 0.0 [expr {-$w * 2e-15}]] {0.05 0.0} {0.0 0.0}]
    }
    return [dict create ic 1e-3 nx 1 rows $rows]
}

# C = 10 fF + 2 fF x 0.05 / 0.005 = 30 fF, G = 0
test size-device-base-miller {the base side holds the Miller capacitance at the gain into a 5 mS load} -body {
    lassign [amires::device::base [made_up_admittance] 30e9 {5e-3 0.0}] c g
    list [format %.3f [expr {$c * 1e15}]] [expr {abs($g) < 1e-12}]
} -result {30.000 1}

# Y12 Y21 = -j w 0.1 fF S. Into a load of 5 mS - j 5 mS (inductive),
# -Y12 Y21 / Y = j w 10 fF (1 + j): C = 10 fF + 10 fF = 20 fF and
# G = -w 10 fF = -1.885 mS at 30 GHz
test size-device-base-inductive {the base conductance is negative into an inductive load} -body {
    lassign [amires::device::base [made_up_admittance] 30e9 {5e-3 -5e-3}] c g
    list [format %.3f [expr {$c * 1e15}]] [format %.3f [expr {$g * 1e3}]]
} -result {20.000 -1.885}

# Driven from 10 mS, -Y12 Y21 / (Y11 + Ys) = j w 0.1 fF S / (10 mS + j 1.885 mS):
# C = 0.1 fF S x 0.01 / (0.01^2 + 0.001885^2) = 9.657 fF and
# G = w 0.1 fF S x 0.001885 / (0.01^2 + 0.001885^2) = 0.343 mS
test size-device-collector-source {the collector side holds the feedback through the base's source} -body {
    lassign [amires::device::collector [made_up_admittance] 30e9 {10e-3 0.0}] c g
    list [format %.3f [expr {$c * 1e15}]] [format %.3f [expr {$g * 1e3}]]
} -result {9.657 0.343}

test size-device-outside {Y is not taken outside the sweep} -body {
    amires::device::at [made_up_admittance] 45e9
} -returnCodes error -match glob -result "45gHz lies outside the admittance sweep of 20gHz to 40gHz"

# SEARCH HELPERS
set miss_targets {L1 225e-12 L2 312e-12 k 0.182}
set miss_model [dict create l1 [expr {1.02 * 225e-12}] l2 312e-12 k [expr {1.04 * 0.182}]]

# L1 off by 2% of a 3% tolerance is 0.667, k off by 4% of 5% is 0.8
test size-miss-orders {the worst of two errors is taken in either order of the keys} -body {
    lmap keys {{L1 l1 L2 l2 k k} {k k L2 l2 L1 l1}} {
        format %.6f [amires::size::miss $miss_targets $miss_model $keys]
    }
} -result {0.800000 0.800000}

test size-stagger-grid-orders {the stagger grid picks the same best with its lists of f0 in either order} -body {
    set f1s {27.5e9 28.5e9 29.5e9}
    set f2s {29e9 30e9 31e9}
    set f3s {31.5e9 32.5e9 33.5e9}
    set picks {}
    foreach reversed {0 1} {
        set lists [lmap values [list $f1s $f2s $f3s {2 3}] {
            expr {$reversed ? [lreverse $values] : $values}
        }]
        set best [amires::size::stagger_grid $stagger_loads $band $ripple_band 2.5 {*}$lists]
        lappend picks [dict filter $best key f1 f2 f3 q3]
    }
    list [expr {[lindex $picks 0] ne ""}] [expr {[lindex $picks 0] eq [lindex $picks 1]}]
} -result {1 1}

test size-stagger-given-q3 {a stage-3 Q from the record is kept, and the grid's choice left alone without it} -body {
    set given [amires::size::stagger $stagger_loads $band $ripple_band 2.5 3.25]
    set free [amires::size::stagger $stagger_loads $band $ripple_band 2.5]
    list [dict get $given q3] [expr {[dict get $free q3] in {2 2.25 2.5 2.75 3 3.25 3.5 3.75 4 4.25 4.5 4.75 5}}] \
        $amires::size::q3_grid
} -result {3.25 1 {2 2.5 3 3.5 4 4.5 5}}

test size-rests-mixed {two passes' rests mix row by row, and rests on different frequencies fail} -body {
    set new {1 {1 {{10e9 2e-3 4e-3} {20e9 4e-3 8e-3}}}}
    set old {1 {1 {{10e9 1e-3 2e-3} {20e9 2e-3 6e-3}}}}
    set moved {1 {1 {{10e9 1e-3 2e-3} {21e9 2e-3 6e-3}}}}
    list [amires::size::mixed_rests $new $old 0.5] [catch {amires::size::mixed_rests $new $moved 0.5} message] $message
} -result {{1 {1 {{10e9 0.0015 0.003} {20e9 0.003 0.007}}}} 1 {the rests of two passes lie on different frequencies}}

test size-stagger-unreachable {a ripple target of 0.01 dB has no stagger tuning} -body {
    amires::size::stagger $stagger_loads $band $ripple_band 0.01
} -returnCodes error -match glob -result "no stagger tuning*0.01 dB*"

test size-stagger-ripple-band {a ripple band outside the band fails} -body {
    amires::size::stagger $stagger_loads $band {24.5e9 32.5e9} 2.5
} -returnCodes error -result "the ripple band must lie inside the band, each from low to high"

test size-flat-empty {a ripple window with no sample fails} -body {
    amires::size::flat {25e9 26e9 27e9} {1 2 3} 26.2e9 26.8e9
} -returnCodes error -result "the curve has no positive sample from 26.20 to 26.80 GHz"

test size-flat-orders {the ripple is the largest over the least value, in either order} -body {
    list [format %.3f [amires::size::flat {26e9 27e9 28e9} {1 2 4} 26e9 28e9]] \
        [format %.3f [amires::size::flat {26e9 27e9 28e9} {4 2 1} 26e9 28e9]]
} -result {12.041 12.041}

# GARBLED INPUT
test size-columns-missing {an admittance file that ngspice did not write fails} -body {
    amires::device::columns [file join [fresh columns-missing] port1.data]
} -returnCodes error -match glob -result "*port1.data is missing*"

test size-columns-five {a row of five columns fails} -body {
    amires::device::columns [scratch_text columns-five port1.data "2e10 1 2 2e10 3 4\n3e10 1 3e10 3 4\n"]
} -returnCodes error -match glob -result "*port1.data: line 2 is not 'f re im f re im': 3e10 1 3e10 3 4"

test size-columns-nan {a nan in a row fails} -body {
    amires::device::columns [scratch_text columns-nan port1.data "2e10 1 2 2e10 3 4\n3e10 nan 2 3e10 3 4\n"]
} -returnCodes error -match glob -result "*port1.data: line 2 is not 'f re im f re im': 3e10 nan 2 3e10 3 4"

test size-columns-inf {an inf in a row fails} -body {
    amires::device::columns [scratch_text columns-inf port1.data "2e10 1 2 2e10 3 4\n3e10 inf 2 3e10 3 4\n"]
} -returnCodes error -match glob -result "*port1.data: line 2 is not 'f re im f re im': 3e10 inf 2 3e10 3 4"

test size-columns-short {an admittance of two rows is too short a sweep} -body {
    amires::device::columns [scratch_text columns-short port1.data "2e10 1 2 2e10 3 4\n3e10 1 2 3e10 3 4\n"]
} -returnCodes error -match glob -result "*port1.data: 2 points, fewer than 5"

set limits [amires::tools::read_file [file join $::root signoff lna.limits.toml]]

test size-corners {the limits file gives the four corners and slow_hot's settings} -body {
    set corners [amires::size::corners [file join $::root signoff lna.limits.toml]]
    list [dict keys $corners] [lmap key {vdd temp hbt metal_resistance} {dict get $corners slow_hot $key}]
} -result {{typ slow_hot fast_cold fast_hot} {1.08 85 wcs 1.32}}

test size-corners-twice {a corner named twice fails} -body {
    set text [string map {{name = "fast_hot"} {name = "typ"}} $limits]
    amires::size::corners [scratch_text corners-twice lna.limits.toml $text]
} -returnCodes error -match glob -result "*the corner typ is named twice"

test size-corners-garbled-metal {a metal_resistance that is not a number fails} -body {
    set text [string map {"metal_resistance = 1.32" "metal_resistance = 1.3.2"} $limits]
    amires::size::corners [scratch_text corners-metal lna.limits.toml $text]
} -returnCodes error -match glob -result "*not understood: params = {metal_resistance = 1.3.2}"

test size-corners-unparsed {a line of a corner table that is not understood fails} -body {
    set text [string map {"vdd = 1.08\n" "vdd = 1.08 V\n"} $limits]
    amires::size::corners [scratch_text corners-unparsed lna.limits.toml $text]
} -returnCodes error -match glob -result "*lna.limits.toml: line * of a corner is not understood: vdd = 1.08 V"

test size-corners-no-temp {a corner without a temperature fails} -body {
    set text [string map {"vdd = 1.08\ntemp = 85\n" "vdd = 1.08\n"} $limits]
    amires::size::corners [scratch_text corners-no-temp lna.limits.toml $text]
} -returnCodes error -match glob -result "*lna.limits.toml: a corner has no temp"

# THE REST OF THE CIRCUIT
# Impedances made from each side's own parts in the committed record and
# a known rest of 10 fF and 1 mS: rests_of gives that rest back
test size-rests-of-recovers {the rest at every hot end is the impedance less the side's own parts} -body {
    set sized [amires::record::sized [file join $::root designs lna28.sized.tcl]]
    set rows {}
    foreach entry $amires::circuit::sides {
        lassign $entry n side
        set part [amires::size::part_of $sized $n $side]
        dict set rows $n $side [lmap f [amires::circuit::frequencies] {
            lassign [amires::size::part_y $part $f] g b
            list $f {*}[amires::device::div {1.0 0.0} [list [expr {$g + 1e-3}] [expr {$b + 2 * acos(-1) * $f * 10e-15}]]]
        }]
    }
    set rests [amires::size::rests_of $sized $rows]
    set worst 0.0
    dict for {n sides} $rests {
        dict for {side rest} $sides {
            foreach row $rest {
                lassign $row f g b
                set worst [expr {max($worst, abs($g / 1e-3 - 1), abs($b / (2 * acos(-1) * $f * 10e-15) - 1))}]
            }
        }
    }
    list [dict size $rests] [expr {$worst < 1e-6}]
} -result {3 1}

# THE PASSES
# A side whose f0 lies 0.6% off and one whose Q lies 4% off, in either
# order, and the band's centre 0.7% off
proc placed_case {order} {
    set good {f0 28e9 record_f0 28e9 Q 2.5 record_Q 2.5}
    set far_f0 {f0 28.168e9 record_f0 28e9 Q 6 record_Q 6}
    set far_q {f0 32e9 record_f0 32e9 Q 2.08 record_Q 2.0}
    set sides [dict create 1 [dict create 1 $good 2 $good] 2 [dict create 1 $far_f0 2 $good] 3 [dict create 1 $far_q]]
    if {$order eq "reverse"} {
        set sides [dict create 3 [dict get $sides 3] 2 [dict create 2 $good 1 $far_f0] 1 [dict get $sides 1]]
    }
    return $sides
}

test size-worst-move-orders {the worst f0 and Q are found with the sides in either order} -body {
    lmap order {forward reverse} {
        lmap value [amires::size::worst_move [placed_case $order] 1.0] {format %.4f $value}
    }
} -result {{0.0060 0.0400} {0.0060 0.0400}}

test size-worst-move-centre {a centre further off than any side is the worst f0} -body {
    lmap value [amires::size::worst_move [placed_case forward] [expr {1 / 1.007}]] {format %.4f $value}
} -result {0.0070 0.0400}

# THE SIZED RECORD
test size-sized-reads {the committed sized record reads with every sized block} -body {
    set sized [amires::record::sized [file join $::root designs lna28.sized.tcl]]
    lmap key {generated xfmr1 xfmr2 ind3 load1 load2 load3} {dict exists $sized $key}
} -result {1 1 1 1 1 1 1}

test size-sized-no-load2 {a sized record without load2 fails and names it} -body {
    amires::record::sized [record_without load2]
} -returnCodes error -match glob -result "*: load2: missing key"

test size-design-not-sized {the design record is not a sized record} -body {
    amires::record::sized $design_path
} -returnCodes error -match glob -result "*lna28.tcl: not a sized record*"

cleanupTests
