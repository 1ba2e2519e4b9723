namespace eval amires::coil {
    variable mu0 [expr {4e-7 * acos(-1)}]
    variable pi [expr {acos(-1)}]
    variable tan8 [expr {tan(acos(-1) / 8.0)}]
    variable grid 0.005

    # KIT FIGURES OF THE TOP METALS
    # Sheet resistance (ohm/sq, typical) and its temperature coefficient are
    # the process specification's; thickness in um; area (aF/um2) and fringe
    # (aF/um) capacitance to substrate are those of Magic's extraction rules.
    variable metals {
        TopMetal1 {sheet 0.018 tc1 3.7e-3 thick 2.0 area 5.649 fringe 37.383 width 1.64 space 1.64}
        TopMetal2 {sheet 0.011 tc1 3.8e-3 thick 3.0 area 3.233 fringe 31.175 width 2.0 space 2.0}
    }

    # Margins above the kit's minimum space, um
    variable clear 1.0
    variable lead 5.0
    variable keepout 10.0
}

proc amires::coil::metal {name key} {
    variable metals
    return [dict get $metals $name $key]
}

proc amires::coil::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

# OCTAGON PATHS
# An octagon of apothem a has its flat sides on the axes. The corners are
# listed clockwise, starting from the bottom side's west end.
proc amires::coil::corners {a} {
    variable tan8
    set b [snap [expr {$a * $tan8}]]
    return [list -$b -$a  -$a -$b  -$a $b  -$b $a  $b $a  $a $b  $a -$b  $b -$a]
}

proc amires::coil::mirror {points} {
    set result {}
    foreach {x y} $points {
        lappend result [expr {$x == 0 ? 0.0 : -$x}] $y
    }
    return $result
}

# One spiral, clockwise from its outer end on the bottom side (x = xout),
# each ring jogging inward at its own x, and ending on the inner ring at
# xin. Ring k has apothem a(k); jogs step east by one pitch per ring so
# that successive 45 degree jogs keep their space.
proc amires::coil::spiral_path {turns width space diameter} {
    set pitch [expr {$width + $space}]
    set rings {}
    for {set k 0} {$k < $turns} {incr k} {
        lappend rings [snap [expr {$diameter / 2.0 + $width / 2.0 + ($turns - 1 - $k) * $pitch}]]
    }
    variable tan8
    set outer [lindex $rings 0]
    set inner [lindex $rings end]
    if {$turns == 1} {
        set xout [expr {-$pitch / 2.0 - $width / 2.0}]
        set xin [expr {$pitch / 2.0 + $width / 2.0}]
    } else {
        # A 45 degree jog needs (1 + 1/sqrt 2) w and sqrt 2 s to either lead, plus 1 um
        set xout [expr {-1.7072 * $width - 1.4143 * $space - 1.0}]
        set xin [expr {($turns - 3) * $pitch + 1.7072 * $width + $space + 1.0}]
    }

    # Centre the leads between the room on the outer and the inner ring
    set jog [snap [expr {(($inner * $tan8 - $width - $xin) + (-$outer * $tan8 + $width - $xout)) / 2.0}]]
    set xout [snap [expr {$xout + $jog}]]
    set xin [snap [expr {$xin + $jog}]]
    if {$xout - $width < -$outer * $tan8 || $xin + $width > $inner * $tan8} {
        error "the inner diameter [format %g $diameter] um leaves no room for the leads of $turns turns"
    }
    set points [list $xout -$outer]
    for {set k 0} {$k < $turns} {incr k} {
        set a [lindex $rings $k]
        lappend points {*}[corners $a]
        if {$k < $turns - 1} {
            set x [snap [expr {$jog + $k * $pitch}]]
            set next [lindex $rings [expr {$k + 1}]]
            lappend points $x -$a [snap [expr {$x - ($a - $next)}]] -$next
        } else {
            lappend points $xin -$a
        }
    }
    return [dict create points $points xout $xout xin $xin rings $rings]
}

