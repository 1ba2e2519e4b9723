# NODE ADMITTANCES OF A SIZED LOAD
# Complex admittance at the hot end of the primary (or of the inductor) at
# f: each coil is its inductance with the series R of its own Q at f0, and
# each side holds its whole capacitance and the parallel conductance of
# the rppd, the devices and the output match
proc amires::size::parallel_g {side} {
    set g [dict get $side gdevice]
    if {[dict get $side rppd] > 0} {
        set g [expr {$g + 1.0 / [dict get $side rppd]}]
    }
    if {[dict exists $side output]} {
        set g [expr {$g + 1.0 / [dict get $side output]}]
    }
    return $g
}

proc amires::size::node_y {load f} {
    set w [w $f]
    set w0 [w [dict get $load f0]]
    set side1 [dict get $load side1]
    set shunt1 [list [parallel_g $side1] [expr {$w * [dict get $side1 total]}]]
    if {[dict get $load kind] eq "inductor"} {
        set l [dict get $load L]
        set coil [list [expr {$w0 * $l / [dict get $load found model q]}] [expr {$w * $l}]]
        return [amires::device::add [amires::device::div {1.0 0.0} $coil] $shunt1]
    }
    set model [dict get $load found model]
    set side2 [dict get $load side2]
    set l1 [dict get $model l1]
    set l2 [dict get $model l2]
    set coil1 [list [expr {$w0 * $l1 / [dict get $model q1]}] [expr {$w * $l1}]]
    set coil2 [list [expr {$w0 * $l2 / [dict get $model q2]}] [expr {$w * $l2}]]
    set shunt2 [list [parallel_g $side2] [expr {$w * [dict get $side2 total]}]]
    set loop [amires::device::add $coil2 [amires::device::div {1.0 0.0} $shunt2]]
    set wm [expr {$w * [dict get $model m]}]
    set branch [amires::device::add $coil1 [amires::device::div [list [expr {$wm * $wm}] 0.0] $loop]]
    return [amires::device::add [amires::device::div {1.0 0.0} $branch] $shunt1]
}

# The base side of the stage that drives a sized load, at f: its collector
# node as seen from the base is Y22 and the load, that is the node less
# the collector part that the load was sized with
proc amires::size::base_side {admittance load f} {
    set parts [dict get $load parts]
    set collector [list [dict get $parts gout] [expr {[w $f] * [dict get $parts cout]}]]
    set y22 [dict get [amires::device::at $admittance $f] y22]
    set node [amires::device::add [amires::device::sub [node_y $load $f] $collector] $y22]
    return [amires::device::base $admittance $f $node]
}

# THE FIRST GUESS
# The devices at the primary's hot end of load n at f from their
# two-ports: the collector of stage n driven from ysource, and the base of
# stage n + 1 on its sized load next ({} for stage 3)
proc amires::size::hot_end {admittance n f ysource next} {
    lassign [collector_of [dict get $admittance $n] $f $ysource] cout gout
    lassign {0.0 0.0} cin gin
    if {$next ne ""} {
        lassign [base_side [dict get $admittance [expr {$n + 1}]] $next $f] cin gin
    }
    return [dict create cout $cout gout $gout cin $cin gin $gin]
}

proc amires::size::collector_of {admittance f ysource} {
    if {$ysource eq ""} {
        return [amires::device::collector_shorted $admittance $f]
    }
    return [amires::device::collector $admittance $f $ysource]
}

# The admittance that drives the base of stage n > 1 at f: the node of
# load n - 1 without stage n's own base part
proc amires::size::source_of {record loads n f} {
    set load [dict get $loads [expr {$n - 1}]]
    set parts [dict get $load parts]
    set base [list [dict get $parts gin] [expr {[w $f] * [dict get $parts cin]}]]
    return [amires::device::sub [node_y $load $f] $base]
}

# IN THE CIRCUIT
# What the rest of the LNA presents at each side's hot end of a draft
# record, from the in-circuit check's impedance there (rows of 'f re im')
# less the admittance of the side's own parts: rows of 'f g b'. The rest
# is not measured with the load left out, because the load returns to VCC
# and the devices to VSS, so the decoupling between them couples the two
# (on the loads of b613662, about 0.7 mS at the stage-3 collector, 5% of its tank).
proc amires::size::rests_of {draft rows} {
    set rests {}
    foreach entry $amires::circuit::sides {
        lassign $entry n side
        set part [part_of $draft $n $side]
        dict set rests $n $side [lmap row [dict get $rows $n $side] {
            lassign $row f re im
            lassign [amires::device::div {1.0 0.0} [list $re $im]] g b
            lassign [part_y $part $f] pg pb
            list $f [expr {$g - $pg}] [expr {$b - $pb}]
        }]
    }
    return $rests
}
