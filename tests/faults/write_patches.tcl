# Writes the patches of the faults half_degeneration and q2_restored_to_q1
# from designs/lna28.sized.tcl, so that they follow each sizing. Run from
# the project's root after make size: tclsh tests/faults/write_patches.tcl
# The patches are deliberate test bugs; signoff applies them to a copy.
set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib amires]
package require amires
cd $root

set sized_path designs/lna28.sized.tcl
set original [amires::tools::read_file $sized_path]
set record [amires::record::sized $sized_path]
set corners [amires::size::corners signoff/lna.limits.toml]

# The unified diff of the sized record against a changed text, under the
# head's lines
proc patch {name head changed} {
    set work [file join $::root build faults $name]
    file mkdir [file join $work a designs] [file join $work b designs]
    amires::tools::write_file [file join $work a designs lna28.sized.tcl] $::original
    amires::tools::write_file [file join $work b designs lna28.sized.tcl] $changed
    set saved [pwd]
    cd $work
    # diff exits 1 when the files differ
    catch {exec diff -u a/designs/lna28.sized.tcl b/designs/lna28.sized.tcl} diff
    regsub {\nchild process exited abnormally$} $diff {} diff
    cd $saved
    if {![string match "--- a/designs/lna28.sized.tcl*" $diff]} {
        error "diff gave no patch for $name:\n$diff"
    }
    regsub -line -all {^(---|\+\+\+) ([ab]/designs/lna28\.sized\.tcl)\t.*$} $diff {\1 \2} diff
    amires::tools::write_file [file join $::root tests faults $name.patch] "$head\n\n$diff\n"
}

# One value of the sized record's text replaced, within the block that
# starts with the line 'key {'
proc replace_in_block {text key old new} {
    set start [string first "\n$key \{\n" $text]
    set end [string first "\n\}\n" $text $start]
    set block [string range $text $start $end]
    set count [regsub -line "^(\\s+)$old\$" $block "\\1$new" replaced]
    if {$start < 0 || $count != 1} {
        error "the block $key holds no single line '$old'"
    }
    return "[string range $text 0 $start-1]$replaced[string range $text $end+1 end]"
}

# HALF_DEGENERATION: Le halved, its coil left as drawn
set le [dict get $record le L]
set half [format %g [expr {$le / 2}]]
set changed [replace_in_block $original le "L [format %g $le]" "L $half"]
patch half_degeneration [format "Deliberate test bug for the fault half_degeneration: Le in the sized
record is halved, from %.1f pH to %.1f pH, with its coil left as drawn.
make views writes it into the LNA's schematic, and S11 must then miss
its row. Written by tests/faults/write_patches.tcl." [expr {$le * 1e12}] [expr {$half * 1e12}]] $changed

# Q2_RESTORED_TO_Q1: each Z11 load's secondary tank Q set to its primary's,
# and the secondary's rppd tuned again for it in the LNA at typ, on what
# the rest of the LNA presents at the secondary's hot end. Where the coil
# and the circuit alone give less than Q1, the rppd is left out and the Q2
# reached is stated.
set rows [amires::circuit::side_rows $record [dict get $corners typ] [file join $root build faults check]]
set rests [amires::size::rests_of $record $rows]
set changed $original
set words {}
foreach n {1 2} {
    set name [dict get $record stage$n load]
    set load [dict get $record $name]
    set q1 [dict get $load Q1]
    set q2 [dict get $load Q2]
    set part [amires::size::part_of $record $n 2]
    dict set part rest [dict get $rests $n 2]
    set old [dict get $record load$n side2 rppd]
    if {[catch {amires::size::tune "$name secondary" $part [dict get $load f0] $q1} tuned]} {
        if {![string match "*alone bring the tank to Q = *" $tuned]} {
            error $tuned
        }
        regexp {Q = (\S+),} $tuned -> reached
        set rppd 0
        lappend words [format "%s's secondary can't reach Q2 = %.2f (%s with no rppd), so its rppd of\n%.1f ohm is left out" \
            $name $q1 $reached $old]
    } else {
        set g [dict get $tuned g]
        set rppd [expr {$g > 0 ? 1.0 / $g : 0}]
        lappend words [format "%s's secondary goes from Q2 = %.2f to %.2f, its rppd\nfrom %.1f to %.1f ohm" \
            $name $q2 $q1 $old $rppd]
    }
    set changed [replace_in_block $changed $name "Q2 [format %g $q2]" "Q2 [format %g $q1]"]
    # The secondary's rppd is the last of the load's line
    set line [lindex [regexp -inline -line "^load$n \\x7b.*\$" $changed] 0]
    set tail "rppd [format %g $old]\x7d\x7d"
    if {![string match "*$tail" $line]} {
        error "the line of load$n does not end in its secondary's rppd: $line"
    }
    set new "[string range $line 0 end-[string length $tail]]rppd [format %g $rppd]\x7d\x7d"
    set changed [string map [list $line $new] $changed]
}
patch q2_restored_to_q1 "Deliberate test bug for the fault q2_restored_to_q1: the secondary tank
Q of both Z11 loads is set to their primary's, Q2 = Q1, and each
secondary rppd is sized again for it in the LNA by amires::size::tune,
on what the rest of the LNA presents at the secondary's hot end at typ.
[join $words ";\n"].
make views writes them into the LNA's schematic and into tank1. Written
by tests/faults/write_patches.tcl." $changed
puts "wrote tests/faults/half_degeneration.patch and tests/faults/q2_restored_to_q1.patch"