# THE NESTED TRANSFORMER
# A one-turn primary (LA to LC) encloses the secondary spiral (LB to LC).
# Both run clockwise from their hot ends, so M is positive. The secondary's
# inner end leaves on TopMetal1 under its own rings; the bar joining its
# outer end to LC is TopMetal2, and the LB lead passes under the LC lead.
# Every coordinate is in um, on the 5 nm grid; x order at the IND edge is
# LA, LC, LB as the kit's deck numbers the ports.
proc amires::coil::xfmr_drawing {geom} {
    variable clear
    variable lead
    variable keepout
    variable tan8
    if {[inside $geom]} {
        error "the primary inside the secondary is modelled only, and the generator draws the primary outside"
    }
    if {[dict get $geom primary turns] != 1} {
        error "primary: a nested transformer has a one-turn primary, got [dict get $geom primary turns] turns"
    }
    lassign [coils_um $geom] coil up upmetal
    set wp [dict get $coil primary width]
    set dp [dict get $coil primary diameter]
    set ws [dict get $coil secondary width]
    set ss [dict get $coil secondary spacing]
    set pmetal [dict get $coil primary metal]
    set smetal [dict get $coil secondary metal]
    set space [expr {max([metal $pmetal space], [metal $smetal space]) + $clear}]

    # Secondary, mirrored so that it runs clockwise from its inner end
    set spiral [spiral_path [dict get $coil secondary turns] $ws $ss [dict get $coil secondary diameter]]
    set souter [lindex [dict get $spiral rings] 0]
    set sinner [lindex [dict get $spiral rings] end]
    set ap [snap [expr {$dp / 2.0 + $wp / 2.0}]]
    if {$dp / 2.0 - $souter - $ws / 2.0 < $space} {
        error "secondary: its outer ring does not fit inside the primary's inner diameter of [format %g $dp] um"
    }
    set xout [expr {-[dict get $spiral xout]}]
    set xin [expr {-[dict get $spiral xin]}]
    set ring [lreverse_points [mirror [dict get $spiral points]]]

    # Primary ends either side of the secondary leads
    set xla [snap [expr {$xin - $up / 2.0 - $space - $wp / 2.0}]]
    set xlc [snap [expr {$xout + $ws / 2.0 + $space + $wp / 2.0}]]
    if {$xla - $wp / 2.0 - $space < -$ap * $tan8 || $xlc + $wp / 2.0 + $space > $ap * $tan8} {
        error "primary: the inner diameter [format %g $dp] um leaves no room for the leads"
    }
    set ybar [snap [expr {-$ap - $wp / 2.0 - $space - $ws / 2.0}]]
    set ylb [snap [expr {$ybar - $ws / 2.0 - $space - $up / 2.0}]]
    set xlb [snap [expr {$xlc + $wp / 2.0 + $space + $up / 2.0}]]
    set ypin [snap [expr {$ylb - $up / 2.0 - $lead}]]
    set yvia [snap [expr {$ylb}]]

    # Winding paths, each from its hot end to LC
    set primary [list $xla $yvia $xla -$ap]
    foreach {x y} [corners $ap] {
        lappend primary $x $y
    }
    lappend primary $xlc -$ap $xlc $ybar
    set common [list $xlc $ybar $xlc $ypin]
    set secondary [list $xlb $ypin $xlb $ylb $xin $ylb $xin -$sinner]
    set turns [concat $ring [list $xout $ybar $xlc $ybar]]

    set wires [list \
        [list $pmetal $wp $primary] \
        [list $pmetal $wp $common] \
        [list $smetal $ws $turns] \
        [list $upmetal $up $secondary] \
        [list $upmetal $wp [list $xla $yvia $xla $ypin]] \
    ]
    set pads [list \
        [list $xin -$sinner $ws] \
        [list $xla $yvia $wp] \
    ]
    set half [expr {max($ap + $wp / 2.0, $xlb + $up / 2.0) + $keepout}]
    set ind [list -$half $ypin $half [expr {$ap + $wp / 2.0 + $keepout}]]
    set pins [list \
        LA $upmetal [expr {$xla - $wp / 2.0}] [expr {$xla + $wp / 2.0}] \
        LC $pmetal [expr {$xlc - $wp / 2.0}] [expr {$xlc + $wp / 2.0}] \
        LB $upmetal [expr {$xlb - $up / 2.0}] [expr {$xlb + $up / 2.0}] \
    ]

    # Segments for the inductance sums
    set lp [concat [segments $upmetal $wp [list $xla $ypin $xla $yvia]] [segments $pmetal $wp $primary]]
    set ls [concat [segments $upmetal $up $secondary] [segments $smetal $ws $turns]]
    set lc [segments $pmetal $wp $common]
    return [dict create wires $wires pads $pads ind $ind pins $pins ypin $ypin \
        windings [dict create primary [concat $lp $lc] secondary [concat $ls $lc] common $lc] \
        coils [dict create primary [list $ap] secondary [dict get $spiral rings]]]
}

