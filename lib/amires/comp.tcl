namespace eval amires::comp {
    variable tone 28e9
    # A small-signal level, then the sweep in steps of 1 dB, dBm available
    # from the 50 ohm source
    variable reference -60
    variable sweep {low -50 high -31 step 1}
    # Where the first sweep ends short of 1 dB, a second run goes on from
    # the small-signal level. Driven far past its 1 dB point at fast_cold,
    # stage 2 swings into avalanche and the transient stops on a time step
    # too small, so the sweep goes no further than it must.
    variable further {low -30 high -15 step 1}
    # Each level lasts settle plus window, the window being 14 whole
    # periods. The base's DC level follows the mean current with a time
    # constant near 1.5 ns, so each level settles for 3 ns, and the first
    # one after the jump from the small-signal level for twice that.
    variable first_settle 3e-9
    variable settle 3e-9
    variable periods 14
    variable step 2e-12
    # The vectors written, in this order after the time
    variable vectors {
        src v(src)
        rfout v(rfout)
        vss v(vss)
        b1 v(x1.b1)
        e1 v(x1.e1)
        c1 v(x1.c1)
        c2 v(x1.c2)
        c3 v(x1.c3)
        tail2 v(x1.tail2)
        tail3 v(x1.tail3)
        ic1 ic1
    }
}

# THE LEVELS
# Each level's source amplitude and its measured window
proc amires::comp::levels {{reference ""} {sweep ""}} {
    variable first_settle
    variable settle
    variable periods
    variable tone
    if {$reference eq ""} {
        set reference $amires::comp::reference
    }
    if {$sweep eq ""} {
        set sweep $amires::comp::sweep
    }
    set window [expr {$periods / $tone}]
    set powers [list $reference]
    for {set p [dict get $sweep low]} {$p <= [dict get $sweep high]} {set p [expr {$p + [dict get $sweep step]}]} {
        lappend powers $p
    }
    set start 0.0
    set result {}
    foreach power $powers {
        set wait [expr {$start == 0 ? $first_settle : ([llength $result] == 1 ? 2 * $settle : $settle)}]
        set end [expr {$start + $wait + $window}]
        lappend result [dict create dbm $power amplitude [amplitude $power] start $start from [expr {$start + $wait}] \
            to $end]
        set start $end
    }
    return $result
}

# The open-circuit amplitude of a 50 ohm source of this available power
proc amires::comp::amplitude {dbm} {
    return [expr {sqrt(8 * $amires::bench::port * 1e-3 * 10 ** ($dbm / 10.0))}]
}

# Stage 1's collector current, the sum over its units as the netlist
# names them (XQ1, or XQ1_1 and on), in the circuit's lines or the files
# that they include
proc amires::comp::stage1_probes {circuit} {
    set lines [split [join $circuit \n] \n]
    foreach line $lines {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [file isfile $path]} {
            lappend lines {*}[split [amires::tools::read_file $path] \n]
        }
    }
    set probes {}
    foreach line $lines {
        if {[regexp -nocase {^(XQ1(?:_[0-9]+)?)\s} $line -> name]} {
            lappend probes "@q.x1.[string tolower $name].qnpn13g2\[ic\]"
        }
    }
    if {![llength $probes]} {
        error "the netlist holds no device of stage 1 (XQ1 or XQ1_1 and on)"
    }
    return $probes
}

# THE DECK
# One transient: the tone's amplitude steps from level to level
proc amires::comp::deck {circuit levels} {
    variable tone
    variable step
    variable vectors
    set points {}
    foreach level $levels {
        lappend points [format %.6g [dict get $level start]] [format %.6g [dict get $level amplitude]] \
            [format %.6g [expr {[dict get $level to] - 1e-12}]] [format %.6g [dict get $level amplitude]]
    }
    # Past the last window, so that its end lies inside the run
    set stop [expr {[dict get [lindex $levels end] to] + 10e-12}]
    set port $amires::bench::port
    set probes [stage1_probes $circuit]
    set saved [concat [dict values [dict remove $vectors ic1]] $probes]
    # The tone's amplitude is a function of time alone. Taken from the node
    # of Vlevel, it left the operating point at slow_hot to gmin and source
    # stepping, which failed; Vlevel stays for its breakpoints.
    return [join [list "* comp bench of the lna: a 28 GHz tone in steps of 1 dB" {*}$circuit \
        "Vlevel level 0 pwl([join $points { }])" \
        "Btone src vss v = pwl(time, [join $points {, }]) * sin(2 * pi * [format %.6g $tone] * time)" \
        "Rsource src rfin $port" "Rload rfout vss $port" \
        ".control" "set numdgt=12" "save [join $saved { }]" \
        [format "tran %s %.6g 0 %s" [amires::tools::spice $step] $stop [amires::tools::spice $step]] \
        "let ic1 = [join $probes { + }]" \
        "set wr_singlescale" "wrdata comp.data [join [dict values $vectors] { }]" ".endc" ".end"] \n]\n
}

