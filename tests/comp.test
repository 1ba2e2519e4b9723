package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# BESSEL FUNCTIONS
# The modified Bessel functions by their series, for the closed forms of
# an exponential junction driven by a tone
proc bessel {order x} {
    set term [expr {($x / 2.0) ** $order}]
    for {set k 1} {$k <= $order} {incr k} {
        set term [expr {$term / $k}]
    }
    set sum $term
    for {set k 1} {$k < 100} {incr k} {
        set term [expr {$term * ($x / 2.0) ** 2 / ($k * ($k + $order))}]
        set sum [expr {$sum + $term}]
    }
    return $sum
}

test comp-bessel {I0 and I1 at 1 and 3 are their tabulated values} -body {
    lmap args {{0 1} {1 1} {0 3} {1 3}} {format %.7f [bessel {*}$args]}
} -result {1.2660659 0.5651591 4.8807926 3.9533702}

# FOURIER
# A tone of 1 mV at 28 GHz on 0.84 V, with a second harmonic of 0.2 mV, on
# steps that alternate between 1.3 and 2.1 ps
proc tone_points {from to} {
    set w [expr {2 * acos(-1) * 28e9}]
    set times {}
    set values {}
    set t $from
    set i 0
    while {$t < $to} {
        lappend times $t
        lappend values [expr {0.84 + 1e-3 * sin($w * $t + 0.3) + 2e-4 * cos(2 * $w * $t)}]
        set t [expr {$t + ($i % 2 ? 2.1e-12 : 1.3e-12)}]
        incr i
    }
    return [list $times $values]
}

test comp-fundamental-tone {the fundamental of the tone is 1 mV within 0.1%, over 14 periods that start between points} -body {
    lassign [tone_points 0 1e-9] times values
    set from 0.10137e-9
    set a [amires::comp::fundamental $times $values $from [expr {$from + 14 / 28e9}] 28e9]
    expr {abs($a / 1e-3 - 1) < 1e-3}
} -result 1

test comp-fundamental-part {a window of 13.5 periods fails} -body {
    lassign [tone_points 0 1e-9] times values
    amires::comp::fundamental $times $values 0.1e-9 [expr {0.1e-9 + 13.5 / 28e9}] 28e9
} -returnCodes error -match glob -result {*no whole number of periods*}

test comp-fundamental-outside {a window past the end of the run fails} -body {
    lassign [tone_points 0 0.4e-9] times values
    amires::comp::fundamental $times $values 0.1e-9 [expr {0.1e-9 + 14 / 28e9}] 28e9
} -returnCodes error -match glob -result {*lies outside the run*}

test comp-fundamental-sparse {a window with fewer than 8 points a period fails} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend times [expr {$i * 10e-12}]
        lappend values [expr {sin(2 * acos(-1) * 28e9 * $i * 10e-12)}]
    }
    amires::comp::fundamental $times $values 0 [expr {14 / 28e9}] 28e9
} -returnCodes error -match glob -result {*too few*}

# THE 1 DB POINT
test comp-one-db {the 1 dB point lies between the levels around it} -body {
    format %.3f [amires::comp::one_db {-60 -50 -49 -48 -47} {30 30 29.5 29.1 28.8}]
} -result -47.667

test comp-one-db-limit {a fall of 0.99 dB finds no point, and one of 1.01 dB finds it at the last level} -body {
    list [catch {amires::comp::one_db {-60 -50 -49} {30 29.8 29.01}} message] $message \
        [format %.2f [amires::comp::one_db {-60 -50 -49} {30 29.8 28.99}]]
} -result {1 {the gain falls by 0.99 dB at most up to -49 dBm, not by 1 dB} -49.01}

test comp-one-db-expansion {a gain that rises before it falls is judged from the first level} -body {
    format %.3f [amires::comp::one_db {-60 -50 -49 -48 -47} {30 30.5 31 30.2 28.9}]
} -result -47.077

test comp-one-db-orders {of two falls past 1 dB, the earlier is taken in either order of their depths} -body {
    list [format %.2f [amires::comp::one_db {-60 -50 -49 -48 -47} {30 29.5 28.5 29.5 28.0}]] \
        [format %.2f [amires::comp::one_db {-60 -50 -49 -48 -47} {30 29.5 28.0 29.5 28.5}]]
} -result {-49.50 -49.67}

test comp-one-db-first {a gain already 1 dB down at the first level of the sweep fails} -body {
    amires::comp::one_db {-60 -50 -49} {30 28.9 28}
} -returnCodes error -match glob -result {*first level of the sweep*}

