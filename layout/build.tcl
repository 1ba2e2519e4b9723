# Run by amires layout inside Magic: magic -dnull -noconsole -rcfile KIT build.tcl
source [file join [file dirname [info script]] magic_setup.tcl]
file mkdir $out

# Fixed seed; Magic still stamps the time, which gds_marks.py drops
random seed 1

switch -- $cell {
    xfmr1 {
        set drawing [amires::coil::xfmr_drawing [dict get $record xfmr1]]
        amires::layout::coil xfmr1_coil $drawing [file join $out xfmr1.marks]
        amires::layout::xfmr xfmr1 xfmr1_coil $drawing [dict get [amires::netlist::block xfmr1] pins]
    }
    default {
        puts stderr "no layout generator for cell '$cell'"
        quit -noprompt
    }
}
load $cell
gds write [file join $out $cell.magic.gds]
quit -noprompt
