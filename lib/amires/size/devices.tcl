# DEVICES OF THE STAGES
# One admittance run per stage, at the stage's current, at one corner,
# the three side by side
proc amires::size::devices {record folder {corner ""}} {
    set runs {}
    foreach stage {1 2 3} {
        set block [dict get $record stage$stage]
        set vcc [dict get $record lna vcc]
        set hbt typ
        set temp 27
        if {$corner ne ""} {
            set vcc [dict get $corner vdd]
            set hbt [dict get $corner hbt]
            set temp [dict get $corner temp]
        }
        lappend runs [list [file join $folder stage$stage] [amires::device::deck [dict get $block ic] [dict get $block nx] \
            $vcc $hbt $temp [amires::lna::stage_units $record $stage]] {port1.data port2.data}]
    }
    set result {}
    foreach stage {1 2 3} run $runs log [amires::tools::ngspice_many $runs] {
        dict set result $stage [amires::device::admittance $log [lindex $run 0] [dict get $record stage$stage ic] \
            [dict get $record stage$stage nx]]
    }
    return $result
}
