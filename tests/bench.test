package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# THE RF BENCH AS A COMMAND
proc bench_command {settings} {
    set command [list env]
    dict for {key value} $settings {
        lappend command $key=$value
    }
    return [run_command {*}$command tclsh [file join $::root bin amires] bench rf]
}

# The matched 6 dB pad between 50 ohm ports, as the cell lna
set pad {.subckt lna RFIN RFOUT VCC VSS
R1 RFIN m 16.61
R2 m VSS 66.93
R3 m RFOUT 16.61
.ends lna
}

proc pad_header {temperature} {
    return [list ".temp $temperature" ".param vdd=1.2"]
}

# The pad run by the rf bench's own deck, and its data
proc pad_data {name temperature} {
    set settings [signoff_folder $name [pad_header $temperature] $::pad $temperature]
    set folder [dict get $settings SIGNOFF_DIR]
    amires::tools::ngspice_log $folder [amires::bench::rf_deck [dict get $settings SIGNOFF_HEADER] \
        [dict get $settings SIGNOFF_NETLIST]]
    return [amires::bench::read_sp [file join $folder rf.data]]
}

# NOISE FIGURE AGAINST A 290 K SOURCE
# The pad's true noise figure is 10 log10(1 + 2.981 T / 290)
proc pad_formula {temperature} {
    return [expr {10 * log10(1 + 2.981 * ($temperature + 273.15) / 290.0)}]
}

test bench-pad-nf-hot {the pad at 85 C reads 6.70 dB through the bench's deck and correction, as its closed form gives} -body {
    set data [pad_data hot 85]
    set nf [amires::bench::noise_figure $data 85]
    list [format %.2f [pad_formula 85]] [near $nf [pad_formula 85] 0.05] [format %.2f $nf]
} -result {6.70 1 6.70}

test bench-pad-nf-cold {the pad at -40 C reads 5.31 dB through the bench's deck and correction, as its closed form gives} -body {
    set data [pad_data cold -40]
    set nf [amires::bench::noise_figure $data -40]
    list [format %.2f [pad_formula -40]] [near $nf [pad_formula -40] 0.05] [format %.2f $nf]
} -result {5.31 1 5.31}

test bench-pad-nf-raw {without the correction ngspice reads 6.00 dB at 85 C, 0.70 dB under the true figure} -body {
    set data [pad_data raw 85]
    format %.2f [amires::bench::at [dict get $data f] [dict get $data nf] 28e9]
} -result 6.00

test bench-nf-correction-sense {the correction raises a hot reading and lowers a cold one} -body {
    list [expr {[amires::bench::noise_figure_290 3.0 85] > 3.0}] [expr {[amires::bench::noise_figure_290 3.0 -40] < 3.0}] \
        [format %.3f [amires::bench::noise_figure_290 3.0 16.85]]
} -result {1 1 3.000}

# STABILITY ON THE PAD
# A matched pad of loss a has S11 = S22 = 0 and S21 = S12 = a, so mu = 1 / a^2,
# K = (1 + a^4) / (2 a^2) and |Delta| = a^2
test bench-pad-mu {mu, K and |Delta| of the pad at 28 GHz are their closed-form values within 0.5%} -body {
    set data [pad_data mu 27]
    set i [expr {int(round(([amires::bench::at [dict get $data f] [dict get $data f] 28e9] - 1e9) / 1e8))}]
    set s [lmap name {s11 s12 s21 s22} {lindex [dict get $data $name] $i}]
    set a [amires::bench::cabs [lindex $s 2]]
    set mu [amires::bench::mu {*}$s]
    lassign [amires::bench::rollett {*}$s] k delta
    list [format %.3f $a] [expr {abs($mu * $a * $a - 1) < 0.005}] \
        [expr {abs($k / ((1 + $a ** 4) / (2 * $a * $a)) - 1) < 0.005}] [expr {abs($delta / ($a * $a) - 1) < 0.005}] \
        [format %.2f $mu]
} -result {0.501 1 1 1 3.98}

test bench-mu-unstable {a two-port with |S11| above 1 has mu below 0} -body {
    expr {[amires::bench::mu {1.1 0} {0.01 0} {5 0} {0.5 0}] < 0}
} -result 1

