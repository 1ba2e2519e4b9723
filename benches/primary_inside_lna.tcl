# Three attempts at the LNA with the primary of load 1 inside its
# secondary, each sized by amires size in a copy of the project and run
# through the rf and dc benches on the schematic. Writes
# reports/primary_inside_lna.md.
# Run from the project's root: tclsh benches/primary_inside_lna.tcl
# (tclsh benches/primary_inside_lna.tcl NAME runs one attempt alone)
source [file join [file dirname [info script]] study.tcl]

# THE ATTEMPTS
# Each is designs/lna28.tcl with the changes listed, as paths and values
proc inside_form {ratio margin primary secondary} {
    return [dict create arrangement inside ratio $ratio margin $margin \
        primary [dict create metal TopMetal2 width $primary] \
        secondary [dict create metal TopMetal2 turns 2 width $secondary spacing 2.5u] \
        underpass {metal TopMetal1 width 3u}]
}

set attempts [dict create \
    A [dict create changes [list \
        {geometry inside} [inside_form 6.5 0.5 8u 2.5u] \
        {stage1 form} inside]] \
    B [dict create changes [list \
        {geometry inside} [inside_form 6.5 0.5 8u 2.5u] \
        {stage1 form} inside \
        {stage1 Q1} 3.5]] \
    C [dict create changes [list \
        {geometry inside} [inside_form 6.5 0.55 8u 2.5u] \
        {geometry inside2} [inside_form 7 0.6 8u 2.5u] \
        {stage1 form} inside \
        {stage2 form} inside2]] \
]

# The design record of an attempt, one top-level key a line
proc attempt_record {changes} {
    set record [amires::record::text [file join $::root designs lna28.tcl]]
    foreach {path value} $changes {
        dict set record {*}$path $value
    }
    set text ""
    dict for {key value} $record {
        append text "$key [list $value]\n"
    }
    return $text
}

# ONE ATTEMPT
# Sized in its own copy. A sizing that fails is an attempt too, and its
# figures are the error that amires size gave.
proc run_attempt {name changes} {
    set copy [copy_project primary_inside_lna-$name]
    set design [file join $copy designs $name.tcl]
    amires::tools::write_file $design [attempt_record $changes]
    set saved [pwd]
    cd $copy
    set ::env(OMP_NUM_THREADS) 1
    set result [dict create name $name]
    if {[catch {run tclsh bin/amires size --record designs/$name.tcl --out designs/lna28.sized.tcl \
            --report reports/sizing-$name.md} message]} {
        cd $saved
        if {![regexp -line {^amires: (.*)$} $message -> reason]} {
            set reason $message
        }
        dict set result error $reason
        return $result
    }

    # Load cells from the coil model, the LNA's netlist from the record
    set record [amires::record::sized designs/lna28.sized.tcl]
    set lines [amires::circuit::load_cells $record]
    foreach cell [list [dict get $record stage1 load] [dict get $record stage2 load] [dict get $record stage3 load]] {
        set first [lsearch -glob $lines ".subckt $cell *"]
        set last [lsearch -exact $lines ".ends $cell"]
        amires::tools::write_file [file join cells $cell.spice] \
            "* $cell of attempt $name, from the coil model of benches/primary_inside_lna.tcl\n[join [lrange $lines $first $last] \n]\n"
    }
    run tclsh bin/amires netlist lna

    catch {exec signoff sim signoff/lna.toml rf dc --corner typ --samples 0 --schematic -j 1 2>@1} output
    dict set result rf [bench_figures $output rf typ]
    dict set result dc [bench_figures $output dc typ]
    catch {exec signoff sim signoff/lna.toml dc --corner fast_hot --samples 0 --schematic -j 1 2>@1} output
    dict set result fast_hot [bench_figures $output dc fast_hot]
    cd $saved

    foreach n {1 2} {
        set load [dict get $record stage$n load]
        dict set result load$n [dict create block [dict get $record $load] \
            model [amires::coil::model [dict get $record $load]] sides [dict get $record load$n]]
    }
    return $result
}

if {[llength $argv] == 1} {
    set name [lindex $argv 0]
    set result [run_attempt $name [dict get $attempts $name changes]]
    amires::tools::write_file [file join $root build study primary_inside_lna-$name.result] $result
    exit
}

