namespace eval amires::mismatch {
    variable kit_models {npn13G2 sg13_lv_nmos sg13_lv_pmos rppd cap_cmim}
    variable currents {icc_ma ic1_ma ic2_ma ic3_ma}
    variable whole all              ;# group name of the whole draw
}

# THE NETLIST
# Instance lines with continuations joined
proc amires::mismatch::instance_lines {text} {
    set lines [split $text \n]
    set inside 0
    set found {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [string trim [lindex $lines $i]]
        if {!$inside} {
            set inside [regexp -nocase {^\.subckt\s+lna(\s|$)} $line]
            continue
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            return $found
        }
        if {$line eq "" || [string match {[*.+]*} $line]} {
            continue
        }
        set last $i
        while {$last + 1 < [llength $lines] && [string match +* [string trimleft [lindex $lines $last+1]]]} {
            incr last
            append line " " [string range [string trimleft [lindex $lines $last]] 1 end]
        }
        regsub {(;|\s\$\s).*$} $line "" line
        regsub -all {\s*=\s*} $line = line
        lappend found [list $i $last [regexp -all -inline {\S+} $line]]
        set i $last
    }
    if {$inside} {
        error "mismatch: the subckt lna has no .ends"
    }
    error "mismatch: the netlist holds no subckt lna"
}

# Last word before the parameters
proc amires::mismatch::model_of {words} {
    set model ""
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        set model $word
    }
    return $model
}

proc amires::mismatch::kit_model {model} {
    variable kit_models
    foreach name $kit_models {
        if {[string equal -nocase $name $model]} {
            return $name
        }
    }
    return ""
}

# Kit devices as {name model}
proc amires::mismatch::instances {text} {
    set found {}
    foreach line [instance_lines $text] {
        set words [lindex $line 2]
        set model [kit_model [model_of $words]]
        if {$model ne ""} {
            lappend found [list [lindex $words 0] $model]
        }
    }
    return $found
}

# Kit devices not drawn at nominal
proc amires::mismatch::netlist {text drawn} {
    variable whole
    set names [lmap instance [instances $text] {string tolower [lindex $instance 0]}]
    if {$drawn eq $whole} {
        return $text
    }
    foreach name $drawn {
        if {[string tolower $name] ni $names} {
            error "mismatch: $name is no kit device of the subckt lna"
        }
    }
    set keep [lmap name $drawn {string tolower $name}]
    set lines [split $text \n]
    foreach line [instance_lines $text] {
        lassign $line first last words
        if {[kit_model [model_of $words]] ne "" && [string tolower [lindex $words 0]] ni $keep} {
            regexp {^(.*?)((;|\s\$\s).*)?$} [lindex $lines $last] -> body comment
            lset lines $last "[string trimright $body] mm_ok=0[expr {$comment eq "" ? "" : " $comment"}]"
        }
    }
    return [join $lines \n]
}

# Array of a unit NAME_k
proc amires::mismatch::array_name {name} {
    if {[regexp {^(.+)_\d+$} $name -> base]} {
        return $base
    }
    return $name
}

# npn13G2 units of each stage
proc amires::mismatch::stage_units {text} {
    set units {}
    foreach instance [instances $text] {
        lassign $instance name model
        if {$model eq "npn13G2" && [regexp -nocase {^XQ([123])$} [array_name $name] -> n]} {
            dict lappend units $n $name
        }
    }
    foreach n {1 2 3} {
        if {![dict exists $units $n]} {
            error "mismatch: the subckt lna has no npn13G2 XQ$n or XQ${n}_k"
        }
    }
    return $units
}

# THE DECK
# Signoff's header for a mismatch sample
proc amires::mismatch::header {seed} {
    set models [amires::device::models]
    return [list \
        ".lib $models/cornerMOSlv.lib mos_tt_mismatch" \
        ".lib $models/cornerMOShv.lib mos_tt_mismatch" \
        ".lib $models/cornerRES.lib res_typ_mismatch" \
        ".lib $models/cornerCAP.lib cap_typ_mismatch" \
        ".lib $models/cornerHBT.lib hbt_typ_mismatch" \
        ".lib $models/cornerDIO.lib dio_tt" \
        ".include $models/sg13g2_bondpad.lib" \
        ".option seed=$seed" \
        ".temp 27" \
        ".param vdd=1.2" \
        ".param metal_resistance=1.0" \
        ".include [file join $amires::root models inductors.lib]"]
}