proc amires::coil::inside {geom} {
    return [expr {[dict exists $geom arrangement] && [dict get $geom arrangement] eq "inside"}]
}

# THE PRIMARY INSIDE
# The one-turn primary sits inside the spiral secondary with a gap between
# them. The primary is an octagon open at its top side, whose ends drop to
# the underpass metal and run out under the secondary. The secondary is
# the spiral of the drawn form, open at its bottom side, with its inner end
# on the underpass metal under its outer ring. The join of the two LC ends
# runs in the VCC rail and is left out. The form is not drawn, so the
# windings are centre-line paths for the inductance sums only.
proc amires::coil::inside_windings {geom} {
    variable clear
    variable lead
    variable tan8
    if {[dict get $geom primary turns] != 1} {
        error "primary: the primary inside has one turn, got [dict get $geom primary turns] turns"
    }
    lassign [coils_um $geom] coil up upmetal
    set wp [dict get $coil primary width]
    set dp [dict get $coil primary diameter]
    set ws [dict get $coil secondary width]
    set ds [dict get $coil secondary diameter]
    set pmetal [dict get $coil primary metal]
    set smetal [dict get $coil secondary metal]
    set space [expr {max([metal $pmetal space], [metal $smetal space]) + $clear}]

    # Primary ends one space apart on its top side
    set ap [snap [expr {$dp / 2.0 + $wp / 2.0}]]
    set h [expr {($up + $space) / 2.0}]
    if {$h + $up / 2.0 > $ap * $tan8} {
        error "primary: the inner diameter [format %g $dp] um leaves no room for the leads"
    }
    set gap [expr {$ds / 2.0 - $ap - $wp / 2.0}]
    if {$gap < $space - 1e-9} {
        error "secondary: its inner diameter [format %g $ds] um leaves a gap of [format %.3f $gap] um to the\
            primary, under the [format %g $space] um that the coils must keep"
    }
    set spiral [spiral_path [dict get $coil secondary turns] $ws [dict get $coil secondary spacing] $ds]
    set outer [lindex [dict get $spiral rings] 0]
    set inner [lindex [dict get $spiral rings] end]
    set reach [expr {$outer + $ws / 2.0 + $lead}]

    # The primary turned half a turn, so that it opens at the top
    set turned {}
    foreach {x y} [list $h -$ap {*}[corners $ap] -$h -$ap] {
        lappend turned [expr {-$x}] [expr {-$y}]
    }
    set primary [concat \
        [segments $upmetal $up [list -$h $reach -$h $ap]] \
        [segments $pmetal $wp $turned] \
        [segments $upmetal $up [list $h $ap $h $reach]]]
    set xout [dict get $spiral xout]
    set xin [dict get $spiral xin]
    set secondary [concat \
        [segments $smetal $ws [list $xout -$reach $xout -$outer]] \
        [segments $smetal $ws [dict get $spiral points]] \
        [segments $upmetal $up [list $xin -$inner $xin -$reach]]]
    return [dict create windings [dict create primary $primary secondary $secondary common {}] \
        gap [expr {$gap * 1e-6}] coils [dict create primary [list $ap] secondary [dict get $spiral rings]]]
}

