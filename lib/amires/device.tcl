namespace eval amires::device {
    # Sweep of the admittance run, Hz
    variable low 20e9
    variable high 40e9
    variable points 201
}

proc amires::device::models {} {
    return [file join [amires::tools::pdk_root] ihp-sg13g2 libs.tech ngspice models]
}

# The deck of one stage's npn13G2 (nx emitters in all, in units of equal
# instances) at its collector current: the base voltage is found by a DC
# sweep, then each port in turn is driven with 1 V AC while the other sits
# at AC ground, so the terminal currents are the columns of Y. Current into
# a terminal is minus the current of its source.
proc amires::device::deck {ic nx vcc {hbt typ} {temp 27} {units 1}} {
    variable low
    variable high
    variable points
    set devices [join [lmap unit [amires::lna::unit_names X1 $units] {string cat "$unit c b 0 0 npn13G2 Nx=[expr {$nx / $units}]"}] \n]
    return [format {* amires device admittance: npn13G2 of %d emitters in %d units at %s A
.lib %s/cornerHBT.lib hbt_%s
.temp %s
.param vbe=0.85
%s
Vb b 0 dc {vbe} ac 1
Vc c 0 dc %s ac 0
.control
dc Vb 0.6 1.0 0.25m
meas dc vbe_bias find v(b) when i(Vc)=-%s
alterparam vbe=$&vbe_bias
reset
op
let ic_bias = -i(Vc)
print ic_bias
ac lin %d %s %s
let y11 = -i(Vb)
let y21 = -i(Vc)
wrdata port1.data y11 y21
alter Vb ac=0
alter Vc ac=1
ac lin %d %s %s
let y12 = -i(Vb)
let y22 = -i(Vc)
wrdata port2.data y12 y22
.endc
.end
} $nx $units $ic [models] $hbt $temp $devices $vcc $ic $points $low $high $points $low $high]
}

# Reads a wrdata file of two complex vectors: rows of f re im f re im
proc amires::device::columns {path} {
    if {![file exists $path]} {
        error "$path is missing: ngspice wrote no admittance"
    }
    return [lmap row [amires::measure::read_table $path 6 "'f re im f re im'" "the admittance"] {
        lassign $row f a b - c d
        list $f [list $a $b] [list $c $d]
    }]
}

# The admittance of a stage at its bias, over the sweep: a dict of the
# collector current that ngspice set and the rows {f y11 y12 y21 y22}
proc amires::device::run {folder ic nx vcc {hbt typ} {temp 27} {units 1}} {
    return [admittance [amires::tools::ngspice_log $folder [deck $ic $nx $vcc $hbt $temp $units]] $folder $ic $nx]
}

# The same from the log of a run of the deck in folder
proc amires::device::admittance {log folder ic nx} {
    set values [amires::tools::parse_values $log [file join $folder run.log]]
    if {![dict exists $values ic_bias]} {
        error "ngspice printed no bias current in $folder"
    }
    set got [dict get $values ic_bias]
    if {abs($got - $ic) > 0.01 * $ic} {
        error "the bias search set [amires::tools::spice $got]A, not [amires::tools::spice $ic]A"
    }
    if {![dict exists $values vbe_bias]} {
        error "ngspice printed no base voltage in $folder"
    }
    set rows {}
    foreach one [columns [file join $folder port1.data]] two [columns [file join $folder port2.data]] {
        if {$one eq "" || $two eq "" || [lindex $one 0] != [lindex $two 0]} {
            error "the two admittance runs in $folder do not share their frequencies"
        }
        lassign $one f y11 y21
        lassign $two - y12 y22
        lappend rows [list $f $y11 $y12 $y21 $y22]
    }
    return [dict create ic $got vbe [dict get $values vbe_bias] nx $nx rows $rows]
}

# Y at f, linear between the rows of the sweep
proc amires::device::at {admittance f} {
    set rows [dict get $admittance rows]
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$f < $first || $f > $last} {
        error "[amires::tools::spice $f]Hz lies outside the admittance sweep of\
            [amires::tools::spice $first]Hz to [amires::tools::spice $last]Hz"
    }
    for {set i 1} {$i < [llength $rows]} {incr i} {
        if {[lindex $rows $i 0] >= $f} {
            break
        }
    }
    set a [lindex $rows [expr {$i - 1}]]
    set b [lindex $rows $i]
    set t [expr {($f - [lindex $a 0]) / ([lindex $b 0] - [lindex $a 0])}]
    set result {}
    foreach key {y11 y12 y21 y22} j {1 2 3 4} {
        lassign [lindex $a $j] ar ai
        lassign [lindex $b $j] br bi
        dict set result $key [list [expr {$ar + $t * ($br - $ar)}] [expr {$ai + $t * ($bi - $ai)}]]
    }
    return $result
}

# COMPLEX ARITHMETIC
proc amires::device::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc amires::device::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc amires::device::sub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc amires::device::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# C and G of an admittance at f
proc amires::device::cg {y f} {
    lassign $y g b
    return [list [expr {$b / (2 * acos(-1) * $f)}] $g]
}

# CAPACITANCE AND CONDUCTANCE AT THE HOT ENDS
# The base side of a stage whose collector node has the admittance ynode,
# its own Y22 and its load: Y11 - Y12 Y21 / ynode, which holds the Miller
# part of Cbc at the stage's gain, and whose conductance turns negative
# where the collector's load is inductive.
proc amires::device::base {admittance f ynode} {
    set y [at $admittance $f]
    return [cg [sub [dict get $y y11] [div [mul [dict get $y y12] [dict get $y y21]] $ynode]] $f]
}

# The collector side of a stage whose base is driven from a node of
# admittance ysource: Y22 - Y12 Y21 / (Y11 + ysource)
proc amires::device::collector {admittance f ysource} {
    set y [at $admittance $f]
    set input [add [dict get $y y11] $ysource]
    return [cg [sub [dict get $y y22] [div [mul [dict get $y y12] [dict get $y y21]] $input]] $f]
}

# Y11 alone, with the collector at AC ground, and Y22 alone, with the base
# at AC ground
proc amires::device::base_shorted {admittance f} {
    return [cg [dict get [at $admittance $f] y11] $f]
}

proc amires::device::collector_shorted {admittance f} {
    return [cg [dict get [at $admittance $f] y22] $f]
}
