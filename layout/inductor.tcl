# THE INDUCTOR COIL CELL
# Everything inside the IND area, with ports LA and LB on the TopMetal2
# leads at its edge. The IND:pin and IND:text marks and the TEXT label
# inductor2 go to marks for gds_marks.py.
proc amires::layout::inductor_coil {name drawing marks} {
    load $name -silent
    select top cell
    erase *

    foreach wire [dict get $drawing wires] {
        lassign $wire metal width points
        set corners {}
        foreach value $points {
            lappend corners [um $value]
        }
        ::magic::box values 0 0 0 0
        wire segment [type $metal] [um $width] {*}$corners -noendcap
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
    puts $channel [format "text 63 0 inductor2 %.3f %.3f" [expr {($x0 + $x1) / 2.0}] [expr {$y1 - 2.0}]]
    close $channel
    select clear
}