# THE DATA
# wrdata's columns as a dict of lists, time first
proc amires::comp::read_data {path} {
    variable vectors
    set names [concat time [dict keys $vectors]]
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    foreach row [amires::measure::read_table $path [llength $names] "the time and [dict size $vectors] values" \
            "the comp bench's transient"] {
        foreach name $names value $row {
            dict lappend data $name $value
        }
    }
    return $data
}

# FOURIER
# The amplitude of the tone's fundamental in a window of whole periods,
# by the trapezoid rule on the simulator's own points, with the window's
# ends interpolated and its mean taken out
proc amires::comp::fundamental {times values from to frequency} {
    set cycles [expr {($to - $from) * $frequency}]
    if {abs($cycles - round($cycles)) > 1e-6 || round($cycles) < 1} {
        error "the window of [format %.6g [expr {$to - $from}]] s holds no whole number of periods"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "the window [format %.6g $from] to [format %.6g $to] s lies outside the run"
    }
    set ts {}
    set vs {}
    set previous_t ""
    foreach t $times v $values {
        if {$previous_t ne ""} {
            foreach edge [list $from $to] {
                if {$previous_t < $edge && $t > $edge} {
                    lappend ts $edge
                    lappend vs [expr {$previous_v + ($v - $previous_v) * ($edge - $previous_t) / ($t - $previous_t)}]
                }
            }
        }
        if {$t >= $from && $t <= $to} {
            lappend ts $t
            lappend vs $v
        }
        set previous_t $t
        set previous_v $v
    }
    if {[llength $ts] < 8 * round($cycles)} {
        error "the window holds [llength $ts] points, too few for [expr {round($cycles)}] periods"
    }

    set area 0.0
    foreach t0 [lrange $ts 0 end-1] t1 [lrange $ts 1 end] v0 [lrange $vs 0 end-1] v1 [lrange $vs 1 end] {
        set area [expr {$area + ($t1 - $t0) * ($v0 + $v1) / 2}]
    }
    set mean [expr {$area / ($to - $from)}]
    set w [expr {2 * acos(-1) * $frequency}]
    set c 0.0
    set s 0.0
    foreach t0 [lrange $ts 0 end-1] t1 [lrange $ts 1 end] v0 [lrange $vs 0 end-1] v1 [lrange $vs 1 end] {
        set a0 [expr {$v0 - $mean}]
        set a1 [expr {$v1 - $mean}]
        set c [expr {$c + ($t1 - $t0) * ($a0 * cos($w * $t0) + $a1 * cos($w * $t1)) / 2}]
        set s [expr {$s + ($t1 - $t0) * ($a0 * sin($w * $t0) + $a1 * sin($w * $t1)) / 2}]
    }
    return [expr {2 / ($to - $from) * hypot($c, $s)}]
}

# A column in a window, less a reference column
proc amires::comp::window {data name reference from to} {
    set times {}
    set values {}
    set references [expr {$reference eq "" ? [lrepeat [llength [dict get $data time]] 0.0] : [dict get $data $reference]}]
    foreach t [dict get $data time] v [dict get $data $name] r $references {
        if {$t >= $from - 1e-11 && $t <= $to + 1e-11} {
            lappend times $t
            lappend values [expr {$v - $r}]
        }
    }
    return [list $times $values]
}

# COMPRESSION
# The level where the gain in dB first falls 1 dB under the first level's,
# interpolated between the levels around it
proc amires::comp::one_db {powers gains} {
    if {[llength $powers] != [llength $gains] || [llength $powers] < 2} {
        error "compression needs a gain at two levels or more, got [llength $gains] for [llength $powers] levels"
    }
    set target [expr {[lindex $gains 0] - 1.0}]
    for {set i 1} {$i < [llength $gains]} {incr i} {
        set g [lindex $gains $i]
        if {$g <= $target} {
            set p0 [lindex $powers $i-1]
            set g0 [lindex $gains $i-1]
            if {$i == 1} {
                error "the gain has fallen 1 dB at the first level of the sweep, [format %g [lindex $powers 1]] dBm"
            }
            return [expr {$p0 + ([lindex $powers $i] - $p0) * ($g0 - $target) / ($g0 - $g)}]
        }
    }
    error "the gain falls by [format %.2f [expr {[lindex $gains 0] - $g}]] dB at most up to\
        [format %g [lindex $powers end]] dBm, not by 1 dB"
}