# Both coils of a transformer in um, each checked, and the underpass's
# width and metal
proc amires::coil::coils_um {geom} {
    foreach side {primary secondary} {
        foreach key {turns width spacing diameter} {
            set value [dict get $geom $side $key]
            dict set coil $side $key [expr {$key eq "turns" ? $value : $value * 1e6}]
        }
        dict set coil $side metal [dict get $geom $side metal]
        check_coil $side [dict get $coil $side]
    }
    set up [expr {[dict get $geom underpass width] * 1e6}]
    set upmetal [dict get $geom underpass metal]
    if {$up < [metal $upmetal width]} {
        error "underpass: width [format %g $up] um is under the $upmetal minimum of [metal $upmetal width] um"
    }
    return [list $coil $up $upmetal]
}

proc amires::coil::check_coil {side coil} {
    dict with coil {}
    if {$turns < 1 || $turns != int($turns)} {
        error "$side: turns must be a whole number of at least 1, got $turns"
    }
    if {$width < [metal $metal width]} {
        error "$side: width [format %g $width] um is under the $metal minimum of [metal $metal width] um"
    }
    if {$turns > 1 && $spacing < [metal $metal space]} {
        error "$side: spacing [format %g $spacing] um is under the $metal minimum of [metal $metal space] um"
    }
    if {$diameter <= 0} {
        error "$side: inner diameter must be positive, got [format %g $diameter] um"
    }
}

proc amires::coil::lreverse_points {points} {
    set result {}
    for {set i [expr {[llength $points] - 2}]} {$i >= 0} {incr i -2} {
        lappend result [lindex $points $i] [lindex $points [expr {$i + 1}]]
    }
    return $result
}

# A path as segments {metal width x0 y0 x1 y1}, dropping zero-length ones
proc amires::coil::segments {metal width points} {
    set result {}
    foreach {x1 y1} [lrange $points 2 end] {x0 y0} [lrange $points 0 end-2] {
        if {$x1 eq ""} {
            break
        }
        if {abs($x1 - $x0) + abs($y1 - $y0) > 1e-9} {
            lappend result [list $metal $width $x0 $y0 $x1 $y1]
        }
    }
    return $result
}

# INDUCTANCE
# Greenhouse's method: the self inductance of each straight segment of
# rectangular section, plus the mutual inductance of every pair. Parallel
# pairs use Grover's closed form at their geometric mean distance, pairs
# meeting at a corner Grover's form for filaments meeting at a point, and
# other pairs a Gauss-Legendre integral of Neumann's formula. Lengths in
# um, result in H.
proc amires::coil::inductance {these those} {
    set total 0.0
    foreach a $these {
        foreach b $those {
            set total [expr {$total + [pair $a $b]}]
        }
    }
    return $total
}

proc amires::coil::self {length width thick} {
    variable mu0
    variable pi
    set l [expr {$length * 1e-6}]
    set wt [expr {($width + $thick) * 1e-6}]
    return [expr {$mu0 / (2 * $pi) * $l * (log(2 * $l / $wt) + 0.50049 + $wt / (3 * $l))}]
}