# BAND EDGES, RIPPLE AND S11 OF A SHUNT PARALLEL RLC
# Between two 50 ohm ports a shunt Z gives S21 = 2Z / (2Z + 50) and
# S11 = -50 / (2Z + 50), so S21 is the response of the tank loaded by
# 25 ohm: its -3 dB edges are those of R || 25 with L and C. The ports
# are joined by 1 mohm, because a 0 V source between them leaves ngspice
# no noise figure away from the tank.
set rlc {r 300.0 l 50e-12 c 600e-15}

proc rlc_netlist {} {
    dict with ::rlc {}
    return ".subckt lna RFIN RFOUT VCC VSS\nRthrough RFIN RFOUT 1m\nR1 RFIN VSS $r\nL1 RFIN VSS $l\nC1 RFIN VSS $c\n.ends lna\n"
}

proc rlc_s {f} {
    dict with ::rlc {}
    set w [expr {2 * acos(-1) * $f}]
    # Y of the tank, then 1 + 25 Y = 1 / S21 and S11 = -25 Y / (1 + 25 Y)
    set g [expr {1.0 / $r}]
    set b [expr {$w * $c - 1.0 / ($w * $l)}]
    set s21 [expr {1.0 / hypot(1 + 25 * $g, 25 * $b)}]
    set s11 [expr {hypot(25 * $g, 25 * $b) * $s21}]
    return [list $s21 $s11]
}

proc rlc_formula {} {
    dict with ::rlc {}
    set loaded [expr {1.0 / (1.0 / $r + 1.0 / 25)}]
    set f0 [expr {1.0 / (2 * acos(-1) * sqrt($l * $c))}]
    set q [expr {$loaded * sqrt($c / $l)}]
    set root [expr {sqrt(1 + 1.0 / (4 * $q * $q))}]
    lassign [rlc_s 26.5e9] low21 low11
    lassign [rlc_s 32.5e9] high21 high11
    set peak [expr {20 * log10(1.0 / (1 + 25.0 / $r))}]
    return [dict create s21_peak_db $peak \
        band_low_ghz [expr {$f0 * ($root - 1.0 / (2 * $q)) * 1e-9}] band_high_ghz [expr {$f0 * ($root + 1.0 / (2 * $q)) * 1e-9}] \
        ripple_db [expr {$peak - 20 * log10(min($low21, $high21))}] s11_max_db [expr {20 * log10(max($low11, $high11))}]]
}

test bench-rlc-figures {the rf bench's figures of a shunt RLC run in ngspice are its closed-form values} -body {
    set settings [signoff_folder rlc [pad_header 27] [rlc_netlist] 27]
    set printed [with_signoff $settings {amires::bench::rf}]
    set formula [rlc_formula]
    set got [amires::tools::parse_values $printed rlc]
    list [near [dict get $got band_low_ghz] [dict get $formula band_low_ghz] 0.02] \
        [near [dict get $got band_high_ghz] [dict get $formula band_high_ghz] 0.02] \
        [near [dict get $got s21_peak_db] [dict get $formula s21_peak_db] 0.01] \
        [near [dict get $got ripple_db] [dict get $formula ripple_db] 0.01] \
        [near [dict get $got s11_max_db] [dict get $formula s11_max_db] 0.01] \
        [expr {[dict get $got mu_min] >= 1}] \
        [format "%.2f %.2f" [dict get $formula band_low_ghz] [dict get $formula band_high_ghz]]
} -result {1 1 1 1 1 1 {23.87 35.37}}

# SYNTHETIC SWEEPS
# |S21| of 1 outside 20 to 40 GHz and 10 inside, with planted points; S12
# of 1e-3, S22 of 0, and S11 of 0.1 with planted points. Every point on the
# bench's grid of 100 MHz.
proc sweep_file {name {s21_at {}} {s11_at {}} {first 1e9}} {
    set lines {}
    for {set i 0} {$i <= 990} {incr i} {
        set f [expr {$first + $i * 1e8}]
        set key [format %.1f [expr {$f * 1e-9}]]
        set s21 [expr {$f >= 19.95e9 && $f <= 40.05e9 ? 10.0 : 1.0}]
        if {[dict exists $s21_at $key]} {
            set s21 [dict get $s21_at $key]
        }
        set s11 [expr {[dict exists $s11_at $key] ? [dict get $s11_at $key] : 0.1}]
        lappend lines "$f $s11 0 1e-3 0 $s21 0 0 0 3.0 0"
    }
    set path [file join [scratch] bench-sweep-$name.data]
    amires::tools::write_file $path "[join $lines \n]\n"
    return $path
}