# THE RUNS
# One child per attempt, all three at once, one core each. The run is
# named before the copies are made, from the tree that they copy.
lassign [run_name] commit date
set children {}
foreach name [dict keys $attempts] {
    file delete [file join $root build study primary_inside_lna-$name.result]
    dict set children $name [open |[list [info nameofexecutable] [info script] $name 2>@1]]
}
dict for {name channel} $children {
    set output [read $channel]
    if {[catch {close $channel} message]} {
        error "attempt $name failed:\n$output\n$message"
    }
    dict set attempts $name result [amires::tools::read_file [file join $root build study primary_inside_lna-$name.result]]
}

# THE REPORT
proc pH {value} {
    return [format %.1f [expr {$value * 1e12}]]
}

proc fF {value} {
    return [format %.1f [expr {$value * 1e15}]]
}

proc geometry_text {block model} {
    set primary [dict get $block primary]
    set secondary [dict get $block secondary]
    set text [format "primary %s wide, %s inside; secondary %d turns of %s, %s inside" \
        [amires::netlist::um [dict get $primary width]] [amires::netlist::um [dict get $primary diameter]] \
        [dict get $secondary turns] [amires::netlist::um [dict get $secondary width]] \
        [amires::netlist::um [dict get $secondary diameter]]]
    if {[dict exists $model gap]} {
        append text "; gap [amires::netlist::um [dict get $model gap]]"
    } else {
        append text "; primary outside"
    }
    return $text
}

set text "# The LNA with the primary of load 1 inside

Generated by benches/primary_inside_lna.tcl on $date, at commit $commit. Each attempt is designs/lna28.tcl with the changes below, sized by `amires size` in a copy of the project. The load cells are written from the coil model of the sized record (amires::circuit::load_cells), because the primary-inside form is not drawn, and cells/lna.spice by `amires netlist lna`. The figures are those of `signoff sim signoff/lna.toml rf dc --corner typ --samples 0 --schematic` in the copy, with the record's wiring at each hot end, and of the dc bench at fast_hot.

| attempt | changes to designs/lna28.tcl |
|---|---|
"
dict for {name attempt} $attempts {
    set words {}
    foreach {path value} [dict get $attempt changes] {
        lappend words "[join $path .] = $value"
    }
    append text "| $name | [join $words {; }] |\n"
}
append text "
## Coils

The room is the share of the secondary's tank left for the bank and the fixed MIM after the devices, the coil's own capacitance at its hot end (half of its capacitance to substrate) and the wiring.

| attempt | load | geometry | L1 | L2 | k | coil Q1, Q2 | C1 | C2 | secondary to substrate | room |
|---|---|---|---|---|---|---|---|---|---|---|
"
dict for {name attempt} $attempts {
    set result [dict get $attempt result]
    if {[dict exists $result error]} {
        append text "| $name | | not sized: [dict get $result error] | | | | | | | | |\n"
        continue
    }
    foreach n {1 2} {
        set load [dict get $result load$n]
        set block [dict get $load block]
        set model [dict get $load model]
        set side [dict get $load sides side2]
        set fixed [expr {[dict get $side device] + [dict get $side coil] + [dict get $side wiring]}]
        append text [format "| %s | %d | %s | %s pH | %s pH | %.3f | %.1f, %.1f | %s fF | %s fF | %s fF | %.0f%% |\n" \
            $name $n [geometry_text $block $model] [pH [dict get $model l1]] [pH [dict get $model l2]] \
            [dict get $model k] [dict get $model q1] [dict get $model q2] [fF [dict get $block C1]] \
            [fF [dict get $block C2]] [fF [dict get $model csub2]] [expr {100 * (1 - $fixed / [dict get $block C2])}]]
    }
}
append text "
## Figures at typ

| attempt | S21 peak | -3 dB band | ripple | NF at 28 GHz | S11 | mu | Icc typ | Icc fast_hot |
|---|---|---|---|---|---|---|---|---|
"
dict for {name attempt} $attempts {
    set result [dict get $attempt result]
    if {[dict exists $result error]} {
        append text "| $name | not sized | | | | | | | |\n"
        continue
    }
    set rf [dict get $result rf]
    append text [format "| %s | %.2f dB | %.2f to %.2f GHz | %.2f dB | %.2f dB | %.2f dB | %.4f | %.2f mA | %.2f mA |\n" $name \
        [dict get $rf s21_peak_db] [dict get $rf band_low_ghz] [dict get $rf band_high_ghz] [dict get $rf ripple_db] \
        [dict get $rf nf_28g_db] [dict get $rf s11_max_db] [dict get $rf mu_min] [dict get $result dc icc_ma] \
        [dict get $result fast_hot icc_ma]]
}
amires::tools::write_file [file join $root reports primary_inside_lna.md] $text
puts "wrote [file join $root reports primary_inside_lna.md]"
