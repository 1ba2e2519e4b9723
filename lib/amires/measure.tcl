namespace eval amires::measure {
    # Fewest points that make a curve
    variable least 5
}

# A table written by ngspice's wrdata: per line the frequency and the
# other columns, every number finite and the frequency rising. label
# names the form of a line and what the table holds, for the errors.
proc amires::measure::read_table {path columns label what} {
    variable least
    if {![file readable $path]} {
        error "$path: cannot read $what"
    }
    set rows {}
    set number 0
    foreach line [split [amires::tools::read_file $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns || [lsearch -exact [lmap word $words {finite $word}] 0] >= 0} {
            error "$path: line $number is not $label: [string trim $line]"
        }
        if {[llength $rows] && [lindex $words 0] <= [lindex $rows end 0]} {
            error "$path: line $number: the frequency does not rise"
        }
        lappend rows $words
    }
    if {[llength $rows] < $least} {
        error "$path: [llength $rows] points, fewer than $least"
    }
    return $rows
}

# A curve of one real vector. Returns {frequencies values}.
proc amires::measure::read_curve {path} {
    set rows [read_table $path 2 "'frequency value'" "the curve"]
    return [list [lmap row $rows {lindex $row 0}] [lmap row $rows {lindex $row 1}]]
}

# Tcl reads nan and inf as numbers; a curve may hold neither
proc amires::measure::finite {word} {
    return [expr {[string is double -strict $word] && $word == $word && abs($word) < Inf}]
}

# Frequency where the curve crosses level between points i and j
proc amires::measure::crossing {frequencies values i j level} {
    set f0 [lindex $frequencies $i]
    set f1 [lindex $frequencies $j]
    set z0 [lindex $values $i]
    set z1 [lindex $values $j]
    return [expr {$f0 + ($level - $z0) / ($z1 - $z0) * ($f1 - $f0)}]
}

# Peak, outer -3 dB edges and ripple of a resonant curve. The ripple is,
# for each two neighbouring peaks above the -3 dB level, the larger peak
# over the least value between them, in dB; the largest of these counts,
# and a curve with one peak has none.
proc amires::measure::band {frequencies values} {
    set n [llength $values]
    if {$n != [llength $frequencies]} {
        error "the curve has [llength $frequencies] frequencies and $n values"
    }
    set top 0
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $values $i] > [lindex $values $top]} {
            set top $i
        }
    }
    set peak [lindex $values $top]
    if {$peak <= 0} {
        error "the curve has no positive peak"
    }
    set level [expr {$peak / sqrt(2)}]

    lassign [outer $values $level] first last
    set low [crossing $frequencies $values [expr {$first - 1}] $first $level]
    set high [crossing $frequencies $values $last [expr {$last + 1}] $level]

    set peaks {}
    foreach i [maxima $values] {
        if {[lindex $values $i] >= $level} {
            lappend peaks $i
        }
    }
    set ripple 0.0
    foreach a [lrange $peaks 0 end-1] b [lrange $peaks 1 end] {
        set dip [tcl::mathfunc::min {*}[lrange $values $a $b]]
        set larger [expr {max([lindex $values $a], [lindex $values $b])}]
        set ripple [expr {max($ripple, 20 * log10(double($larger) / $dip))}]
    }
    return [dict create peak $peak peak_frequency [lindex $frequencies $top] \
        low $low high $high band [expr {$high - $low}] ripple $ripple peaks [llength $peaks]]
}

# First and last sample at or above level. Either edge past the end of
# the sweep is an error.
proc amires::measure::outer {values level} {
    set n [llength $values]
    set first 0
    while {[lindex $values $first] < $level} {
        incr first
    }
    set last [expr {$n - 1}]
    while {[lindex $values $last] < $level} {
        incr last -1
    }
    if {$first == 0} {
        error "the curve starts within 3 dB of its peak, so its low edge lies below the sweep"
    }
    if {$last == $n - 1} {
        error "the curve ends within 3 dB of its peak, so its high edge lies above the sweep"
    }
    return [list $first $last]
}

# Indices of the local maxima of a sampled curve
proc amires::measure::maxima {values} {
    set found {}
    set n [llength $values]
    for {set i 1} {$i < $n - 1} {incr i} {
        set z [lindex $values $i]
        if {$z > [lindex $values [expr {$i - 1}]] && $z >= [lindex $values [expr {$i + 1}]]} {
            lappend found $i
        }
    }
    return $found
}

# The figures of the tank bench, as 'name = value' lines
proc amires::measure::z11 {path} {
    set figures [band {*}[read_curve $path]]
    set lines {}
    foreach {name key scale} {
        z11_peak_ohm peak 1
        z11_peak_ghz peak_frequency 1e-9
        z11_low_ghz low 1e-9
        z11_high_ghz high 1e-9
        z11_band_ghz band 1e-9
        z11_ripple_db ripple 1
    } {
        lappend lines [format "%s = %.6g" $name [expr {[dict get $figures $key] * $scale}]]
    }
    return [join $lines \n]
}
