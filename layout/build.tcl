# Run by amires layout inside Magic: magic -dnull -noconsole -rcfile KIT build.tcl
source [file join [file dirname [info script]] magic_setup.tcl]
source [file join $root lib amires bank.tcl]
source [file join $root layout bank.tcl]
file mkdir $out

# Fixed seed; Magic still stamps the time, which gds_marks.py drops
random seed 1

if {$cell in [amires::bank::names]} {
    amires::layout::bank $cell [amires::bank::of $record $cell] [file join $out $cell.marks]
} else {
    set load [amires::netlist::load_of $record $cell]
    set kind [dict get [amires::netlist::block $cell] kind]
    set pins [dict get [amires::netlist::block $cell] pins]
    if {$kind eq "inductor"} {
        set drawing [dict get [amires::coil::inductor [dict get $record $load]] drawing]
        amires::layout::coil ${load}_coil $drawing [file join $out ${load}_coil.marks] inductor2
    } else {
        set drawing [amires::coil::xfmr_drawing [dict get $record $load]]
        amires::layout::coil ${load}_coil $drawing [file join $out ${load}_coil.marks]
    }
    switch -- $kind {
        transformer - inductor {
            amires::layout::xfmr $cell ${load}_coil $drawing $pins
        }
        tank {
            set tank [amires::tank::of $record $cell]
            amires::layout::tank $cell ${load}_coil $drawing [dict get $tank devices] $pins [file join $out $cell.marks]
        }
    }
}
load $cell
gds write [file join $out $cell.magic.gds]
quit -noprompt