proc amires::coil::pair {a b} {
    variable mu0
    variable pi
    lassign $a ma wa ax0 ay0 ax1 ay1
    lassign $b mb wb bx0 by0 bx1 by1
    set la [expr {hypot($ax1 - $ax0, $ay1 - $ay0)}]
    set lb [expr {hypot($bx1 - $bx0, $by1 - $by0)}]
    set ux [expr {($ax1 - $ax0) / $la}]
    set uy [expr {($ay1 - $ay0) / $la}]
    set vx [expr {($bx1 - $bx0) / $lb}]
    set vy [expr {($by1 - $by0) / $lb}]
    set dot [expr {$ux * $vx + $uy * $vy}]
    set cross [expr {$ux * $vy - $uy * $vx}]
    set same [expr {abs($ax0 - $bx0) + abs($ay0 - $by0) + abs($ax1 - $bx1) + abs($ay1 - $by1) < 1e-9}]
    set back [expr {abs($ax0 - $bx1) + abs($ay0 - $by1) + abs($ax1 - $bx0) + abs($ay1 - $by0) < 1e-9}]
    if {$same || $back} {
        set l [self $la $wa [metal $ma thick]]
        return [expr {$same ? $l : -$l}]
    }
    if {abs($cross) < 1e-9} {
        # Parallel: positions along A's direction and the distance between lines
        set d [expr {abs(($bx0 - $ax0) * $uy - ($by0 - $ay0) * $ux)}]
        set width [expr {($wa + $wb) / 2.0}]
        if {$d < $width} {
            set d [expr {0.2235 * ($width + [metal $ma thick])}]
        } else {
            set r [expr {$width / $d}]
            set d [expr {$d * exp(-($r ** 2 / 12.0 + $r ** 4 / 60.0 + $r ** 6 / 168.0))}]
        }
        set a0 0.0
        set a1 $la
        set b0 [expr {($bx0 - $ax0) * $ux + ($by0 - $ay0) * $uy}]
        set b1 [expr {($bx1 - $ax0) * $ux + ($by1 - $ay0) * $uy}]
        set m [expr {[parallel_f [expr {$a1 - $b1}] $d] - [parallel_f [expr {$a1 - $b0}] $d] \
            - [parallel_f [expr {$a0 - $b1}] $d] + [parallel_f [expr {$a0 - $b0}] $d]}]
        # The form assumes B runs along A; a reversed B has b1 < b0 and flips sign itself
        return [expr {-$mu0 / (4 * $pi) * $m * 1e-6}]
    }
    foreach {px py} [list $ax0 $ay0 $ax0 $ay0 $ax1 $ay1 $ax1 $ay1] \
            {qx qy} [list $bx0 $by0 $bx1 $by1 $bx0 $by0 $bx1 $by1] \
            {sa sb} {1 1 1 -1 -1 1 -1 -1} {
        if {abs($px - $qx) + abs($py - $qy) < 1e-9} {
            # Meeting at a point: both directions taken away from it
            set cosine [expr {$sa * $sb * $dot}]
            set r [expr {sqrt(max(0.0, $la ** 2 + $lb ** 2 - 2 * $la * $lb * $cosine))}]
            set m [expr {2 * $cosine * ($la * [atanh [expr {$lb / ($la + $r)}]] + $lb * [atanh [expr {$la / ($lb + $r)}]])}]
            return [expr {$sa * $sb * $mu0 / (4 * $pi) * $m * 1e-6}]
        }
    }
    return [neumann $a $b]
}

proc amires::coil::atanh {x} {
    return [expr {0.5 * log((1 + $x) / (1 - $x))}]
}

proc amires::coil::parallel_f {x d} {
    set r [expr {sqrt($x * $x + $d * $d)}]
    set asinh [expr {$x >= 0 ? log(($x + $r) / $d) : -log((-$x + $r) / $d)}]
    return [expr {$x * $asinh - $r}]
}

