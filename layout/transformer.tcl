namespace eval amires::layout {
    variable magic_type {TopMetal1 metal6 TopMetal2 metal7}
    variable extension 6.0
}

proc amires::layout::um {value} {
    return [format %.3fum $value]
}

# Magic's type of a kit metal name; Magic's own names pass unchanged
proc amires::layout::type {metal} {
    variable magic_type
    if {[dict exists $magic_type $metal]} {
        return [dict get $magic_type $metal]
    }
    return $metal
}

proc amires::layout::rect {x0 y0 x1 y1} {
    ::magic::box [um $x0] [um $y0] [um $x1] [um $y1]
}

# THE COIL CELL
# Everything inside the IND area, with the ports (LA, LC and LB of an
# inductor3, LA and LB of an inductor2) on the lead metal at its edge. The
# marks that Magic has no layer for (IND:pin, IND:text and the TEXT label
# naming the device) are listed in marks for gds_marks.py.
proc amires::layout::coil {name drawing marks {device inductor3}} {
    load $name -silent
    select top cell
    erase *

    foreach wire [dict get $drawing wires] {
        lassign $wire metal width points
        set args {}
        foreach value $points {
            lappend args [um $value]
        }
        ::magic::box values 0 0 0 0
        wire segment [type $metal] [um $width] {*}$args -noendcap
    }
    foreach pad [dict get $drawing pads] {
        lassign $pad x y size
        set half [expr {$size / 2.0}]
        rect [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        paint via6
    }
    lassign [dict get $drawing ind] x0 y0 x1 y1
    rect $x0 $y0 $x1 $y1
    paint inductor

    set ypin [dict get $drawing ypin]
    set height 2.0
    set channel [open $marks w]
    set number 0
    foreach {pin metal left right} [dict get $drawing pins] {
        rect $left $ypin $right [expr {$ypin + $height}]
        label $pin c [type $metal]
        select area label
        port make [incr number]
        puts $channel [format "box 27 2 %.3f %.3f %.3f %.3f" $left $ypin $right [expr {$ypin + $height}]]
        puts $channel [format "text 27 25 %s %.3f %.3f" $pin [expr {($left + $right) / 2.0}] [expr {$ypin + $height / 2.0}]]
    }
    puts $channel [format "text 63 0 %s %.3f %.3f" $device [expr {($x0 + $x1) / 2.0}] [expr {$y1 - 2.0}]]
    close $channel
    select clear
}

# THE TOP CELL
# The coil, its leads carried out of the IND area with the cell's port
# labels on them, and a substrate tie labelled VSS
proc amires::layout::xfmr {name coil drawing ports} {
    variable extension
    load $name -silent
    select top cell
    erase *
    ::magic::box values 0 0 0 0
    getcell $coil child 0 0 parent 0 0

    set ypin [dict get $drawing ypin]
    set bottom [expr {$ypin - $extension}]
    set number 0
    foreach {pin metal left right} [dict get $drawing pins] {
        rect $left $bottom $right $ypin
        paint [type $metal]
        rect $left $bottom $right [expr {$bottom + 2.0}]
        label [dict get $ports $pin] c [type $metal]
        select area label
        port make [incr number]
    }

    # Substrate tie, left of the leads and outside the IND area
    lassign [dict get $drawing ind] x0
    set x [expr {$x0 + 2.0}]
    set y [expr {$bottom}]
    rect [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 4.3}] [expr {$y + 1.3}]
    paint ptap
    rect $x $y [expr {$x + 4.0}] [expr {$y + 1.0}]
    paint ptapc
    paint metal1
    label [dict get $ports SUB] c metal1
    select area label
    port make [incr number]
    select clear
}