test comp-one-db-lengths {unequal lists of levels and gains fail} -body {
    amires::comp::one_db {-60 -50 -49} {30 29}
} -returnCodes error -match glob -result {*2 for 3 levels*}

# THE LEVELS
test comp-levels {the small-signal level and the first sweep level settle longer, and every window holds 14 whole periods} -body {
    set levels [amires::comp::levels -60 {low -50 high -48 step 1}]
    list [lmap level $levels {dict get $level dbm}] \
        [lmap level $levels {format %.1f [expr {([dict get $level from] - [dict get $level start]) * 1e9}]}] \
        [lmap level $levels {format %.6f [expr {([dict get $level to] - [dict get $level from]) * 28e9}]}] \
        [format %.4f [dict get [lindex $levels 1] amplitude]]
} -result {{-60 -50 -49 -48} {3.0 6.0 3.0 3.0} {14.000000 14.000000 14.000000 14.000000} 0.0020}

test comp-compressed {a sweep whose gain falls 0.99 dB is not compressed, one that falls 1.01 dB is} -body {
    list [amires::comp::compressed {s21 {30 29.5 29.01}}] [amires::comp::compressed {s21 {30 28.99 29.5}}]
} -result {0 1}

# STAGE 1'S CURRENT
test comp-stage1-units {stage 1's current is the sum over its units, read from a file the circuit includes} -body {
    set path [file join [scratch] comp-units.spice]
    amires::tools::write_file $path ".subckt lna a b\nXQ1_1 c1 b1 e1 VSS npn13G2 Nx=2\nXQ1_2 c1 b1 e1 VSS npn13G2 Nx=2\nXQ2 c2 b2 tail2 VSS npn13G2 Nx=2\n.ends lna\n"
    join [amires::comp::stage1_probes [list "* circuit" ".include $path"]] " + "
} -result {@q.x1.xq1_1.qnpn13g2[ic] + @q.x1.xq1_2.qnpn13g2[ic]}

test comp-stage1-none {a circuit with no device of stage 1 fails} -body {
    amires::comp::stage1_probes [list "* circuit" "XQ2 c2 b2 tail2 VSS npn13G2 Nx=2"]
} -returnCodes error -match glob -result {*no device of stage 1*}

# THE DATA FILE
proc comp_file {name text} {
    set path [file join [scratch] comp-$name.data]
    amires::tools::write_file $path $text
    return $path
}

proc comp_row {t} {
    return "$t [join [lrepeat [dict size $amires::comp::vectors] 0.5] { }]"
}

test comp-read-missing {a missing data file fails} -body {
    amires::comp::read_data [file join [scratch] comp-none.data]
} -returnCodes error -match glob -result {*cannot read*}

test comp-read-short {a row with a column missing fails} -body {
    amires::comp::read_data [comp_file short "[comp_row 0]\n[lrange [comp_row 1e-12] 0 end-1]\n"]
} -returnCodes error -match glob -result {*line 2 is not*}

test comp-read-garbled {a row with a word that is no number fails} -body {
    amires::comp::read_data [comp_file garbled "[comp_row 0]\n[string map {0.5 nan} [comp_row 1e-12]]\n"]
} -returnCodes error -match glob -result {*line 2 is not*}

test comp-read-backwards {a time that does not rise fails} -body {
    set rows [lmap t {0 2e-12 1e-12 3e-12 4e-12 5e-12 6e-12 7e-12 8e-12 9e-12 10e-12} {comp_row $t}]
    amires::comp::read_data [comp_file backwards "[join $rows \n]\n"]
} -returnCodes error -match glob -result {*does not rise*}