# Neumann's double integral over two straight filaments, with each cut into
# pieces no longer than their distance and 8 Gauss points a piece
proc amires::coil::neumann {a b} {
    variable mu0
    variable pi
    set nodes {-0.9602898565 -0.7966664774 -0.5255324099 -0.1834346425 0.1834346425 0.5255324099 0.7966664774 0.9602898565}
    set weights {0.1012285363 0.2223810345 0.3137066459 0.3626837834 0.3626837834 0.3137066459 0.2223810345 0.1012285363}
    lassign $a - - ax0 ay0 ax1 ay1
    lassign $b - - bx0 by0 bx1 by1
    set la [expr {hypot($ax1 - $ax0, $ay1 - $ay0)}]
    set lb [expr {hypot($bx1 - $bx0, $by1 - $by0)}]
    set dot [expr {(($ax1 - $ax0) * ($bx1 - $bx0) + ($ay1 - $ay0) * ($by1 - $by0)) / ($la * $lb)}]
    set gap [distance $a $b]
    set na [expr {min(64, max(1, int(ceil($la / max($gap, 0.5)))))}]
    set nb [expr {min(64, max(1, int(ceil($lb / max($gap, 0.5)))))}]
    set pa {}
    foreach t [points $nodes $weights $na] {
        lassign $t s w
        lappend pa [expr {$ax0 + $s * ($ax1 - $ax0)}] [expr {$ay0 + $s * ($ay1 - $ay0)}] [expr {$w * $la}]
    }
    set pb {}
    foreach t [points $nodes $weights $nb] {
        lassign $t s w
        lappend pb [expr {$bx0 + $s * ($bx1 - $bx0)}] [expr {$by0 + $s * ($by1 - $by0)}] [expr {$w * $lb}]
    }
    set sum 0.0
    foreach {x y w} $pa {
        foreach {u v z} $pb {
            set sum [expr {$sum + $w * $z / hypot($x - $u, $y - $v)}]
        }
    }
    return [expr {$mu0 / (4 * $pi) * $dot * $sum * 1e-6}]
}

proc amires::coil::points {nodes weights pieces} {
    set result {}
    for {set i 0} {$i < $pieces} {incr i} {
        foreach n $nodes w $weights {
            lappend result [list [expr {($i + (1 + $n) / 2.0) / $pieces}] [expr {$w / 2.0 / $pieces}]]
        }
    }
    return $result
}

# Least distance between two segments that do not cross
proc amires::coil::distance {a b} {
    lassign $a - - ax0 ay0 ax1 ay1
    lassign $b - - bx0 by0 bx1 by1
    return [expr {min([to_segment $ax0 $ay0 $b], [to_segment $ax1 $ay1 $b], \
        [to_segment $bx0 $by0 $a], [to_segment $bx1 $by1 $a])}]
}

proc amires::coil::to_segment {x y segment} {
    lassign $segment - - x0 y0 x1 y1
    set dx [expr {$x1 - $x0}]
    set dy [expr {$y1 - $y0}]
    set t [expr {(($x - $x0) * $dx + ($y - $y0) * $dy) / ($dx * $dx + $dy * $dy)}]
    set t [expr {min(1.0, max(0.0, $t))}]
    return [expr {hypot($x - $x0 - $t * $dx, $y - $y0 - $t * $dy)}]
}

# LOSS AND CAPACITANCE
# Series resistance at f of a path, from the sheet resistance with the
# skin depth taken on both faces of the strip
proc amires::coil::resistance {segments f} {
    variable mu0
    variable pi
    set total 0.0
    foreach segment $segments {
        lassign $segment metal width x0 y0 x1 y1
        set sheet [metal $metal sheet]
        set thick [expr {[metal $metal thick] * 1e-6}]
        set skin [expr {sqrt($sheet * $thick / ($pi * $f * $mu0))}]
        set effective [expr {$f > 0 ? min($thick, 2 * $skin * (1 - exp(-$thick / (2 * $skin)))) : $thick}]
        set total [expr {$total + $sheet * hypot($x1 - $x0, $y1 - $y0) / $width * $thick / $effective}]
    }
    return $total
}

proc amires::coil::substrate_cap {segments} {
    set total 0.0
    foreach segment $segments {
        lassign $segment metal width x0 y0 x1 y1
        set length [expr {hypot($x1 - $x0, $y1 - $y0)}]
        set total [expr {$total + $length * $width * [metal $metal area] + 2 * $length * [metal $metal fringe]}]
    }
    return [expr {$total * 1e-18}]
}

