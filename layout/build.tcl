# Run by amires layout inside Magic: magic -dnull -noconsole -rcfile KIT build.tcl
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root lib amires record.tcl]
source [file join $root lib amires coil.tcl]
source [file join $root layout transformer.tcl]

set record [amires::record::read $env(AMIRES_RECORD)]
set cell $env(AMIRES_CELL)
set out $env(AMIRES_OUT)
file mkdir $out

# Fixed seed; Magic still stamps the time, which gds_marks.py drops
random seed 1

switch -- $cell {
    xfmr1 {
        set drawing [amires::coil::xfmr_drawing [dict get $record xfmr1]]
        amires::layout::coil xfmr1_coil $drawing [file join $out xfmr1.marks]
        amires::layout::xfmr xfmr1 xfmr1_coil $drawing {LA P LC VCC LB S SUB VSS}
    }
    default {
        puts stderr "no layout generator for cell '$cell'"
        quit -noprompt
    }
}
load $cell
gds write [file join $out $cell.magic.gds]
quit -noprompt
