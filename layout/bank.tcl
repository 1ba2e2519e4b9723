namespace eval amires::layout {
    # Via stacks, wires and clearances of the bank cell, um
    variable bank_stack 0.9 ;# a switched node from metal2 to metal5
    variable bank_pin 0.6 ;# a gate from metal1 to metal3
    variable bank_gap 0.4
    variable bank_wire 0.4
}

# A rule of the kit's device generators, um
proc amires::layout::rule {key} {
    return [dict get $sg13g2::ruleset $key]
}

# Generates a kit device once under a name of our own, for as many
# placements as needed, and returns its extent about its origin
proc amires::layout::generate {name generator args} {
    cellname rename [magic::gencell_makecell $generator {*}$args] $name
    set parent [cellname list self]
    load $name -silent
    select top cell
    set extent [::magic::box values]
    load $parent -silent
    select clear
    return $extent
}

# Places a generated cell with its origin at x y and returns its extent there
proc amires::layout::place {name x y {orientation ""}} {
    ::magic::box values 0 0 0 0
    getcell $name {*}$orientation child 0 0 parent [um $x] [um $y]
    set extent [::magic::box values]
    select clear
    return $extent
}

proc amires::layout::pin {name metal x0 y0 x1 y1 number} {
    rect $x0 $y0 $x1 $y1
    label $name c [type $metal]
    select area label
    port make $number
    select clear
}