# THE GAINS OF ONE RUN
# At each level: S21 from the fundamentals at the output and the source,
# stage 1's transconductance from its base to its collector current in
# dB, the base's amplitude, and the largest VCE of any stage
proc amires::comp::gains {data levels} {
    variable tone
    set result [dict create dbm {} s21 {} stage1 {} base {} vce {}]
    foreach level $levels {
        set from [dict get $level from]
        set to [dict get $level to]
        set amplitudes {}
        foreach {name reference} {src vss rfout vss b1 vss ic1 ""} {
            lassign [window $data $name $reference $from $to] times values
            dict set amplitudes $name [fundamental $times $values $from $to $tone]
        }
        dict lappend result dbm [dict get $level dbm]
        dict lappend result s21 [expr {20 * log10(2 * [dict get $amplitudes rfout] / [dict get $amplitudes src])}]
        dict lappend result stage1 [expr {20 * log10([dict get $amplitudes ic1] / [dict get $amplitudes b1])}]
        dict lappend result base [dict get $amplitudes b1]
        set peak 0.0
        foreach {collector emitter} {c1 e1 c2 tail2 c3 tail3} {
            lassign [window $data $collector $emitter $from $to] times values
            foreach t $times v $values {
                if {$t >= $from && $t <= $to} {
                    set peak [expr {max($peak, $v)}]
                }
            }
        }
        dict lappend result vce $peak
    }
    return $result
}

# The whole LNA's 1 dB point, its small-signal S21, and the peak VCE at
# the first level at or past the point
proc amires::comp::figures {gains} {
    set powers [dict get $gains dbm]
    set ip1db [one_db $powers [dict get $gains s21]]
    set past [lsearch -real -bisect $powers $ip1db]
    if {[lindex $powers $past] < $ip1db} {
        incr past
    }
    return [dict create ip1db_dbm $ip1db s21_28g_db [lindex [dict get $gains s21] 0] \
        vce_peak_v [lindex [dict get $gains vce] $past]]
}

# Stage 1's 1 dB point, and the base's amplitude there, geometric between
# the levels around it
proc amires::comp::stage1_point {gains} {
    set powers [dict get $gains dbm]
    set point [one_db $powers [dict get $gains stage1]]
    set at [expr {min([lsearch -real -bisect $powers $point], [llength $powers] - 2)}]
    set b0 [lindex [dict get $gains base] $at]
    set b1 [lindex [dict get $gains base] $at+1]
    set p0 [lindex $powers $at]
    set base [expr {$b0 * ($b1 / $b0) ** (($point - $p0) / ([lindex $powers $at+1] - $p0))}]
    return [dict create dbm $point base_v $base gm_s [expr {10 ** ([lindex [dict get $gains stage1] 0] / 20.0)}]]
}

# THE COMP BENCH
# The rf bench's circuit with a 50 ohm source and load to the chip's VSS
proc amires::comp::measure {folder circuit levels} {
    amires::tools::spiceinit $folder
    amires::tools::ngspice_log $folder [deck $circuit $levels]
    return [gains [read_data [file join $folder comp.data]] $levels]
}

# Whether a sweep's gain has fallen 1 dB below its first level's
proc amires::comp::compressed {gains} {
    set s21 [dict get $gains s21]
    return [expr {[tcl::mathfunc::min {*}$s21] <= [lindex $s21 0] - 1.0}]
}

proc amires::comp::run {{wiring ""}} {
    variable further
    set env [amires::bench::environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}]
    set folder [dict get $env SIGNOFF_DIR]
    set extra [amires::bench::wiring $wiring]
    set circuit [concat [amires::bench::circuit [dict get $env SIGNOFF_HEADER] [dict get $env SIGNOFF_NETLIST]] $extra]
    set gains [measure $folder $circuit [levels]]
    if {![compressed $gains]} {
        set more [measure [file join $folder further] $circuit [levels "" $further]]
        foreach key [dict keys $gains] {
            dict set gains $key [concat [dict get $gains $key] [lrange [dict get $more $key] 1 end]]
        }
    }
    return [amires::bench::lines [figures $gains] {ip1db_dbm s21_28g_db vce_peak_v}]
}

# STAGE 1 FROM ITS TRANSPORT LAW
# The npn13G2's transport law, the exponential with its high-injection
# knee (VBIC's qb with IKF), in series with its degeneration: re and Le
# carry the collector current, so Le di/dt = vb - vbe(i) - re i. A tone
# at the base drives it, on a DC level that the base feed (rdc, Rb over
# beta) lowers as the mean current rises, or that holds the mean current
# where a sink forces it. The current over one period is
# found by implicit Euler steps from the operating point, a fixed number
# of periods, and its fundamental by the trapezoid rule. Returns the base
# amplitude (V) at which the transconductance from base to collector
# current has fallen 1 dB.
namespace eval amires::comp {
    variable steps 200
    variable periods_hand 4
    variable feed_rounds 8
}