# THE FIGURES ON A SYNTHETIC RUN
# Levels of -60, -50 and -49 to -46 dBm. The output is the source times
# 10^(g/20) / 2, so S21 is g; stage 1's collector current is 50 mS times
# its base. The collectors swing 0.1 V per level on 1.2 V.
proc synthetic_run {gains stage1} {
    set levels [amires::comp::levels -60 {low -50 high -46 step 1}]
    set w [expr {2 * acos(-1) * 28e9}]
    set data [dict create]
    set t 0.0
    foreach level $levels g $gains g1 $stage1 n {0 1 2 3 4 5} {
        set a [dict get $level amplitude]
        while {$t < [dict get $level to] + 5e-12} {
            set tone [expr {sin($w * $t)}]
            set base [expr {0.3 * $a * $tone}]
            dict lappend data time $t
            dict lappend data src [expr {$a * $tone + 1e-3}]
            dict lappend data vss 1e-3
            dict lappend data rfout [expr {$a * 10 ** ($g / 20.0) / 2 * $tone + 1e-3}]
            dict lappend data b1 [expr {0.84 + $base + 1e-3}]
            dict lappend data e1 1e-3
            dict lappend data tail2 1e-3
            dict lappend data tail3 1e-3
            dict lappend data ic1 [expr {3.6e-3 + 0.05 * 10 ** ($g1 / 20.0) * $base}]
            foreach c {c1 c2 c3} {
                dict lappend data $c [expr {1.2 + 0.1 * $n * $tone + 1e-3}]
            }
            set t [expr {$t + 1e-12}]
        }
    }
    return [amires::comp::gains $data $levels]
}

test comp-figures {S21 is twice the output over the source, the 1 dB point of the whole and the peak VCE at the first level past it} -body {
    set got [amires::comp::figures [synthetic_run {30 30 29.8 29.5 28.8 28.0} {0 0 -0.2 -0.6 -1.4 -2}]]
    list [format %.2f [dict get $got s21_28g_db]] [format %.3f [dict get $got ip1db_dbm]] \
        [format %.2f [dict get $got vce_peak_v]]
} -result {30.00 -47.286 1.60}

test comp-stage1-point {stage 1's 1 dB point, its base amplitude and its small-signal transconductance} -body {
    set got [amires::comp::stage1_point [synthetic_run {30 30 29.8 29.5 28.8 28.0} {0 0 -0.2 -0.6 -1.4 -2}]]
    list [format %.3f [dict get $got dbm]] \
        [format %.4f [expr {[dict get $got base_v] / (0.3 * [amires::comp::amplitude [dict get $got dbm]])}]] \
        [format %.1f [expr {[dict get $got gm_s] * 1e3}]]
} -result {-47.500 1.0000 50.0}

# STAGE 1 FROM ITS TRANSPORT LAW
set quiet {ic 3.6e-3 ikf 0.018 nf 1.018 temp 27 re 4.5 le 85e-12 rdc 7 f 28e9}
set bare {re 0 le 0 rdc 0 ikf 1e9}

test comp-hand-bessel {a bare exponential junction on a held base level carries 2 Ic I1(x) at the fundamental and Ic I0(x) on average} -body {
    set device [dict merge $::quiet $::bare]
    set x 2.0
    set slope [expr {1.018 * 8.617333e-5 * 300.15}]
    lassign [amires::comp::stage_at $device [expr {$x * $slope}]] first - mean
    list [expr {abs($first / (2 * 3.6e-3 * [bessel 1 $x]) - 1) < 0.005}] \
        [expr {abs($mean / (3.6e-3 * [bessel 0 $x]) - 1) < 0.005}]
} -result {1 1}

test comp-hand-held-bessel {a bare exponential junction whose mean current a sink holds carries 2 Ic I1(x) / I0(x) at the fundamental and Ic on average} -body {
    set device [dict merge $::quiet $::bare {held 1}]
    set x 2.0
    set slope [expr {1.018 * 8.617333e-5 * 300.15}]
    lassign [amires::comp::stage_at $device [expr {$x * $slope}]] first - mean
    list [expr {abs($first / (2 * 3.6e-3 * [bessel 1 $x] / [bessel 0 $x]) - 1) < 0.005}] \
        [expr {abs($mean / 3.6e-3 - 1) < 1e-5}]
} -result {1 1}

test comp-hand-expands {a bare exponential junction on a held base level only expands} -body {
    amires::comp::stage1_hand [dict merge $::quiet $::bare]
} -returnCodes error -match glob -result {*no 1 dB compression*}

test comp-hand-degeneration {more Le puts the 1 dB point at a larger base swing} -body {
    set less [amires::comp::stage1_hand [dict merge $::quiet {le 40e-12}]]
    set more [amires::comp::stage1_hand $::quiet]
    expr {[dict get $more base_v] > [dict get $less base_v]}
} -result 1

test comp-hand-missing {a device without its knee current fails} -body {
    amires::comp::stage1_hand [dict remove $::quiet ikf]
} -returnCodes error -match glob -result {*needs a number for ikf*}