# Temperature coefficient of a path's resistance, weighted by resistance
proc amires::coil::tc1 {segments f} {
    set total 0.0
    set weighted 0.0
    foreach segment $segments {
        set r [resistance [list $segment] $f]
        set total [expr {$total + $r}]
        set weighted [expr {$weighted + $r * [metal [lindex $segment 0] tc1]}]
    }
    return [expr {$weighted / $total}]
}

# Length of a path, um
proc amires::coil::length {segments} {
    set total 0.0
    foreach segment $segments {
        lassign $segment - - x0 y0 x1 y1
        set total [expr {$total + hypot($x1 - $x0, $y1 - $y0)}]
    }
    return $total
}

# THE MODEL OF A TRANSFORMER
# l1, l2 and k of the drawn windings, series R and Q at f0, and each
# coil's capacitance to substrate. The common LC lead is in both windings,
# and its capacitance is counted with the primary. The primary inside has
# no drawn sense of its windings, so its M is taken as a magnitude, which
# is all that Z11 needs, and its model adds the gap between the coils.
proc amires::coil::model {geom} {
    if {[inside $geom]} {
        set drawing [inside_windings $geom]
    } else {
        set drawing [xfmr_drawing $geom]
    }
    set f0 [dict get $geom f0]
    set primary [dict get $drawing windings primary]
    set secondary [dict get $drawing windings secondary]
    set common [dict get $drawing windings common]
    set l1 [inductance $primary $primary]
    set l2 [inductance $secondary $secondary]
    set m [inductance $primary $secondary]
    if {[inside $geom]} {
        set m [expr {abs($m)}]
    }
    set r1 [resistance $primary $f0]
    set r2 [resistance $secondary $f0]
    set w [expr {2 * acos(-1) * $f0}]
    set own [lrange $secondary 0 end-[llength $common]]
    set model [dict create l1 $l1 l2 $l2 m $m k [amires::model::coupling $m $l1 $l2] \
        r1 $r1 r2 $r2 q1 [expr {$w * $l1 / $r1}] q2 [expr {$w * $l2 / $r2}] \
        rdc1 [resistance $primary 0] rdc2 [resistance $secondary 0] \
        tc1a [tc1 $primary $f0] tc1b [tc1 $secondary $f0] \
        csub1 [substrate_cap $primary] csub2 [substrate_cap $own] f0 $f0]
    if {[inside $geom]} {
        dict set model gap [dict get $drawing gap]
    }
    return $model
}

# CURRENT-SHEET FORMULA
# Mohan's expression for an octagonal spiral; outer and inner diameters in
# um, result in H
proc amires::coil::current_sheet {turns outer inner} {
    variable mu0
    set average [expr {($outer + $inner) / 2.0 * 1e-6}]
    set fill [expr {double($outer - $inner) / ($outer + $inner)}]
    return [expr {$mu0 * $turns ** 2 * $average * 1.07 / 2.0 * (log(2.29 / $fill) + 0.19 * $fill ** 2)}]
}

# One plain spiral with short straight leads, for the second computation
proc amires::coil::spiral_segments {metal turns width space diameter} {
    set path [dict get [spiral_path $turns $width $space $diameter] points]
    return [segments $metal $width $path]
}

