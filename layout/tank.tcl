namespace eval amires::layout {
    # Clearances of the tank, um
    variable tank_gap 4.0
    variable stack 3.0
}

# A via stack on one box, from metal1 or metal5 up to TopMetal1 or TopMetal2
proc amires::layout::stack {x y size from to} {
    set half [expr {$size / 2.0}]
    rect [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set levels {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 TopMetal1 via6 TopMetal2}
    set first [lsearch -exact $levels $from]
    set last [lsearch -exact $levels $to]
    if {$first < 0 || $last <= $first} {
        error "no via stack from $from to $to"
    }
    foreach layer [lrange $levels [expr {$first + 1}] [expr {$last - 1}]] {
        if {[string match via* $layer]} {
            paint $layer
        }
    }
}

proc amires::layout::paint_rect {metal x0 y0 x1 y1} {
    rect [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint [type $metal]
}

# Places a generated kit device under a name of our own, centred at x y
proc amires::layout::device {name generator x y args} {
    cellname rename [magic::gencell_makecell $generator {*}$args] $name
    ::magic::box values 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $y]
    select clear
}

# THE TANK CELL
# The transformer as in its own cell, with its leads carried down as
# rails: P and S on TopMetal1, VCC on TopMetal2. Row one holds the MIMs,
# their top plates strapped to P and S on TopMetal1 and their bottom
# plates joined on metal5 and stacked up to the VCC rail, so that the
# bottom plate's capacitance to substrate sits on VCC. Row two holds the
# rppds, upright under the P and S rails, with their lower ends on a
# TopMetal2 bar from the VCC rail. Magic draws no EXTBlock over an rppd,
# so its marks are listed in marks for gds_marks.py.
proc amires::layout::tank {name coil drawing devices ports marks} {
    variable extension
    variable tank_gap
    variable stack
    xfmr $name $coil $drawing $ports

    foreach {pin metal left right} [dict get $drawing pins] {
        set lead($pin) [list $metal $left $right [expr {($left + $right) / 2.0}]]
    }
    lassign $lead(LA) pmetal - - xp
    lassign $lead(LC) vmetal - - xv
    lassign $lead(LB) smetal - - xs
    set y0 [expr {[dict get $drawing ypin] - $extension}]

    # MIMs
    # Each MIM is w wide (x) and l long (y); a MIM under 5 um is drawn 5 um
    # long and narrower (amires::tank::cmim_strapped)
    foreach side {1 2} {
        set w$side [expr {[dict get $devices $side cmim_w] * 1e6}]
        set l$side [expr {[dict get $devices $side cmim_l] * 1e6}]
    }
    if {min($l1, $l2) < 5.0} {
        error "a MIM under 5 um long leaves no room for the straps of the tank"
    }
    set plate1 [expr {$w1 / 2.0 + 0.6}]
    set plate2 [expr {$w2 / 2.0 + 0.6}]
    set height1 [expr {$l1 / 2.0 + 0.6}]
    set height2 [expr {$l2 / 2.0 + 0.6}]
    set yc [expr {$y0 - $tank_gap - max($height1, $height2)}]
    set xc1 [expr {([lindex $lead(LA) 2] + [lindex $lead(LC) 1]) / 2.0}]
    set xc2 [expr {[lindex $lead(LB) 2] + $tank_gap + $plate2}]
    if {$xc1 + $plate1 + $tank_gap > $xv - $stack / 2.0} {
        error "C1: a MIM of [format %.3f $w1] um does not fit between the P and VCC leads"
    }
    device ${name}_mim1 sg13g2::cap_cmim $xc1 $yc w $w1 l $l1
    device ${name}_mim2 sg13g2::cap_cmim $xc2 $yc w $w2 l $l2

    # Top plates strapped above the centre line, bottom plates joined below it
    set inner [expr {min($l1, $l2) / 2.0 - 0.2}]
    paint_rect $pmetal [lindex $lead(LA) 1] [expr {$yc + 0.5}] $xc1 [expr {$yc + $inner}]
    paint_rect $smetal [lindex $lead(LB) 1] [expr {$yc + 0.5}] $xc2 [expr {$yc + $inner}]
    set low [expr {$yc - min($height1, $height2)}]
    paint_rect metal5 $xc1 $low $xc2 [expr {$yc - 0.5}]
    stack $xv [expr {($low + $yc - 0.5) / 2.0}] $stack metal5 TopMetal2

    # rppds
    set channel [open $marks w]
    set top [expr {$yc - max($height1, $height2) - $tank_gap - $stack / 2.0}]
    set length [expr {max([dict get $devices 1 rppd_l], [dict get $devices 2 rppd_l]) * 1e6}]
    set bottom [expr {$top - $stack - 2 * $tank_gap - $length}]
    foreach side {1 2} x [list $xp $xs] {
        set w [expr {[dict get $devices $side rppd_w] * 1e6}]
        set l [expr {[dict get $devices $side rppd_l] * 1e6}]
        set y [expr {$top - $stack / 2.0 - $tank_gap - $l / 2.0}]
        device ${name}_rppd$side sg13g2::rppd $x $y w $w l $l guard 0 bar 0

        # The generator's head metal lies 0.095 to 0.385 um past each end of
        # the body, and its pSD 0.61 um, which the EXTBlock mark covers
        set left [expr {$x - $w / 2.0 + 0.02}]
        set right [expr {$x + $w / 2.0 - 0.02}]
        paint_rect metal1 $left [expr {$y + $l / 2.0 + 0.1}] $right $top
        paint_rect metal1 $left [expr {$y - $l / 2.0 - 0.1}] $right $bottom
        stack $x $top $stack metal1 TopMetal1
        stack $x $bottom $stack metal1 TopMetal2
        puts $channel [format "box 111 0 %.3f %.3f %.3f %.3f" \
            [expr {$x - $w / 2.0 - 0.4}] [expr {$y - $l / 2.0 - 0.8}] \
            [expr {$x + $w / 2.0 + 0.4}] [expr {$y + $l / 2.0 + 0.8}]]
    }
    close $channel

    # Rails
    paint_rect $pmetal [lindex $lead(LA) 1] $y0 [lindex $lead(LA) 2] [expr {$top - $stack / 2.0}]
    paint_rect $smetal [lindex $lead(LB) 1] $y0 [lindex $lead(LB) 2] [expr {$top - $stack / 2.0}]
    paint_rect $vmetal [lindex $lead(LC) 1] $y0 [lindex $lead(LC) 2] [expr {$bottom - $stack / 2.0}]
    paint_rect $vmetal [expr {$xp - $stack / 2.0}] [expr {$bottom - $stack / 2.0}] \
        [expr {$xs + $stack / 2.0}] [expr {$bottom + $stack / 2.0}]

    # Substrate tie beside the rppds
    set x [expr {$xp - $stack - 2 * $tank_gap}]
    set y [expr {$top - $stack}]
    rect [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 4.3}] [expr {$y + 1.3}]
    paint ptap
    rect $x $y [expr {$x + 4.0}] [expr {$y + 1.0}]
    paint ptapc
    paint metal1
    select clear
}