proc sweep_figures {path} {
    return [amires::bench::rf_figures [amires::bench::read_sp $path] 16.85]
}

test bench-sweep-edges {edges of the synthetic sweep lie where |S21| crosses 10 / sqrt(2) between points} -body {
    set got [sweep_figures [sweep_file flat]]
    set level [expr {10 / sqrt(2)}]
    list [format %.4f [dict get $got band_low_ghz]] [format %.4f [dict get $got band_high_ghz]] \
        [format %.4f [expr {19.9 + ($level - 1) / 9 * 0.1}]] [format %.2f [dict get $got s21_peak_db]] \
        [format %.2f [dict get $got ripple_db]]
} -result {19.9675 40.0325 19.9675 20.00 0.00}

test bench-sweep-peak-first {a peak of 12 at 27 GHz and a dip of 8 at 31 GHz give 21.58 dB and 3.52 dB of ripple} -body {
    set got [sweep_figures [sweep_file peak-first {27.0 12.0 31.0 8.0}]]
    list [format %.2f [dict get $got s21_peak_db]] [format %.2f [dict get $got ripple_db]] [format %.1f [dict get $got peak_ghz]]
} -result {21.58 3.52 27.0}

test bench-sweep-peak-last {the same peak and dip the other way round give the same peak and ripple} -body {
    set got [sweep_figures [sweep_file peak-last {27.0 8.0 31.0 12.0}]]
    list [format %.2f [dict get $got s21_peak_db]] [format %.2f [dict get $got ripple_db]] [format %.1f [dict get $got peak_ghz]]
} -result {21.58 3.52 31.0}

test bench-sweep-ripple-outside {a dip at 26.4 GHz, just below the ripple band, is not ripple} -body {
    set got [sweep_figures [sweep_file dip-outside {26.4 5.0}]]
    format %.2f [dict get $got ripple_db]
} -result 0.00

test bench-sweep-s11-orders {the largest S11 in the band is found in either order, and one at 26.4 GHz is outside} -body {
    set a [sweep_figures [sweep_file s11-a {} {27.0 0.3 32.0 0.2 26.4 0.9}]]
    set b [sweep_figures [sweep_file s11-b {} {27.0 0.2 32.0 0.3 26.4 0.9}]]
    list [format %.2f [dict get $a s11_max_db]] [format %.2f [dict get $b s11_max_db]]
} -result {-10.46 -10.46}

test bench-sweep-s11-band-end {S11 of 0.3 on the band's upper end counts} -body {
    set got [sweep_figures [sweep_file s11-end {} {32.5 0.3}]]
    format %.2f [dict get $got s11_max_db]
} -result -10.46

# With S22 = 0 and S11 = 0.1, mu = 0.9 / |S12 S21|; a planted S21 of 30
# anywhere in the sweep sets the least mu
test bench-sweep-mu-orders {the least mu is found whether its point comes early or late in the sweep} -body {
    set early [sweep_figures [sweep_file mu-early {5.0 30.0}]]
    set late [sweep_figures [sweep_file mu-late {90.0 30.0}]]
    list [format %.1f [dict get $early mu_min]] [format %.1f [dict get $late mu_min]]
} -result {30.0 30.0}

# mu above a frequency: a planted S21 of 30 sets mu to 30, of 40 to 22.5
test bench-mu-above-orders {the least mu at or above 5 GHz is found in either order, with its frequency} -body {
    set a [amires::bench::mu_above [amires::bench::read_sp [sweep_file above-a {6.0 30.0 50.0 40.0}]] 5e9]
    set b [amires::bench::mu_above [amires::bench::read_sp [sweep_file above-b {6.0 40.0 50.0 30.0}]] 5e9]
    list [format %.2f [lindex $a 0]] [format %.1f [expr {[lindex $a 1] * 1e-9}]] \
        [format %.2f [lindex $b 0]] [format %.1f [expr {[lindex $b 1] * 1e-9}]]
} -result {22.50 50.0 22.50 6.0}

test bench-mu-above-below {a lower mu at 4.9 GHz, just below 5 GHz, is left out, and one at 5.0 GHz counts} -body {
    set below [amires::bench::mu_above [amires::bench::read_sp [sweep_file above-below {4.9 40.0 20.0 30.0}]] 5e9]
    set on [amires::bench::mu_above [amires::bench::read_sp [sweep_file above-on {5.0 40.0 20.0 30.0}]] 5e9]
    list [format %.2f [lindex $below 0]] [format %.2f [lindex $on 0]]
} -result {30.00 22.50}