# SECOND COMPUTATIONS ON THE LNA AT TYP
# The comp bench's small-signal S21 against the rf bench's S21 at 28 GHz,
# and stage 1's 1 dB point against the hand calculation with Q1's own
# operating point
proc lna_settings {name} {
    set text ""
    foreach cell [list xfmr1 xfmr2 ind3 {*}[amires::bank::names] lna] {
        append text [amires::tools::read_file [file join $::root cells $cell.spice]]
    }
    set settings [signoff_folder $name [amires::lna::typ_header 1.2] $text 27]
    amires::tools::spiceinit [dict get $settings SIGNOFF_DIR]
    return $settings
}

# Stage 1's units in parallel are one device of their summed current, its
# re over the count and its ikf times the count
proc q1_device {settings record} {
    set folder [file join [dict get $settings SIGNOFF_DIR] op]
    amires::tools::spiceinit $folder
    set count [amires::lna::stage_units $record 1]
    set first [string tolower [lindex [amires::lna::unit_names XQ1 $count] 0]]
    set lines [list "* operating point of Q1" \
        {*}[amires::bench::circuit [dict get $settings SIGNOFF_HEADER] [dict get $settings SIGNOFF_NETLIST]] \
        "Rsource rfin vss 50" "Rload rfout vss 50" {*}[amires::circuit::wiring_lines $record] ".control" "op" \
        "let q1_ic = [amires::lna::collector_current x1. XQ1 $count]" \
        "let q1_beta = @q.x1.$first.qnpn13g2\[beta\]" "print q1_ic q1_beta" \
        "showmod q.x1.$first.qnpn13g2 : re ikf nf" ".endc" ".end"]
    set log [amires::tools::ngspice_log $folder "[join $lines \n]\n"]
    set printed [amires::tools::parse_values $log op]
    foreach key {re ikf nf} {
        if {![regexp -line "^\\s*$key\\s+(\\S+)\\s*\$" $log -> value] || ![string is double -strict $value]} {
            error "showmod printed no $key of Q1"
        }
        set $key $value
    }
    set le [dict get [amires::coil::inductor [dict get $record le]] model]
    set f 28e9
    set rle [expr {[dict get $le r] * sqrt($f / [dict get $le f0])}]
    # A sink at stage 1's emitter holds its mean current
    set held [regexp -line {^XMe1 tail1 } [amires::tools::read_file [dict get $settings SIGNOFF_NETLIST]]]
    return [dict create held $held ic [dict get $printed q1_ic] ikf [expr {$ikf * $count}] nf $nf temp 27 \
        re [expr {$re / $count + $rle}] le [dict get $record le L] \
        rdc [expr {[dict get $record bias rb] / [dict get $printed q1_beta]}] f $f]
}

test comp-lna-second {at typ the comp bench's S21 is the rf bench's at 28 GHz within 0.3 dB, and stage 1's base swing at its 1 dB point is the hand value within 2 dB} -body {
    set path [file join $::root designs lna28.sized.tcl]
    set record [amires::record::sized $path]
    set settings [lna_settings comp-lna]
    set circuit [concat [amires::bench::circuit [dict get $settings SIGNOFF_HEADER] [dict get $settings SIGNOFF_NETLIST]] \
        [amires::circuit::wiring_lines $record]]
    set gains [amires::comp::measure [dict get $settings SIGNOFF_DIR] $circuit \
        [amires::comp::levels -60 {low -30 high -5 step 1}]]
    set bench [amires::comp::stage1_point $gains]
    set rf_settings [lna_settings comp-lna-rf]
    with_signoff $rf_settings [list amires::bench::rf $path]
    set data [amires::bench::read_sp [file join [dict get $rf_settings SIGNOFF_DIR] rf.data]]
    set i [lsearch -exact -real [dict get $data f] 28e9]
    set s21 [amires::bench::db [lindex [dict get $data s21] $i]]
    set hand [amires::comp::stage1_hand [q1_device $settings $record]]
    set apart [expr {20 * log10([dict get $hand base_v] / [dict get $bench base_v])}]
    list [near [lindex [dict get $gains s21] 0] $s21 0.3] [expr {abs($apart) <= 2}] \
        [format "S21 %.2f and %.2f dB, base %.1f and %.1f mV at %.2f dBm" [lindex [dict get $gains s21] 0] $s21 \
        [expr {[dict get $bench base_v] * 1e3}] [expr {[dict get $hand base_v] * 1e3}] [dict get $bench dbm]]
} -match glob -result {1 1 *}

cleanupTests
