namespace eval amires::circuit {
    # Every 25 MHz from 10 to 60 GHz
    variable sweep {start 10e9 stop 60e9 points 2001}
    variable port 50.0
    # The hot ends of the loads: load, side and node in the LNA
    variable sides {
        {1 1 c1}
        {1 2 s1}
        {2 1 c2}
        {2 2 s2}
        {3 1 c3}
    }
    # The in-circuit check: f0 and Q of every side against the record
    variable tolerance {f0 0.02 Q 0.15}
    # 1 for ideal banks in place of the bank cells, as in the LNA's
    # netlist until the loads are sized with the cells (doc/bank.md)
    variable ideal_banks 1
}

proc amires::circuit::frequencies {} {
    variable sweep
    dict with sweep {}
    set step [expr {($stop - $start) / ($points - 1)}]
    set values {}
    for {set i 0} {$i < $points} {incr i} {
        lappend values [expr {$start + $i * $step}]
    }
    return $values
}

# THE DECK
# The load cells of the record as the models of their drawn coils, with
# the coupling of the loads in zero set to 0
proc amires::circuit::load_cells {record {zero {}}} {
    set lines {}
    foreach n {1 2} {
        set name [dict get $record stage$n load]
        set model [amires::coil::model [dict get $record $name]]
        if {$n in $zero} {
            dict set model k 0.0
        }
        lappend lines ".subckt $name P VCC S VSS" \
            [amires::netlist::line {XT1 P VCC S VSS inductor3} [amires::netlist::inductor3_model $model]] ".ends $name"
    }
    set name [dict get $record stage3 load]
    set model [dict get [amires::coil::inductor [dict get $record $name]] model]
    lappend lines ".subckt $name P VCC VSS" \
        [amires::netlist::line {XL1 P VCC VSS inductor2} [amires::netlist::inductor2_model $model]] ".ends $name"
    foreach bank [amires::bank::names] {
        lappend lines {*}[amires::bank::subckt $bank [amires::bank::of $record $bank] [amires::bank::about $bank]]
    }
    return $lines
}

# The LNA of a record at a corner on its supply leads, with 50 ohm
# terminations at both ports for an .ac, or the two ports of an .sp.
# The options: match as amires::lna::text takes it, code (one code for
# every bank, or a dict of load and code), zero (loads whose coupling is
# set to 0), wiring (1 for the record's wiring capacitance at every hot
# end), sp (1 for ports) and header (the model lines, such as a mismatch
# sample's, in place of the corner's).
proc amires::circuit::deck {record corner title options extra control} {
    variable port
    variable ideal_banks
    set options [dict merge {match 1 code 8 zero {} wiring 1 sp 0 header {}} $options]
    set text_options [dict create match [dict get $options match] ideal ""]
    if {$ideal_banks} {
        if {[llength [dict get $options code]] != 1} {
            error "an ideal bank takes one code for every load, not '[dict get $options code]'"
        }
        dict set text_options ideal [dict get $options code]
    }
    set supply [string trimright [amires::tools::read_file [file join $amires::root benches supply.inc]]]
    set header [dict get $options header]
    if {![llength $header]} {
        set header [amires::lna::header $corner]
    }
    lappend lines "* amires: $title at [dict get $corner name]" {*}$header \
        {*}[load_cells $record [dict get $options zero]] \
        [string trimright [amires::lna::text $record "" $text_options]] \
        $supply [amires::lna::instance] "Vsupply vcc_board 0 dc {vdd}" \
        {*}[amires::lna::code_sources [dict get $options code]]
    if {[dict get $options sp]} {
        lappend lines "V1 rfin vss dc 0 ac 1 portnum 1 z0 $port" "V2 rfout vss dc 0 ac 0 portnum 2 z0 $port"
    } else {
        lappend lines "Rsource rfin vss $port" "Rload rfout vss $port"
    }
    if {[dict get $options wiring]} {
        lappend lines {*}[wiring_lines $record]
    }
    lappend lines {*}$extra ".control" {*}$control ".endc" ".end"
    return "[join $lines \n]\n"
}

# The record's wiring capacitance from each hot end of the LNA instance X1
# to its VCC, which the schematic lacks until the LNA is extracted
proc amires::circuit::wiring_lines {record} {
    variable sides
    set lines {}
    foreach entry $sides {
        lassign $entry n side node
        set c [dict get $record stage$n wiring C$side]
        if {$c > 0} {
            lappend lines "Cwire$node x1.$node vcc [amires::tools::spice $c]"
        }
    }
    return $lines
}

# The complex impedance from VCC into a node of the LNA, driven by 1 A,
# over the sweep: rows of 'f re im'
proc amires::circuit::impedance {record corner folder node options} {
    amires::tools::ngspice_many [list [impedance_run $record $corner $folder $node $options]]
    return [read_rows [file join $folder z.data]]
}