proc amires::mismatch::deck {text seed} {
    if {![string is integer -strict $seed]} {
        error "mismatch: the seed must be a whole number, not '$seed'"
    }
    set lines [list "* lna bias mismatch, seed $seed" {*}[header $seed]]
    foreach cell [list xfmr1 xfmr2 ind3 {*}[amires::bank::names]] {
        lappend lines ".include [file join $amires::root cells $cell.spice]"
    }
    lappend lines {*}[split [string trimright $text] \n]
    lappend lines {*}[split [string trimright [amires::tools::read_file [file join $amires::root benches supply.inc]]] \n]
    lappend lines [amires::lna::instance] "Vsupply vcc_board 0 dc {vdd}" "Rsource rfin vss 50" "Rload rfout vss 50" \
        {*}[amires::lna::code_sources 8]

    lappend lines .control "* as many digits as signoff prints" "set numdgt=10" op "let icc_ma = -i(Vsupply) * 1e3"
    set printed icc_ma
    set stages [stage_units $text]
    foreach n {1 2 3} {
        set terms [lmap name [dict get $stages $n] {string cat "@q.x1.[string tolower $name].qnpn13g2\[ic\]"}]
        lappend lines "let ic${n}_ma = ([join $terms { + }]) * 1e3"
        lappend printed ic${n}_ma
    }
    foreach name [drawn_npn $text] {
        set name [string tolower $name]
        lappend lines "let area_$name = @q.x1.$name.qnpn13g2\[area\]"
        lappend printed area_$name
    }
    lappend lines "print [join $printed]" .endc .end
    return "[join $lines \n]\n"
}

# npn13G2 without mm_ok=0
proc amires::mismatch::drawn_npn {text} {
    set names {}
    foreach line [instance_lines $text] {
        set words [lindex $line 2]
        if {[kit_model [model_of $words]] eq "npn13G2" && [lsearch -nocase $words mm_ok=0] < 0} {
            lappend names [lindex $words 0]
        }
    }
    return $names
}

# THE RUNS
# Each run's values, in the order of the runs
proc amires::mismatch::run {runs {jobs 2}} {
    foreach run $runs {
        amires::tools::spiceinit [lindex $run 0]
    }
    set logs [amires::tools::ngspice_many $runs $jobs]
    return [lmap run $runs log $logs {
        amires::tools::parse_values $log [file join [lindex $run 0] run.log]
    }]
}

# THE STUDY
# Every kit device draws in exactly one group, so that the shares can sum
# to the whole draw. Each npn13G2, MOS and rppd draws alone but for the
# tanks' rppds and the damping, which carry no DC current.
proc amires::mismatch::default_groups {text} {
    set quiet {^X(R[123][ps]|Rdamp)$}
    set groups {}
    set rest {}
    foreach instance [instances $text] {
        lassign $instance name model
        if {$model ne "cap_cmim" && ![regexp $quiet $name]} {
            dict set groups $name [list $name]
        } else {
            lappend rest $name
        }
    }
    if {[llength $rest]} {
        dict set groups rest $rest
    }
    return $groups
}

# A device at nominal takes no random number, so a group alone draws
# other values than it does in the whole draw at the same seed.
proc amires::mismatch::study {text groups seeds folder {jobs 2}} {
    variable whole
    variable currents
    if {[dict exists $groups $whole]} {
        error "mismatch: '$whole' names the whole draw and cannot name a group"
    }
    set drawn [dict create $whole $whole]
    dict for {name members} $groups {
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            error "mismatch: the group name '$name' must be letters, digits and underscores"
        }
        dict set drawn $name $members
    }

    set runs {}
    set keys {}
    dict for {name members} $drawn {
        set deck_text [netlist $text $members]
        foreach seed $seeds {
            lappend runs [list [file join $folder $name seed$seed] [deck $deck_text $seed]]
            lappend keys $name $seed
        }
    }

    set table {}
    foreach {name seed} $keys values [run $runs $jobs] {
        foreach key $currents {
            if {![dict exists $values $key]} {
                error "mismatch: the run of $name at seed $seed printed no $key"
            }
        }
        dict set table $name $seed $values
    }
    return $table
}

# THE VALUES FILE
# One line per group and seed. An area column is left empty where that
# device sits at nominal.
proc amires::mismatch::area_columns {table} {
    set columns {}
    dict for {group rows} $table {
        dict for {seed values} $rows {
            foreach key [dict keys $values area_*] {
                if {$key ni $columns} {
                    lappend columns $key
                }
            }
        }
    }
    return [lsort -dictionary $columns]
}

proc amires::mismatch::write_values {path table} {
    variable currents
    set areas [area_columns $table]
    set text "[join [concat group seed $currents $areas] ,]\n"
    dict for {group rows} $table {
        dict for {seed values} $rows {
            set fields [list $group $seed]
            foreach key [concat $currents $areas] {
                if {[dict exists $values $key]} {
                    lappend fields [dict get $values $key]
                } else {
                    lappend fields ""
                }
            }
            append text [join $fields ,] \n
        }
    }
    amires::tools::write_file $path $text
    return $path
}