# THE BANK CELL
# One column group for each bit, from bit 0 at the left. The MIMs stand
# in two rows under a TopMetal1 sheet that is TOP. Each bit's bottom
# plates are one metal5 plate, which drops at the group's left edge to a
# via stack on the drain bus (metal2) of the bit's switches. The switches
# of all bits share one row, their gates joined on metal1 at the bottom
# and carried to metal3 at the right of each switch, then down to the
# cell's lower edge as the pin Bk. A ptap under the row, with the sources
# on it, is VSS. The hold rhighs lie flat below, each reached on metal4
# from its bit's stack, their other ends joined on metal1 up to VSS.
# Magic draws an rhigh without EXTBlock and nSD, so those marks are listed
# in marks for gds_marks.py.
proc amires::layout::bank {name devices marks} {
    variable bank_stack
    variable bank_pin
    variable bank_gap
    variable bank_wire
    set bits $amires::bank::bits
    set snap amires::tank::snap
    set least [expr {$amires::bank::min_side * 1e6}]
    load $name -silent
    select top cell
    erase *

    # Sizes in um
    # The generator centres each finger, so a finger is taken to the 10 nm
    # grid even where the record's switch does not split into such fingers
    set side [$snap [expr {[dict get $devices side] * 1e6}]]
    set fingers [dict get $devices fingers]
    set finger [$snap [expr {[dict get $devices switch] * 1e6 / $fingers}]]
    set length [$snap [expr {[dict get $devices length] * 1e6}]]
    set hold_w [$snap [expr {[dict get $devices hold_w] * 1e6}]]
    set hold_l [$snap [expr {[dict get $devices hold_l] * 1e6}]]

    # Kit devices
    # The MIM generator's own least side is 2 um, the kit's 1.14 um. Its
    # contact area is inset by cap_surround, and Magic sets the TopVia1 a
    # further 0.36 um in, which leaves a unit under 1.54 um with no via. With
    # no inset, every unit down to 1.14 um takes one.
    lassign [generate ${name}_mim sg13g2::cap_cmim w $side l $side wmin $least lmin $least cap_surround 0] plate
    set plate [expr {-2 * $plate}]
    set pitch [$snap [expr {$plate + 0.6}]] ;# bottom plates 0.6 um apart, as the generator tiles them
    for {set k 0} {$k < $bits} {incr k} {
        set switch($k) [generate ${name}_switch$k sg13g2::sg13_lv_nmos w $finger l $length nf [expr {$fingers << $k}] \
            m 1 guard 0 topc 0 botc 1 conn_gates 1 viagate 0]
    }
    lassign [generate ${name}_hold sg13g2::rhigh w $hold_w l $hold_l guard 0 bar 0 vias 0] - - - hold_half

    # Switch geometry about its origin
    # Every switch has the same height. Its source and drain strips stand
    # one gate pitch apart about x = 0, and the generator makes the even
    # ones from the left drains.
    lassign $switch(0) - low - high
    set step [expr {$length + 2 * [rule gate_to_diffcont]}]
    set top [expr {$high - [rule gate_extension]}]
    set middle [expr {$top - $finger / 2.0}]
    set gate_low [expr {$low + [rule poly_surround]}]
    set gate_high [expr {$gate_low + [rule contact_size]}]

    # Rows, y
    set bus_low [expr {$high + 0.25}]
    set bus_high [expr {$bus_low + $bank_wire}]
    set bus [expr {($bus_low + $bus_high) / 2.0}]
    set vss_high [expr {$low - 0.25}]
    set vss_low [expr {$vss_high - 1.0}]
    # The kit wants an rhigh's nSD equal to its pSD (Rhi.b), which Magic
    # draws 0.18 um around the poly, as much as EXTBlock must enclose it
    set mark 0.18
    set rows [$snap [expr {2 * ($hold_w / 2.0 + $mark) + 0.6}]]
    set hold_y0 [$snap [expr {$vss_low - 0.6 - $hold_w / 2.0 - $mark}]]

    # Groups, x
    set left 0.0
    for {set k 0} {$k < $bits} {incr k} {
        set units [expr {1 << $k}]
        set columns($k) [expr {($units + 1) / 2}]
        set group($k) $left
        set stack_x($k) [expr {$left + $bank_stack / 2.0}]
        set switch_x($k) [$snap [expr {$left + $bank_stack + $bank_gap + [lindex $switch($k) 2]}]]
        set last($k) [expr {($fingers << $k) / 2.0 * $step}]
        set gate_x($k) [$snap [expr {$switch_x($k) + $last($k) + 0.8}]]
        set need [expr {$gate_x($k) + $bank_pin / 2.0 + $bank_gap - $left}]
        set left [$snap [expr {$left + max($columns($k) * $pitch, $need)}]]
    }
    set k [expr {$bits - 1}]
    set width [$snap [expr {max($group($k) + ($columns($k) - 1) * $pitch + $plate, $gate_x($k) + $bank_pin / 2.0)}]]

    # Holds, in columns of rows
    # Each rhigh lies flat with its left end under its bit's stack. One that
    # would overlap the column before it takes the next row of that column.
    # The head's contact lies poly_surround and half a contact inside the
    # end of the generator's poly.
    set head [expr {$hold_half - [rule poly_surround] - [rule contact_size] / 2.0}]
    set reach [expr {$hold_half + $mark}]
    set right -1e9
    set used 0
    for {set k 0} {$k < $bits} {incr k} {
        if {$stack_x($k) + $head - $reach >= $right + 0.6} {
            set start $stack_x($k)
            set right [expr {$start + $head + $reach}]
            set row 0
        } else {
            incr row
        }
        set hold_start($k) $start
        set hold_y($k) [expr {$hold_y0 - $row * $rows}]
        set lowest($start) $hold_y($k)
        set used [expr {max($used, $row + 1)}]
    }
    set bottom [$snap [expr {$hold_y0 - ($used - 1) * $rows - $hold_w / 2.0 - $mark - 0.6}]]

    # MIMs, bottom plates and TOP
    set row0 [$snap [expr {$bus + $bank_stack / 2.0 + 0.6 + $plate / 2.0}]]
    set half [expr {$plate / 2.0}]
    for {set k 0} {$k < $bits} {incr k} {
        set units [expr {1 << $k}]
        set first [$snap [expr {$group($k) + $half}]]
        for {set unit 0} {$unit < $units} {incr unit} {
            place ${name}_mim [expr {$first + ($unit / 2) * $pitch}] [expr {$row0 + ($unit % 2) * $pitch}]
        }
        set used [expr {min($units, 2)}]
        paint_rect metal5 [expr {$first - $half}] [expr {$row0 - $half}] \
            [expr {$first + ($columns($k) - 1) * $pitch + $half}] [expr {$row0 + ($used - 1) * $pitch + $half}]
        paint_rect metal5 $group($k) [expr {$bus - $bank_stack / 2.0}] [expr {$group($k) + $bank_stack}] \
            [expr {$row0 - $half + 0.1}]
    }
    set sheet_low [expr {$row0 - $half}]
    set sheet_high [expr {$row0 + $pitch + $half}]
    paint_rect TopMetal1 0 $sheet_low $width $sheet_high

    # Switches, drain buses and gate pins
    for {set k 0} {$k < $bits} {incr k} {
        set x $switch_x($k)
        place ${name}_switch$k $x 0
        set strips [expr {$fingers << $k}]
        for {set j 0} {$j <= $strips} {incr j} {
            set xj [expr {$x + ($j - $strips / 2.0) * $step}]
            if {$j % 2 == 0} {
                paint_rect metal2 [expr {$xj - 0.1}] $middle [expr {$xj + 0.1}] $bus_high
            } else {
                paint_rect metal2 [expr {$xj - 0.1}] $middle [expr {$xj + 0.1}] [expr {$vss_high - 0.4}]
                paint_rect via1 [expr {$xj - 0.1}] [expr {$vss_high - 0.35}] [expr {$xj + 0.1}] [expr {$vss_high - 0.15}]
            }
        }
        paint_rect metal2 [expr {$stack_x($k) - $bank_stack / 2.0}] $bus_low [expr {$x + $last($k) + 0.1}] $bus_high
        stack $stack_x($k) $bus $bank_stack metal2 metal5
        paint_rect metal1 [expr {$x + $last($k) - 0.1}] $gate_low [expr {$gate_x($k) + $bank_pin / 2.0}] $gate_high
        paint_rect metal1 [expr {$gate_x($k) - $bank_pin / 2.0}] $gate_low [expr {$gate_x($k) + $bank_pin / 2.0}] 0
        stack $gate_x($k) 0 $bank_pin metal1 metal3
        paint_rect metal3 [expr {$gate_x($k) - $bank_wire / 2.0}] $bottom [expr {$gate_x($k) + $bank_wire / 2.0}] 0
    }

    # Substrate tap and VSS
    paint_rect metal1 0 $vss_low $width $vss_high
    rect 0.15 [expr {$vss_low + 0.05}] [expr {$width - 0.15}] [expr {$vss_low + 0.65}]
    paint ptap
    rect 0.3 [expr {$vss_low + 0.2}] [expr {$width - 0.3}] [expr {$vss_low + 0.5}]
    paint ptapc

    # Holds
    # Each left end is reached on metal4 from the bit's stack, and the
    # right ends of a column are joined on metal1 up to VSS
    set channel [open $marks w]
    for {set k 0} {$k < $bits} {incr k} {
        set y $hold_y($k)
        lassign [place ${name}_hold [$snap [expr {$hold_start($k) + $head}]] $y 90] x0 y0 x1 y1
        foreach layer {111 7} {
            puts $channel [format "box %d 0 %.3f %.3f %.3f %.3f" $layer \
                [expr {$x0 - $mark}] [expr {$y0 - $mark}] [expr {$x1 + $mark}] [expr {$y1 + $mark}]]
        }
        set wire [expr {$bank_wire / 2.0}]
        paint_rect metal4 [expr {$stack_x($k) - $wire}] [expr {$y - $wire}] [expr {$stack_x($k) + $wire}] $bus
        paint_rect metal4 [expr {$hold_start($k) - $wire}] [expr {$y - $wire}] [expr {$stack_x($k) + $wire}] [expr {$y + $wire}]
        stack $hold_start($k) $y 0.5 metal1 metal4
    }
    close $channel
    foreach {start y} [array get lowest] {
        set end [expr {$start + 2 * $head}]
        paint_rect metal1 [expr {$end - 0.2}] [expr {$y - 0.25}] [expr {$end + 0.2}] [expr {$vss_low + 0.1}]
    }

    # Pins
    set number 0
    pin TOP TopMetal1 0 $sheet_low $width $sheet_high [incr number]
    for {set k 0} {$k < $bits} {incr k} {
        pin B$k metal3 [expr {$gate_x($k) - $bank_wire / 2.0}] $bottom [expr {$gate_x($k) + $bank_wire / 2.0}] \
            [expr {$bottom + 0.6}] [incr number]
    }
    pin VSS metal1 0 $vss_low 1.0 $vss_high [incr number]
}
