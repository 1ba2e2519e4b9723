namespace eval amires::bench {
    # RF SWEEP
    # Every 100 MHz from 1 to 100 GHz, so that the band's ends and the noise
    # frequency fall on points
    variable sweep {start 1e9 stop 100e9 points 991}
    variable port 50.0
    variable band {26.5e9 32.5e9}
    variable noise_frequency 28e9
    variable reference_temperature 290.0
}

# SIGNOFF'S ENVIRONMENT
proc amires::bench::environment {names} {
    set found {}
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set: the bench runs under signoff, which sets it"
        }
        dict set found $name $::env($name)
    }
    return $found
}

# COMPLEX ARITHMETIC ON {re im}, beside that of amires::device
proc amires::bench::conj {a} {
    return [list [lindex $a 0] [expr {-[lindex $a 1]}]]
}

proc amires::bench::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc amires::bench::db {a} {
    set magnitude [cabs $a]
    if {$magnitude <= 0} {
        error "|S| is zero, so it has no level in dB"
    }
    return [expr {20 * log10($magnitude)}]
}

# STABILITY
# Edwards-Sinsky mu: the distance from the centre of the Smith chart to
# the nearest load reflection that makes |S11'| reach 1
proc amires::bench::mu {s11 s12 s21 s22} {
    set delta [amires::device::sub [amires::device::mul $s11 $s22] [amires::device::mul $s12 $s21]]
    set denominator [expr {[cabs [amires::device::sub $s22 [amires::device::mul $delta [conj $s11]]]] + [cabs [amires::device::mul $s12 $s21]]}]
    return [expr {(1 - [cabs $s11] ** 2) / $denominator}]
}

# The least mu of a sweep at and above a frequency, with its frequency.
# Below a few GHz the output's series MIM leaves S22 near 1 and pins mu
# near 1 whatever the loads, so the loads' stability is ranked above it.
proc amires::bench::mu_above {data from} {
    set least ""
    foreach f [dict get $data f] a [dict get $data s11] b [dict get $data s12] c [dict get $data s21] \
            d [dict get $data s22] {
        if {$f >= $from} {
            set mu [mu $a $b $c $d]
            if {$least eq "" || $mu < [lindex $least 0]} {
                set least [list $mu $f]
            }
        }
    }
    if {$least eq ""} {
        error "the sweep holds no point at or above [format %g $from] Hz"
    }
    return $least
}

# Rollett's K and |Delta|, the second test of the same two-port
proc amires::bench::rollett {s11 s12 s21 s22} {
    set delta [cabs [amires::device::sub [amires::device::mul $s11 $s22] [amires::device::mul $s12 $s21]]]
    set k [expr {(1 - [cabs $s11] ** 2 - [cabs $s22] ** 2 + $delta ** 2) / (2 * [cabs [amires::device::mul $s12 $s21]])}]
    return [list $k $delta]
}

# NOISE
# ngspice refers the added noise to a source at the circuit's temperature,
# so F - 1 is scaled to a 290 K source
proc amires::bench::noise_figure_290 {nf_db temperature_c} {
    variable reference_temperature
    set kelvin [expr {$temperature_c + 273.15}]
    if {$kelvin <= 0} {
        error "temperature $temperature_c C is below absolute zero"
    }
    set f [expr {10 ** ($nf_db / 10.0)}]
    return [expr {10 * log10(1 + ($f - 1) * $kelvin / $reference_temperature)}]
}

# The noise figure of a sweep at the noise frequency, against 290 K
proc amires::bench::noise_figure {data temperature_c} {
    variable noise_frequency
    return [noise_figure_290 [at [dict get $data f] [dict get $data nf] $noise_frequency] $temperature_c]
}

# THE SWEEP'S DATA
# wrdata of s_1_1 s_1_2 s_2_1 s_2_2 and nf with one scale: per line the
# frequency, then the real and imaginary part of each vector
proc amires::bench::read_sp {path} {
    set data [dict create f {} s11 {} s12 {} s21 {} s22 {} nf {}]
    foreach row [amires::measure::read_table $path 11 "the frequency and five complex values" "the S-parameters"] {
        dict lappend data f [lindex $row 0]
        foreach name {s11 s12 s21 s22} column {1 3 5 7} {
            dict lappend data $name [lrange $row $column [expr {$column + 1}]]
        }
        dict lappend data nf [lindex $row 9]
    }
    return $data
}

# A curve's value at f, linear between the points around it; f must lie
# within the sweep
proc amires::bench::at {frequencies values f} {
    set n [llength $frequencies]
    if {$f < [lindex $frequencies 0] || $f > [lindex $frequencies end]} {
        error "[format %.4g $f] Hz lies outside the sweep"
    }
    for {set i 1} {$i < $n - 1 && [lindex $frequencies $i] < $f} {incr i} {}
    set f0 [lindex $frequencies $i-1]
    set f1 [lindex $frequencies $i]
    set v0 [lindex $values $i-1]
    set v1 [lindex $values $i]
    return [expr {$v0 + ($f - $f0) / ($f1 - $f0) * ($v1 - $v0)}]
}