test bench-mu-above-none {a sweep with no point at or above the frequency fails} -body {
    amires::bench::mu_above [amires::bench::read_sp [sweep_file above-none]] 200e9
} -returnCodes error -result {the sweep holds no point at or above 2e+11 Hz}

test bench-sweep-nf-at-28 {the noise figure is read at 28 GHz and corrected to 290 K} -body {
    set got [sweep_figures [sweep_file nf]]
    format %.3f [dict get $got nf_28g_db]
} -result 3.000

# EDGES AT THE SWEEP'S ENDS
test bench-edge-below-sweep {|S21| within 3 dB of its peak at 1 GHz puts the low edge below the sweep, which fails} -body {
    set levels {}
    for {set i 10} {$i < 200} {incr i} {
        dict set levels [format %.1f [expr {$i * 0.1}]] 10.0
    }
    dict set levels 1.0 7.2
    sweep_figures [sweep_file edge-below $levels]
} -returnCodes error -match glob -result "*low edge lies below the sweep*"

test bench-edge-just-inside {the same with 7.0 at 1 GHz, just under 10 / sqrt(2), puts the edge inside the sweep} -body {
    set levels {}
    for {set i 10} {$i < 200} {incr i} {
        dict set levels [format %.1f [expr {$i * 0.1}]] 10.0
    }
    dict set levels 1.0 7.0
    set got [sweep_figures [sweep_file edge-inside $levels]]
    expr {[dict get $got band_low_ghz] > 1.0 && [dict get $got band_low_ghz] < 1.1}
} -result 1

test bench-edge-above-sweep {|S21| within 3 dB of its peak at 100 GHz puts the high edge above the sweep, which fails} -body {
    set levels {}
    for {set i 200} {$i <= 1000} {incr i} {
        dict set levels [format %.1f [expr {$i * 0.1}]] 10.0
    }
    sweep_figures [sweep_file edge-above $levels]
} -returnCodes error -match glob -result "*high edge lies above the sweep*"

# BROKEN DATA
test bench-data-missing {a missing data file fails} -body {
    amires::bench::read_sp [file join [scratch] no-such-rf.data]
} -returnCodes error -match glob -result "*cannot read the S-parameters*"

test bench-data-short-line {a line of ten numbers fails} -body {
    set path [sweep_file short]
    set text [amires::tools::read_file $path]
    amires::tools::write_file $path "[string range $text 0 [string last " " [string trimright $text]]]\n"
    amires::bench::read_sp $path
} -returnCodes error -match glob -result "*line 991 is not the frequency and five complex values*"

test bench-data-nan {a nan in the data fails} -body {
    set path [sweep_file nan]
    set text [amires::tools::read_file $path]
    amires::tools::write_file $path [regsub { 3.0 0\n} $text " nan 0\n"]
    amires::bench::read_sp $path
} -returnCodes error -match glob -result "*line 1 is not the frequency and five complex values*nan*"

test bench-data-frequency-falls {frequencies that do not rise fail} -body {
    set path [file join [scratch] bench-falling.data]
    amires::tools::write_file $path [join [lmap f {3e9 2e9 4e9 5e9 6e9} {string cat "$f 0 0 0 0 1 0 0 0 3 0"}] \n]
    amires::bench::read_sp $path
} -returnCodes error -match glob -result "*the frequency does not rise*"

test bench-data-empty {an empty data file fails} -body {
    set path [file join [scratch] bench-empty.data]
    amires::tools::write_file $path ""
    amires::bench::read_sp $path
} -returnCodes error -match glob -result "*0 points, fewer than*"

# THE COMMAND
test bench-command-no-signoff {amires bench rf outside signoff fails and names the variable} -body {
    run_command env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR -u SIGNOFF_TEMP \
        tclsh [file join $::root bin amires] bench rf
} -match glob -result "1 *SIGNOFF_HEADER is not set*"

test bench-command-pad-no-edges {the pad has no band, so the command exits non-zero} -body {
    bench_command [signoff_folder pad-command [pad_header 27] $pad 27]
} -match glob -result "1 *low edge lies below the sweep*"

test bench-command-broken-netlist {a netlist that ngspice can't read makes the command exit non-zero} -body {
    bench_command [signoff_folder broken [pad_header 27] ".subckt lna RFIN RFOUT VCC VSS\nX1 RFIN RFOUT nosuchcell\n.ends lna\n" 27]
} -match glob -result "1 *"