# The junction voltage that carries current i, above its quiescent value
proc amires::comp::vbe {device i} {
    dict with device {}
    set slope [expr {$nf * 8.617333e-5 * ($temp + 273.15)}]
    return [expr {$slope * log($i * (1 + $i / $ikf) / ($ic * (1 + $ic / $ikf)))}]
}

# One period in steady state at base amplitude a and DC shift d of the
# base: the mean current and the fundamental
proc amires::comp::period {device a d} {
    variable steps
    variable periods_hand
    dict with device {}
    set slope [expr {$nf * 8.617333e-5 * ($temp + 273.15)}]
    set w [expr {2 * acos(-1) * $f}]
    set dt [expr {1.0 / ($f * $steps)}]
    set i $ic
    set mean 0.0
    set c 0.0
    set s 0.0
    for {set n 1} {$n <= $steps * $periods_hand} {incr n} {
        set t [expr {$n * $dt}]
        set vb [expr {$re * $ic + $d + $a * cos($w * $t)}]
        # Newton on u = ln i, which keeps the current positive
        set u [expr {log($i)}]
        set previous $i
        for {set k 0} {$k < 50} {incr k} {
            set x [expr {exp($u)}]
            set g [expr {$le * ($x - $previous) / $dt + [vbe $device $x] + $re * $x - $vb}]
            set slope_x [expr {$le / $dt + $slope * (1 + 2 * $x / $ikf) / ($x * (1 + $x / $ikf)) + $re}]
            set du [expr {-$g / ($slope_x * $x)}]
            set du [expr {max(-2.0, min(2.0, $du))}]
            set u [expr {$u + $du}]
            if {abs($du) < 1e-12} {
                break
            }
        }
        set i [expr {exp($u)}]
        if {$n > $steps * ($periods_hand - 1)} {
            set mean [expr {$mean + $i / $steps}]
            set c [expr {$c + 2 * $i * cos($w * $t) / $steps}]
            set s [expr {$s + 2 * $i * sin($w * $t) / $steps}]
        }
    }
    return [list $mean [expr {hypot($c, $s)}]]
}

# The fundamental of the current once the base feed has settled, by
# secant steps on the DC shift, a fixed number of rounds. Where a sink at
# the emitter holds the mean current (held 1), the shift is the one that
# gives the quiescent current back, and its residual is taken in volts as
# the thermal voltage times the current's relative error.
proc amires::comp::stage_at {device a} {
    variable feed_rounds
    set rdc [dict get $device rdc]
    set ic [dict get $device ic]
    set held [expr {[dict exists $device held] && [dict get $device held]}]
    set scale [expr {0.025 / $ic}]
    set d0 0.0
    lassign [period $device $a $d0] mean first
    set r0 [expr {$held ? $scale * ($mean - $ic) : $d0 + $rdc * ($mean - $ic)}]
    set d1 [expr {$held ? -$r0 : -$rdc * ($mean - $ic)}]
    for {set round 0} {$round < $feed_rounds} {incr round} {
        lassign [period $device $a $d1] mean first
        set r1 [expr {$held ? $scale * ($mean - $ic) : $d1 + $rdc * ($mean - $ic)}]
        if {abs($r1) < 1e-7} {
            return [list $first $a $mean]
        }
        if {$r1 == $r0} {
            break
        }
        set next [expr {$d1 - $r1 * ($d1 - $d0) / ($r1 - $r0)}]
        set d0 $d1
        set r0 $r1
        set d1 $next
    }
    error "the base feed of stage 1 did not settle at [format %.4g $a] V in $feed_rounds rounds"
}

proc amires::comp::stage1_hand {device} {
    foreach key {ic ikf nf temp re le rdc f} {
        if {![dict exists $device $key] || ![string is double -strict [dict get $device $key]]} {
            error "the hand calculation of stage 1 needs a number for $key"
        }
    }
    lassign [stage_at $device 1e-4] i0 v0
    set small [expr {$i0 / $v0}]
    set target [expr {$small * 10 ** (-1 / 20.0)}]
    set previous 1e-4
    for {set a 0.01} {$a <= 1.0} {set a [expr {$a + 0.01}]} {
        lassign [stage_at $device $a] i v
        if {$i / $v <= $target} {
            set low $previous
            set high $a
            for {set k 0} {$k < 12} {incr k} {
                set middle [expr {($low + $high) / 2}]
                lassign [stage_at $device $middle] i v
                if {$i / $v <= $target} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            return [dict create base_v $high gm_s $small]
        }
        set previous $a
    }
    error "the hand calculation of stage 1 finds no 1 dB compression up to 1 V at the base"
}