# Decimal numbers only (no nan or inf)
proc amires::mismatch::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc amires::mismatch::read_values {path} {
    variable currents
    variable whole
    if {![file isfile $path]} {
        error "mismatch: the values file $path is missing"
    }
    set lines [split [string trimright [amires::tools::read_file $path] \n] \n]
    if {[string trim [join $lines ""]] eq ""} {
        error "mismatch: the values file $path is empty"
    }

    set header [split [string trimright [lindex $lines 0] \r] ,]
    set fixed [concat group seed $currents]
    if {[lrange $header 0 [llength $fixed]-1] ne $fixed} {
        error "mismatch: $path line 1: the header must begin with [join $fixed ,]"
    }
    set areas [lrange $header [llength $fixed] end]
    foreach column $areas {
        if {![regexp {^area_[a-z0-9_]+$} $column] || [llength [lsearch -all -exact $areas $column]] > 1} {
            error "mismatch: $path line 1: '$column' is no area column or appears twice"
        }
    }

    set table {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trimright $line \r] ,]
        if {[llength $fields] != [llength $header]} {
            error "mismatch: $path line $number: [llength $fields] fields where the header has [llength $header]"
        }
        set fields [lassign $fields group seed]
        if {![regexp {^[A-Za-z0-9_]+$} $group]} {
            error "mismatch: $path line $number: '$group' is no group name"
        }
        if {![string is integer -strict $seed]} {
            error "mismatch: $path line $number: the seed '$seed' is no whole number"
        }
        if {[dict exists $table $group $seed]} {
            error "mismatch: $path line $number: group $group at seed $seed appears twice"
        }
        set values {}
        foreach key [concat $currents $areas] value $fields {
            if {$value eq "" && [string match area_* $key] && $group ne $whole} {
                continue
            }
            if {![is_number $value]} {
                error "mismatch: $path line $number: $key '$value' is not a number"
            }
            dict set values $key $value
        }
        dict set table $group $seed $values
    }

    if {![dict exists $table $whole]} {
        error "mismatch: $path holds no line of the whole draw (group $whole)"
    }
    set seeds [lsort -integer [dict keys [dict get $table $whole]]]
    dict for {group rows} $table {
        if {[lsort -integer [dict keys $rows]] ne $seeds} {
            error "mismatch: $path: the seeds of group $group differ from those of the whole draw"
        }
    }
    return $table
}

# THE SHARES
proc amires::mismatch::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Sample variance, n - 1
proc amires::mismatch::variance {values} {
    if {[llength $values] < 2} {
        error "mismatch: a variance needs at least two samples"
    }
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {$sum / ([llength $values] - 1)}]
}

# One key of a group by seed
proc amires::mismatch::column {table group key} {
    variable whole
    set values {}
    foreach seed [lsort -integer [dict keys [dict get $table $whole]]] {
        if {![dict exists $table $group $seed]} {
            error "mismatch: group $group has no run at seed $seed"
        }
        lappend values [dict get $table $group $seed $key]
    }
    if {[llength [dict keys [dict get $table $group]]] != [llength $values]} {
        error "mismatch: the seeds of group $group differ from those of the whole draw"
    }
    return $values
}

# Whole draw, group and array shares
proc amires::mismatch::shares {table} {
    variable currents
    variable whole
    if {![dict exists $table $whole]} {
        error "mismatch: the table holds no whole draw (group $whole)"
    }
    set result {}
    foreach key $currents {
        set values [column $table $whole $key]
        set mean [mean $values]
        set total [variance $values]
        set deviation [expr {sqrt($total)}]
        set entry [dict create samples [llength $values] mean $mean variance $total sd $deviation \
            relative [expr {$deviation / $mean}] groups {} arrays {} sum 0.0]
        dict for {group rows} $table {
            if {$group eq $whole} {
                continue
            }
            set part [variance [column $table $group $key]]
            set share [expr {$part / $total}]
            dict set entry groups $group [dict create variance $part share $share]
            dict set entry sum [expr {[dict get $entry sum] + $share}]

            set name [array_name $group]
            set rolled [dict create units 0 variance 0.0]
            if {[dict exists $entry arrays $name]} {
                set rolled [dict get $entry arrays $name]
            }
            dict incr rolled units
            dict set rolled variance [expr {[dict get $rolled variance] + $part}]
            dict set rolled share [expr {[dict get $rolled variance] / $total}]
            dict set entry arrays $name $rolled
        }
        dict set result $key $entry
    }
    return $result
}