test bench-command-rlc {the command prints the seven figures of the shunt RLC and exits 0} -body {
    lassign [bench_command [signoff_folder rlc-command [pad_header 27] [rlc_netlist] 27]] code output
    list $code [lmap line [split $output \n] {lindex $line 0}]
} -result {0 {s21_peak_db band_low_ghz band_high_ghz ripple_db s11_max_db nf_28g_db mu_min}}

# THE WIRING OF THE SIZED RECORD
test bench-rf-wiring {the bench adds the record's wiring from each hot end of X1 to VCC, and none without it} -body {
    set record [amires::record::sized [file join $::root designs lna28.sized.tcl]]
    set with [amires::bench::rf_deck header.spice cells.spice [amires::circuit::wiring_lines $record]]
    set without [amires::bench::rf_deck header.spice cells.spice]
    list [llength [regexp -all -inline -line {^Cwire\S+ x1\.\S+ vcc \S+$} $with]] \
        [regexp -line {^Cwirec1 x1.c1 vcc 8f$} $with] [regexp -line {^Cwire} $without] \
        [expr {[string first Cwire $with] < [string first .control $with]}]
} -result {5 1 0 1}

test bench-command-wiring-garbled {a wiring record that can't be read makes the command exit non-zero} -body {
    set settings [signoff_folder rlc-wiring [pad_header 27] [rlc_netlist] 27]
    lassign [with_signoff $settings {run_command tclsh [file join $::root bin amires] bench rf --wiring [record_garbled]}] \
        code output
    list $code [string match "*the record is not a dict*" $output]
} -result {1 1}

# NGSPICE'S ERRORS
test bench-ngspice-error-mid-line {an 'Error:' that ngspice prints after other text on a line fails the run} -body {
    amires::tools::scan_errors " Reference value :  2.80000e+10Error: indexing a scalar (inoise_spectrum)" log
} -returnCodes error -match glob -result "*ngspice reported in log*indexing a scalar*"

test bench-ngspice-error-word {a line that merely holds the word errors is no error} -body {
    amires::tools::scan_errors "reltol errors are small" log
} -result {}

# SECOND COMPUTATION OF THE NOISE FIGURE
# .noise of the LNA's schematic at typ with a 50 ohm source resistor: the
# input-referred noise over the source resistor's own, at 27 C, then the
# same correction to 290 K. It must lie within 0.3 dB of the rf bench.
proc lna_netlist {} {
    set text ""
    foreach cell [list xfmr1 xfmr2 ind3 {*}[amires::bank::names] lna] {
        append text [amires::tools::read_file [file join $::root cells $cell.spice]]
    }
    return $text
}

test bench-lna-noise-second {.noise at 28 GHz and the rf bench agree within 0.3 dB on the LNA at typ} -body {
    set settings [signoff_folder lna-typ [amires::lna::typ_header 1.2] [lna_netlist] 27]
    amires::tools::spiceinit [dict get $settings SIGNOFF_DIR]
    set record [file join $::root designs lna28.sized.tcl]
    set bench [dict get [amires::tools::parse_values [with_signoff $settings [list amires::bench::rf $record]] rf] nf_28g_db]
    set supply [amires::tools::read_file [file join $::root benches supply.inc]]
    set folder [file join [scratch] bench-lna-noise]
    amires::tools::spiceinit $folder
    set printed [amires::tools::ngspice $folder [join [list "* .noise of the lna at 28 GHz" \
        ".include [dict get $settings SIGNOFF_HEADER]" ".include [dict get $settings SIGNOFF_NETLIST]" $supply \
        [amires::lna::instance] "Vsupply vcc_board 0 dc {vdd}" {*}[amires::lna::code_sources 8] \
        "Vsource source vss dc 0 ac 1" "Rsource source rfin 50" "Rload rfout vss 50" \
        {*}[amires::circuit::wiring_lines [amires::record::sized $record]] \
        ".control" "noise v(rfout) Vsource lin 1 28g 28g" "setplot noise1" \
        "let f = inoise_spectrum^2 / (4 * 1.380649e-23 * 300.15 * 50)" "print f" ".endc" ".end"] \n]]
    set second [amires::bench::noise_figure_290 [expr {10 * log10([dict get $printed f])}] 27]
    list [near $bench $second 0.3] [format "%.2f %.2f" $bench $second]
} -match glob -result {1 *}

cleanupTests