# THE SPIRAL INDUCTOR
# One spiral of the coil metal, clockwise from its outer end LA. Both leads
# leave on the bottom side and reach the IND edge on TopMetal2, because the
# kit's deck joins an inductor2's pins to the wiring on TopMetal2 alone. With
# more than one turn the inner end drops to the underpass metal, runs under
# the rings and comes back up to TopMetal2 below the outer ring. LA lies left
# of LB at the IND edge, as the deck numbers the ports by x.
proc amires::coil::inductor_drawing {geom} {
    variable clear
    variable lead
    variable keepout
    variable tan8
    foreach key {turns width spacing diameter} {
        set value [dict get $geom coil $key]
        dict set coil $key [expr {$key eq "turns" ? $value : $value * 1e6}]
    }
    dict set coil metal [dict get $geom coil metal]
    check_coil coil $coil
    dict with coil {}
    if {$metal ne "TopMetal2"} {
        error "coil: the kit's inductor2 is measured on TopMetal2, got $metal"
    }
    set up [expr {[dict get $geom underpass width] * 1e6}]
    set upmetal [dict get $geom underpass metal]
    if {$turns > 1 && $upmetal eq $metal} {
        error "underpass: a coil of $turns turns needs an underpass on another metal than $metal"
    }
    if {$up < [metal $upmetal width]} {
        error "underpass: width [format %g $up] um is under the $upmetal minimum of [metal $upmetal width] um"
    }

    set space [expr {[metal $metal space] + $clear}]
    if {$turns == 1} {
        # The spiral's lead room is kept for the jog of a second turn, so a
        # single ring is drawn from its corners with the leads one space apart
        set a [snap [expr {$diameter / 2.0 + $width / 2.0}]]
        set xin [snap [expr {$space / 2.0 + $width / 2.0}]]
        set xout -$xin
        if {$xin + $width / 2.0 > ($a - $width / 2.0) * $tan8} {
            error "the inner diameter [format %g $diameter] um leaves no room for the leads of 1 turn"
        }
        set spiral [dict create points [concat [list $xout -$a] [corners $a] [list $xin -$a]] rings [list $a]]
    } else {
        set spiral [spiral_path $turns $width $spacing $diameter]
        set xout [dict get $spiral xout]
        set xin [dict get $spiral xin]
    }
    set rings [dict get $spiral rings]
    set outer [lindex $rings 0]
    set inner [lindex $rings end]

    # Winding paths
    if {$turns == 1} {
        set ypin [snap [expr {-$outer - $width / 2.0 - $lead}]]
        set winding [concat [list $xout $ypin] [dict get $spiral points] [list $xin $ypin]]
        set underpass {}
        set rise {}
        set pads {}
    } else {
        set yvia [snap [expr {-$outer - $width - $space}]]
        set ypin [snap [expr {$yvia - $width / 2.0 - $lead}]]
        set winding [concat [list $xout $ypin] [dict get $spiral points]]
        set underpass [list $xin -$inner $xin $yvia]
        set rise [list $xin $yvia $xin $ypin]
        set pads [list [list $xin -$inner $width] [list $xin $yvia $width]]
    }
    set wires [list [list $metal $width $winding]]
    if {$turns > 1} {
        lappend wires [list $upmetal $up $underpass] [list $metal $width $rise]
    }
    set half [expr {$outer + $width / 2.0 + $keepout}]
    set ind [list -$half $ypin $half $half]
    set pins [list \
        LA $metal [expr {$xout - $width / 2.0}] [expr {$xout + $width / 2.0}] \
        LB $metal [expr {$xin - $width / 2.0}] [expr {$xin + $width / 2.0}] \
    ]

    # Segments for the inductance sums
    set segments [concat [segments $metal $width $winding] [segments $upmetal $up $underpass] \
        [segments $metal $width $rise]]
    return [dict create wires $wires pads $pads ind $ind pins $pins ypin $ypin \
        windings [dict create coil $segments] coils [dict create coil $rings]]
}

# THE MODEL OF AN INDUCTOR
# l of the drawn winding, leads included, its series R and Q at f0, DC
# resistance, tc1 and capacitance to substrate
proc amires::coil::inductor_model {geom drawing} {
    set segments [dict get $drawing windings coil]
    set f0 [dict get $geom f0]
    set l [inductance $segments $segments]
    set r [resistance $segments $f0]
    return [dict create l $l r $r q [expr {2 * acos(-1) * $f0 * $l / $r}] rdc [resistance $segments 0] \
        tc1 [tc1 $segments $f0] csub [substrate_cap $segments] f0 $f0]
}

# The drawing and the model of an inductor block, for the netlist, the
# layout, the extraction and the check alike
proc amires::coil::inductor {geom} {
    set drawing [inductor_drawing $geom]
    return [dict create drawing $drawing model [inductor_model $geom $drawing]]
}
