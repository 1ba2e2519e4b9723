# Shared by the studies in benches/: copies of the project, runs of the
# tank bench through signoff sim, and the name of the run for the reports
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib amires]
package require amires
cd $root

proc run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        error "[join $args] failed:\n$output"
    }
    return $output
}

# A copy of every file that git knows in the project, in build/study/NAME
proc copy_project {name} {
    set copy [file join $::root build study $name]
    file delete -force $copy
    foreach path [split [run git ls-files -co --exclude-standard] \n] {
        if {[file isfile $path]} {
            file mkdir [file join $copy [file dirname $path]]
            file copy $path [file join $copy $path]
        }
    }
    return $copy
}

# Figures of one bench at one corner, as signoff sim prints them
proc bench_figures {output bench corner} {
    if {![regexp -line "^$bench $corner: (.*)\$" $output -> line]} {
        error "signoff sim printed no figures of the $bench bench at $corner:\n$output"
    }
    set figures {}
    foreach pair [split $line ,] {
        lassign [split [string trim $pair] =] name value
        dict set figures $name $value
    }
    return $figures
}

# The figures of the tank bench at one corner. signoff sim exits non-zero
# when a row is missed, which some studies mean to do.
proc tank_figures {folder corner args} {
    set saved [pwd]
    cd $folder
    catch {exec signoff sim signoff/lna.toml tank --corner $corner {*}$args 2>@1} output
    cd $saved
    set figures [bench_figures $output tank $corner]
    foreach name {z11_peak_ohm z11_low_ghz z11_high_ghz z11_band_ghz z11_ripple_db} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "signoff sim in $folder gave no number for $name at $corner: $figures"
        }
    }
    return $figures
}

# The commit and date that a report names
proc run_name {} {
    return [amires::tools::run_name]
}

# One row of a table of tank bench figures
proc figure_cells {figures} {
    return [format "%.1f ohm | %.2f to %.2f GHz | %.2f GHz | %.2f dB" \
        [dict get $figures z11_peak_ohm] [dict get $figures z11_low_ghz] [dict get $figures z11_high_ghz] \
        [dict get $figures z11_band_ghz] [dict get $figures z11_ripple_db]]
}

# AN LNA SIZED IN A COPY
# The design record designs/lna28.tcl with changes, as paths and values;
# the value none takes the key out. One top-level key a line.
proc attempt_record {changes} {
    set record [amires::record::text [file join $::root designs lna28.tcl]]
    foreach {path value} $changes {
        if {$value eq "none"} {
            dict unset record {*}$path
        } else {
            dict set record {*}$path $value
        }
    }
    set text ""
    dict for {key value} $record {
        append text "$key [list $value]\n"
    }
    return $text
}

# The copy build/study/COPY with the changed record sized by amires size,
# its load cells written from the coil model (the copy draws no layout)
# and the LNA's netlist from the sized record. Returns the sized record,
# or {error REASON} with the error that amires size gave. The caller runs
# its benches in the copy, which is then the current folder.
proc sized_copy {copy name changes generator} {
    set folder [copy_project $copy]
    amires::tools::write_file [file join $folder designs $name.tcl] [attempt_record $changes]
    cd $folder
    set ::env(OMP_NUM_THREADS) 1
    # The attempts run at once, one core each, so each sizing runs one
    # ngspice run at a time
    set ::env(AMIRES_JOBS) 1
    if {[catch {run tclsh bin/amires size --record designs/$name.tcl --out designs/lna28.sized.tcl \
            --report reports/sizing-$name.md} message]} {
        if {![regexp -line {^amires: (.*)$} $message -> reason]} {
            set reason $message
        }
        return [list error $reason]
    }
    set record [amires::record::sized designs/lna28.sized.tcl]
    set lines [amires::circuit::load_cells $record]
    foreach cell [list [dict get $record stage1 load] [dict get $record stage2 load] [dict get $record stage3 load]] {
        set first [lsearch -glob $lines ".subckt $cell *"]
        set last [lsearch -exact $lines ".ends $cell"]
        amires::tools::write_file [file join cells $cell.spice] \
            "* $cell of attempt $name, from the coil model of $generator\n[join [lrange $lines $first $last] \n]\n"
    }
    run tclsh bin/amires netlist lna
    return [list record $record]
}

# THE ATTEMPTS OF A STUDY, ONE CHILD EACH
# The study's own script, run with one attempt's name, writes that
# attempt's result to build/study/PREFIX-NAME.result. All children run at
# once, one core each; each attempt of the dict gains its result.
proc run_attempts {attempts prefix script} {
    set children {}
    foreach name [dict keys $attempts] {
        file delete [file join $::root build study $prefix-$name.result]
        dict set children $name [open |[list [info nameofexecutable] $script $name 2>@1]]
    }
    dict for {name channel} $children {
        set output [read $channel]
        if {[catch {close $channel} message]} {
            error "attempt $name failed:\n$output\n$message"
        }
        dict set attempts $name result [amires::tools::read_file [file join $::root build study $prefix-$name.result]]
    }
    return $attempts
}

# The rows of a report's table of attempts and their changes
proc changes_rows {attempts} {
    set text ""
    dict for {name attempt} $attempts {
        set words {}
        foreach {path value} [dict get $attempt changes] {
            lappend words "[join $path .] = $value"
        }
        append text "| $name | [join $words {; }] |\n"
    }
    return $text
}

