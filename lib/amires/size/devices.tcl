# DEVICES OF THE STAGES
# One admittance run per stage, at the stage's current, at one corner
proc amires::size::devices {record folder {corner ""}} {
    set result {}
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
        dict set result $stage [amires::device::run [file join $folder stage$stage] \
            [dict get $block ic] [dict get $block nx] $vcc $hbt $temp [amires::lna::stage_units $record $stage]]
    }
    return $result
}