# The values of a curve from low to high: its ends and every point between
proc amires::bench::within {frequencies values low high} {
    set found [list [at $frequencies $values $low] [at $frequencies $values $high]]
    foreach f $frequencies v $values {
        if {$f > $low && $f < $high} {
            lappend found $v
        }
    }
    return $found
}

# THE FIGURES
# Peak S21 and its outer -3 dB edges, S21's ripple and S11's largest
# value over the band, the noise figure against 290 K and the smallest mu
proc amires::bench::rf_figures {data temperature_c} {
    variable band
    set f [dict get $data f]
    set s21 [lmap s [dict get $data s21] {db $s}]
    set s11 [lmap s [dict get $data s11] {db $s}]

    set magnitude [lmap s [dict get $data s21] {cabs $s}]
    set top 0
    for {set i 1} {$i < [llength $magnitude]} {incr i} {
        if {[lindex $magnitude $i] > [lindex $magnitude $top]} {
            set top $i
        }
    }
    set level [expr {[lindex $magnitude $top] / sqrt(2)}]
    lassign [amires::measure::outer $magnitude $level] first last
    set low [amires::measure::crossing $f $magnitude [expr {$first - 1}] $first $level]
    set high [amires::measure::crossing $f $magnitude $last [expr {$last + 1}] $level]

    lassign $band from to
    set inside [within $f $s21 $from $to]
    set mus [lmap a [dict get $data s11] b [dict get $data s12] c [dict get $data s21] d [dict get $data s22] {
        mu $a $b $c $d
    }]
    return [dict create s21_peak_db [lindex $s21 $top] band_low_ghz [expr {$low * 1e-9}] \
        band_high_ghz [expr {$high * 1e-9}] \
        ripple_db [expr {[tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]}] \
        s11_max_db [tcl::mathfunc::max {*}[within $f $s11 $from $to]] \
        nf_28g_db [noise_figure $data $temperature_c] mu_min [tcl::mathfunc::min {*}$mus] \
        peak_ghz [expr {[lindex $f $top] * 1e-9}]]
}

proc amires::bench::lines {figures names} {
    return [join [lmap name $names {format "%s = %.6g" $name [dict get $figures $name]}] \n]
}

# THE CIRCUIT OF THE BENCHES
# The LNA on its supply leads with its trim ports at codes, without its RF
# ports
proc amires::bench::circuit {header netlist {codes 8}} {
    set supply [string trimright [amires::tools::read_file [file join $amires::root benches supply.inc]]]
    return [list ".include $header" ".include $netlist" $supply [amires::lna::instance] \
        "Vsupply vcc_board 0 dc {vdd}" {*}[amires::lna::code_sources $codes]]
}

# THE RF BENCH
# The LNA between two 50 ohm ports that return to the chip's VSS, in one
# .sp with noise. extra holds lines of the circuit, such as the wiring of
# the sized record.
proc amires::bench::rf_deck {header netlist {extra {}}} {
    variable sweep
    variable port
    return [join [list \
        "* rf bench of the lna: S-parameters, mu and noise figure" \
        {*}[circuit $header $netlist] \
        "V1 rfin vss dc 0 ac 1 portnum 1 z0 $port" \
        "V2 rfout vss dc 0 ac 0 portnum 2 z0 $port" \
        {*}$extra \
        ".control" \
        "sp lin [dict get $sweep points] [dict get $sweep start] [dict get $sweep stop] 1" \
        "set wr_singlescale" \
        "wrdata rf.data s_1_1 s_1_2 s_2_1 s_2_2 nf" \
        ".endc" \
        ".end"] \n]\n
}

# wiring names a sized record whose wiring capacitance the benches add at
# each hot end, while the LNA has no extraction that holds it, or is ""
proc amires::bench::wiring {wiring} {
    if {$wiring eq ""} {
        return {}
    }
    return [amires::circuit::wiring_lines [amires::record::sized $wiring]]
}

proc amires::bench::rf {{wiring ""}} {
    set env [environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP}]
    set folder [dict get $env SIGNOFF_DIR]
    amires::tools::spiceinit $folder
    set extra [wiring $wiring]
    set deck [rf_deck [dict get $env SIGNOFF_HEADER] [dict get $env SIGNOFF_NETLIST] $extra]
    amires::tools::ngspice_log $folder $deck
    set figures [rf_figures [read_sp [file join $folder rf.data]] [dict get $env SIGNOFF_TEMP]]
    return [lines $figures {s21_peak_db band_low_ghz band_high_ghz ripple_db s11_max_db nf_28g_db mu_min}]
}
