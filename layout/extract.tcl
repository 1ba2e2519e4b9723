# Run by amires extract inside Magic. The coil cell is cut down to its pin
# stubs and kept as a black box, so that Magic extracts only the wiring
# and the kit devices around it; amires puts the inductor2 or inductor3
# instance in its place. The tank's MIM and rppd cells are flattened on reading, so that
# their devices sit in the top cell.
source [file join [file dirname [info script]] magic_setup.tcl]
set load [amires::netlist::load_of $record $cell]
if {[dict get [amires::netlist::block $cell] kind] eq "inductor"} {
    set drawing [dict get [amires::coil::inductor [dict get $record $load]] drawing]
} else {
    set drawing [amires::coil::xfmr_drawing [dict get $record $load]]
}

gds flatglob ${cell}_mim*
gds flatglob ${cell}_rppd*
gds read $env(AMIRES_GDS)
load ${load}_coil
select top cell
erase metal6
erase metal7
erase via6
set number 0
set ypin [dict get $drawing ypin]
foreach {pin metal left right} [dict get $drawing pins] {
    amires::layout::rect $left $ypin $right [expr {$ypin + 2.0}]
    paint [amires::layout::type $metal]
    label $pin c [amires::layout::type $metal]
    select area label
    port make [incr number]
}
property device primitive

# ext2spice reads the .ext files from the working folder
load $cell
cd $out
extract all
ext2spice hierarchy on
ext2spice blackbox on
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o [file join $out $cell.spice]
quit -noprompt