# Its run {folder deck outputs}
proc amires::circuit::impedance_run {record corner folder node options} {
    variable sweep
    dict with sweep {}
    set control [list "ac lin $points $start $stop" "let z = v(x1.$node) - v(vcc)" "set wr_singlescale" \
        "wrdata z.data z"]
    amires::tools::spiceinit $folder
    return [list $folder [deck $record $corner "impedance at $node" $options \
        [list "Iprobe vcc x1.$node dc 0 ac 1"] $control] z.data]
}

# Rows of 'f re im', one for each frequency of the sweep
proc amires::circuit::read_rows {path} {
    variable sweep
    set rows [amires::measure::read_table $path 3 "'frequency re im'" "the impedance"]
    if {[llength $rows] != [dict get $sweep points]} {
        error "$path: [llength $rows] frequencies, not [dict get $sweep points]"
    }
    return $rows
}

# THE RESONANCE OF A SIDE
# f0 is where the phase of Z crosses zero, from inductive to capacitive,
# nearest the largest |Z|. The -3 dB level is taken from a parabola through
# the largest |Z| and its two neighbours, and Q is f0 over the distance
# between the nearest -3 dB crossings on either side. For a parallel RLC
# these are its resonance and its Q. A peak at an end of the sweep, a
# crossing past it or no zero of the phase is an error.
proc amires::circuit::resonance {frequencies values reactances} {
    set n [llength $values]
    if {$n != [llength $frequencies] || $n != [llength $reactances] || $n < 3} {
        error "the curve has [llength $frequencies] frequencies, $n values and [llength $reactances] reactances"
    }
    set top 0
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $values $i] > [lindex $values $top]} {
            set top $i
        }
    }
    if {$top == 0 || $top == $n - 1} {
        error "the curve peaks at the end of its sweep, at [format %.4g [lindex $frequencies $top]] Hz"
    }
    lassign [lrange $values $top-1 $top+1] za zb zc
    set curvature [expr {$za - 2 * $zb + $zc}]
    set shift [expr {$curvature < 0 ? 0.5 * ($za - $zc) / $curvature : 0.0}]
    set peak [expr {$zb - 0.25 * ($za - $zc) * $shift}]
    set level [expr {$peak / sqrt(2)}]

    set i $top
    while {$i > 0 && [lindex $values $i] >= $level} {
        incr i -1
    }
    set j $top
    while {$j < $n - 1 && [lindex $values $j] >= $level} {
        incr j
    }
    if {[lindex $values $i] >= $level || [lindex $values $j] >= $level} {
        error "the curve stays within 3 dB of its peak to an end of the sweep"
    }
    set low [amires::measure::crossing $frequencies $values $i [expr {$i + 1}] $level]
    set high [amires::measure::crossing $frequencies $values [expr {$j - 1}] $j $level]

    set f0 ""
    for {set k 0} {$k < $n - 1 && $f0 eq ""} {incr k} {
        foreach m [list [expr {$top + $k}] [expr {$top - $k - 1}]] {
            if {$m >= 0 && $m < $n - 1 && [lindex $reactances $m] > 0 && [lindex $reactances $m+1] <= 0} {
                set f0 [amires::measure::crossing $frequencies $reactances $m [expr {$m + 1}] 0.0]
                break
            }
        }
    }
    if {$f0 eq ""} {
        error "the phase of the curve does not cross zero from inductive to capacitive in the sweep"
    }
    return [dict create f0 $f0 peak $peak low $low high $high Q [expr {$f0 / ($high - $low)}]]
}

proc amires::circuit::resonance_of {rows} {
    set frequencies [lmap row $rows {lindex $row 0}]
    set values [lmap row $rows {expr {hypot([lindex $row 1], [lindex $row 2])}}]
    return [resonance $frequencies $values [lmap row $rows {lindex $row 2}]]
}

# THE IN-CIRCUIT CHECK
# The impedance at each side's hot end in the LNA of the record at a
# corner, with the record's wiring and the coupling of the load under test
# at 0, and its resonance
proc amires::circuit::side_rows {record corner folder {options {}}} {
    amires::tools::ngspice_many [side_runs $record $corner $folder $options]
    return [read_sides $folder]
}

# The runs of the check, one for each side in the order of sides, so that
# a step can run them beside its other runs
proc amires::circuit::side_runs {record corner folder {options {}}} {
    variable sides
    set runs {}
    foreach entry $sides {
        lassign $entry n side node
        lappend runs [impedance_run $record $corner [file join $folder $node] $node \
            [dict merge $options [dict create zero [list $n]]]]
    }
    return $runs
}

proc amires::circuit::read_sides {folder} {
    variable sides
    set rows {}
    foreach entry $sides {
        lassign $entry n side node
        dict set rows $n $side [read_rows [file join $folder $node z.data]]
    }
    return $rows
}

proc amires::circuit::side_figures {record corner folder {options {}}} {
    return [dict map {n sides} [side_rows $record $corner $folder $options] {
        dict map {side rows} $sides {resonance_of $rows}
    }]
}

