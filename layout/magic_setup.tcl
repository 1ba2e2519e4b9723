# Shared by the scripts that amires runs inside Magic
set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {lib/amires/record.tcl lib/amires/model.tcl lib/amires/coil.tcl lib/amires/tank.tcl lib/amires/netlist.tcl
        layout/transformer.tcl layout/tank.tcl} {
    source [file join $root $part]
}
set record [amires::record::read $env(AMIRES_RECORD)]
set cell $env(AMIRES_CELL)
set out $env(AMIRES_OUT)
