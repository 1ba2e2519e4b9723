# THE BANK'S SHARE OF A TANK
# A bank of real switches keeps each off bit's MIM in series with the
# switch's own capacitance, so codes 0 and 15 move less than with ideal
# switches. swing holds, for each corner, the bank's C at codes 0, 8 and
# 15 over its C at code 8 at typ. The share of the tank that the bank must
# hold at code 8 is the least for which code 15 lowers and code 0 raises
# the resonance by at least range at every corner, with the rest of the
# tank taken as not scaling. Bisection by count.
proc amires::size::bank_share {range swing {margin 0.0}} {
    set down [expr {1.0 / (1 - $range) ** 2}]
    set up [expr {1.0 / (1 + $range) ** 2}]
    set low 0.0
    set high [expr {1.0 - $margin}]
    if {![share_holds $high $swing $down $up]} {
        error "no bank of these switches moves the tank by [format %g [expr {100 * $range}]]% either way at every\
            corner, even as all of the tank but the margin"
    }
    for {set step 0} {$step < 60} {incr step} {
        set share [expr {($low + $high) / 2}]
        if {[share_holds $share $swing $down $up]} {
            set high $share
        } else {
            set low $share
        }
    }
    return $high
}

proc amires::size::share_holds {share swing down up} {
    set rest [expr {1 - $share}]
    dict for {corner c} $swing {
        set c8 [expr {$rest + $share * [dict get $c 8]}]
        if {($rest + $share * [dict get $c 15]) / $c8 < $down || ($rest + $share * [dict get $c 0]) / $c8 > $up} {
            return 0
        }
    }
    return 1
}

# THE SWITCH OF A LOAD'S BANKS
# The unit switch's width per farad of unit MIM that gives the bank the
# record's Q at 28 GHz at typ with every bit on, by a secant on a bank of
# reference units (the Q goes about as the width), and the bank's swing
# at each corner. corners is a dict of corner dicts.
proc amires::size::bank_switch {record n corners folder} {
    set found [switch_width $record $n [dict get $corners typ] $folder]
    set logs [amires::tools::ngspice_many [swing_runs $found $n $corners $folder]]
    return [switch_of $record $n $found $corners $folder $logs]
}

# The secant, one run at a time
proc amires::size::switch_width {record n typ folder} {
    set design [dict get $record lna bank]
    set q [dict get $design q load$n]
    set unit $amires::bank::reference
    set side [amires::bank::unit_side $unit]
    set unit [amires::tank::cmim_farad $side]
    set width 1e-6
    for {set step 0} {$step < 8} {incr step} {
        set sizes [dict create side $side switch $width]
        set devices [amires::bank::devices $design $sizes]
        set reached [dict get [amires::bank::alone $devices $typ 15 [file join $folder switch$n-$step]] 15 Q]
        if {abs($reached / $q - 1) < 0.01} {
            break
        }
        set width [expr {max(0.15e-6, $width * $q / $reached)}]
    }
    if {abs($reached / $q - 1) >= 0.01} {
        error "load $n: no unit switch gives its bank a Q of [format %g $q] at code 15 in 8 steps,\
            the last [format %.3g $reached] at [format %.3f [expr {$width * 1e6}]] um"
    }
    return [dict create q $q unit $unit width $width devices $devices]
}

# The swing's runs, one for each corner
proc amires::size::swing_runs {found n corners folder} {
    return [lmap name {typ slow_hot fast_cold} {
        amires::bank::alone_run [dict get $found devices] [dict get $corners $name] {0 8 15} \
            [file join $folder swing$n-$name]
    }]
}

# The switch from its swing's logs
proc amires::size::switch_of {record n found corners folder logs} {
    set design [dict get $record lna bank]
    set swing {}
    set c8 ""
    foreach name {typ slow_hot fast_cold} log $logs {
        set values [amires::bank::alone_values $log [dict get $corners $name] {0 8 15} [file join $folder swing$n-$name]]
        if {$name eq "typ"} {
            set c8 [dict get $values 8 C]
        }
        dict set swing $name [dict map {code one} $values {expr {[dict get $one C] / $c8}}]
    }
    set unit [dict get $found unit]
    set needed [bank_share [dict get $design range] $swing [dict get $design margin]]
    set share [expr {min($needed, [dict get $design most load$n])}]
    return [dict create q [dict get $found q] unit $unit width_per_farad [expr {[dict get $found width] / $unit}] \
        c8_per_unit [expr {$c8 / $unit}] swing $swing needed $needed share $share reach [bank_reach $share $swing]]
}

# The shift of a tank whose bank holds share at code 8, by the same rule:
# for each corner the rise at code 0 and the fall at code 15, in percent
proc amires::size::bank_reach {share swing} {
    set rest [expr {1 - $share}]
    return [dict map {corner c} $swing {
        set c8 [expr {$rest + $share * [dict get $c 8]}]
        list [expr {100 * (sqrt($c8 / ($rest + $share * [dict get $c 0])) - 1)}] \
            [expr {100 * (1 - sqrt($c8 / ($rest + $share * [dict get $c 15])))}]
    }]
}

# Each load's secant in turn, then the swings of all three side by side
proc amires::size::bank_switches {record corners folder} {
    set found {}
    set runs {}
    foreach n {1 2 3} {
        dict set found $n [switch_width $record $n [dict get $corners typ] $folder]
        lappend runs {*}[swing_runs [dict get $found $n] $n $corners $folder]
    }
    set logs [amires::tools::ngspice_many $runs]
    set result {}
    foreach n {1 2 3} {
        set first [expr {3 * ($n - 1)}]
        dict set result $n [switch_of $record $n [dict get $found $n] $corners $folder [lrange $logs $first $first+2]]
    }
    return $result
}

# THE BANKS OF A SIZING
# Each side's bank from its capacitance at code 8: the unit MIM that the
# reference bank's C per unit gives, its switch scaled with it, on the
# grid, and the bank's C and Q at 28 GHz at typ at codes 0, 8 and 15
proc amires::size::bank_sizes {record result corner folder} {
    set design [dict get $record lna bank]
    set banks {}
    set runs {}
    foreach name [amires::bank::names] {
        set cell [amires::bank::cell $name]
        set n [dict get $cell load]
        set switch [dict get $result switches $n]
        set c [dict get $result load$n side[dict get $cell side] bank]
        set side [amires::bank::unit_side [expr {$c / [dict get $switch c8_per_unit]}]]
        set unit [amires::tank::cmim_farad $side]
        set width [expr {max(0.15, [amires::tank::snap [expr {$unit * [dict get $switch width_per_farad] * 1e6}]]) * 1e-6}]
        dict set banks $name [dict create side $side switch $width]
        lappend runs [amires::bank::alone_run [amires::bank::devices $design [dict get $banks $name]] $corner {0 8 15} \
            [file join $folder $name]]
    }

    # Every bank's run at once
    foreach name [amires::bank::names] log [amires::tools::ngspice_many $runs] {
        set values [amires::bank::alone_values $log $corner {0 8 15} [file join $folder $name]]
        foreach code {0 8 15} {
            dict set banks $name C$code [dict get $values $code C]
            dict set banks $name Q$code [dict get $values $code Q]
        }
    }
    return $banks
}