# What the record states for each side: the load's f0 and the tank Qs
proc amires::circuit::stated {record} {
    variable sides
    set result {}
    foreach entry $sides {
        lassign $entry n side
        set load [dict get $record [dict get $record stage$n load]]
        set q [expr {[dict exists $load Q] ? [dict get $load Q] : [dict get $load Q$side]}]
        dict set result $n $side [dict create f0 [dict get $load f0] Q $q]
    }
    return $result
}

proc amires::circuit::side_name {record n side} {
    set name [dict get $record stage$n load]
    if {$n == 3} {
        return "$name coil"
    }
    return "$name [expr {$side == 1 ? "primary" : "secondary"}]"
}

# One line per side, and the sides whose f0 or Q lies outside the
# tolerance, each as 'load side figure'
proc amires::circuit::judge {record stated measured} {
    variable tolerance
    variable sides
    set lines {}
    set failed {}
    foreach entry $sides {
        lassign $entry n side
        if {![dict exists $measured $n $side]} {
            error "no figures of [side_name $record $n $side] were measured"
        }
        set cells {}
        foreach key {f0 Q} {
            set want [dict get $stated $n $side $key]
            set got [dict get $measured $n $side $key]
            set error [expr {$got / $want - 1}]
            set scale [expr {$key eq "f0" ? 1e-9 : 1}]
            set unit [expr {$key eq "f0" ? " GHz" : ""}]
            lappend cells [format "%s %.3f%s (record %.3f%s, %+.2f%%)" $key [expr {$got * $scale}] $unit \
                [expr {$want * $scale}] $unit [expr {100 * $error}]]
            if {abs($error) > [dict get $tolerance $key]} {
                lappend failed "[side_name $record $n $side] $key"
            }
        }
        lappend lines "[side_name $record $n $side]: [join $cells {, }]"
    }
    return [list $lines $failed]
}

# The check at typ, as amires check-loads prints it: its lines and 1 when
# every side holds
proc amires::circuit::check {record corner folder} {
    variable tolerance
    set measured [side_figures $record $corner $folder]
    lassign [judge $record [stated $record] $measured] lines failed
    foreach item $failed {
        lappend lines "outside the tolerance: $item"
    }
    lappend lines "tolerance: f0 [expr {100 * [dict get $tolerance f0]}]%, Q [expr {100 * [dict get $tolerance Q]}]%"
    return [list $lines [expr {![llength $failed]}]]
}

# S21 OF THE LNA IN THE CIRCUIT
# |S21| over the sweep, with the record's wiring
proc amires::circuit::s21 {record corner folder} {
    amires::tools::ngspice_many [list [s21_run $record $corner $folder]]
    return [amires::measure::read_curve [file join $folder s21.data]]
}

proc amires::circuit::s21_run {record corner folder} {
    variable sweep
    dict with sweep {}
    set control [list "sp lin $points $start $stop 0" "let g = mag(s_2_1)" "wrdata s21.data g"]
    amires::tools::spiceinit $folder
    return [list $folder [deck $record $corner "S21" {sp 1} {} $control] s21.data]
}

# THE IMPEDANCE AT A STAGE'S BASE
# 1 A AC into the base node of stage n at a corner, with the device kept
# off the node at AC: parted from it by 1 H, which holds the bias and is an
# open at the tone ("parted"), or taken out of the netlist ("removed").
# Returns {re im} in ohm at frequency, from a sweep of five points about it.
proc amires::circuit::base_impedance {record corner folder n frequency {how parted}} {
    set control [list "ac lin 5 [expr {$frequency - 2e9}] [expr {$frequency + 2e9}]" \
        "let z = v(x1.b$n) - v(vss)" "set wr_singlescale" "wrdata z.data z"]
    set deck [deck $record $corner "base of stage $n" {} [list "Iprobe vss x1.b$n dc 0 ac 1"] $control]
    if {$how ni {parted removed}} {
        error "the device is parted or removed, not $how"
    }
    set units [amires::lna::unit_names XQ$n [amires::lna::stage_units $record $n]]
    set lines {}
    set found {}
    foreach line [split $deck \n] {
        if {[regexp {^(\S+) (\S+) (\S+) (.*)$} $line -> name collector base rest] && $name in $units
                && $collector eq "c$n" && $base eq "b$n"} {
            lappend found $name
            if {$how eq "removed"} {
                continue
            }
            if {[llength $found] == 1} {
                lappend lines "Lpart$n b$n b${n}x 1"
            }
            set line "$name $collector b${n}x $rest"
        }
        lappend lines $line
    }
    if {![llength $found]} {
        error "the LNA's netlist holds no device line of stage $n"
    }
    if {$found ne $units} {
        error "the LNA's netlist holds the units [join $found {, }] of stage $n, not [join $units {, }]"
    }
    set deck [join $lines \n]
    amires::tools::spiceinit $folder
    amires::tools::ngspice_log $folder $deck
    set rows [amires::measure::read_table [file join $folder z.data] 3 "'frequency re im'" "the impedance"]
    foreach row $rows {
        if {abs([lindex $row 0] / $frequency - 1) < 1e-6} {
            return [lrange $row 1 2]
        }
    }
    error "[file join $folder z.data] holds no row at [format %g $frequency] Hz"
}

