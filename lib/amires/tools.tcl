namespace eval amires::tools {}

proc amires::tools::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]} {
        error "PDK_ROOT must name the folder that holds ihp-sg13g2"
    }
    return $::env(PDK_ROOT)
}

proc amires::tools::python {} {
    if {![info exists ::env(PYTHON_EXE)] || ![file executable $::env(PYTHON_EXE)]} {
        error "PYTHON_EXE must name a Python with the klayout module"
    }
    return $::env(PYTHON_EXE)
}

# Runs Magic in batch on a script, with the given environment, and keeps
# its output in a log beside the results. The environment goes through
# env(1), because Tcl 8.6 keeps handing the first value of a variable to
# later children once ::env has been unset and set again.
proc amires::tools::magic {script log environment} {
    set rc [file join [pdk_root] ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    set settings [lmap {key value} $environment {string cat $key = $value}]
    if {[catch {exec env {*}$settings magic -dnull -noconsole -rcfile $rc $script >& $log < /dev/null} message]} {
        error "magic failed on $script (see $log): $message"
    }
}

proc amires::tools::run_python {script args} {
    set command [list [python] [file join $amires::root layout $script] {*}$args]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "$script failed: $output"
    }
    return $output
}

proc amires::tools::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.new $path
}

proc amires::tools::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# SPICE-style number with four significant digits
proc amires::tools::spice {value} {
    if {$value == 0} {
        return 0
    }
    foreach {scale suffix} {1e9 g 1e6 meg 1e3 k 1 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p 1e-15 f 1e-18 a} {
        if {abs($value) >= $scale * 0.9995 || $suffix eq "a"} {
            set mantissa [format %.4g [expr {$value / $scale}]]
            return $mantissa$suffix
        }
    }
}

# Runs ngspice in batch on a deck in its own folder, one thread, and returns
# the 'name = number' lines it printed as a dict. A missing ngspice, an exit
# code, an error line or a deck that prints nothing is an error.
proc amires::tools::ngspice {folder deck} {
    set log [ngspice_log $folder $deck]
    return [parse_values $log [file join $folder run.log]]
}

# The same run, returning what ngspice printed
proc amires::tools::ngspice_log {folder deck} {
    return [lindex [ngspice_many [list [list $folder $deck]]] 0]
}

# RUNS SIDE BY SIDE
# How many ngspice runs go at once: AMIRES_JOBS when it is set, else the
# processors online
proc amires::tools::jobs {} {
    if {[info exists ::env(AMIRES_JOBS)]} {
        set count $::env(AMIRES_JOBS)
        if {![regexp {^[1-9][0-9]*$} $count]} {
            error "AMIRES_JOBS must be a whole number of 1 or more, not '$count'"
        }
        return $count
    }
    if {![catch {exec getconf _NPROCESSORS_ONLN} count] && [regexp {^[1-9][0-9]*$} $count]} {
        return $count
    }
    if {![catch {read_file /proc/cpuinfo} text]} {
        set count [regexp -all -line {^processor\s*:} $text]
        if {$count > 0} {
            return $count
        }
    }
    return 1
}

# Runs ngspice in batch on each run {folder deck ?outputs?}, each in its
# own folder on one thread, as many at once as jobs gives (by default the
# count of amires::tools::jobs), and returns the logs in the order given.
# outputs names the files that the deck must write. Every deck is written
# before the first run starts. After a failed run no further one starts,
# and once the running ones have ended the first failure in the order
# given is raised.
proc amires::tools::ngspice_many {runs {jobs ""}} {
    variable pool
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {$jobs eq ""} {
        set jobs [jobs]
    } elseif {![regexp {^[1-9][0-9]*$} $jobs]} {
        error "jobs must be a whole number of 1 or more, not '$jobs'"
    }

    # Every folder and deck
    set folders {}
    set wanted {}
    foreach run $runs {
        lassign $run folder deck outputs
        if {$folder in $folders} {
            error "two runs share the folder $folder"
        }
        lappend folders $folder
        lappend wanted $outputs
        file mkdir $folder
        if {![file exists [file join $folder .spiceinit]]} {
            write_file [file join $folder .spiceinit] "set num_threads=1\n"
        }
        write_file [file join $folder deck.sp] $deck
        foreach name [list run.log {*}$outputs] {
            file delete [file join $folder $name]
        }
    }

    # The runs
    array unset pool
    array set pool [list next 0 running 0 stop 0 ended 0 folders $folders wanted $wanted]
    while {1} {
        while {!$pool(stop) && $pool(running) < $jobs && $pool(next) < [llength $folders]} {
            start_run
        }
        if {!$pool(running)} {
            break
        }
        vwait amires::tools::pool(ended)
    }

    set logs {}
    for {set i 0} {$i < $pool(next)} {incr i} {
        if {[info exists pool(error,$i)]} {
            set message $pool(error,$i)
            array unset pool
            error $message
        }
        lappend logs $pool(log,$i)
    }
    array unset pool
    return $logs
}

# OMP_NUM_THREADS goes through env(1), as for magic, so that ::env is
# left alone
proc amires::tools::start_run {} {
    variable pool
    set i $pool(next)
    incr pool(next)
    set folder [lindex $pool(folders) $i]
    set saved [pwd]
    set failed [catch {
        cd $folder
        open |[list env OMP_NUM_THREADS=1 ngspice -b deck.sp 2>@1] r
    } channel]
    cd $saved
    if {$failed} {
        set pool(error,$i) "ngspice failed in $folder: $channel"
        set pool(stop) 1
        return
    }
    set pool(log,$i) ""
    fconfigure $channel -blocking 0
    fileevent $channel readable [list amires::tools::end_run $i $channel]
    incr pool(running)
}

# Closing the channel waits for ngspice and gives its exit code
proc amires::tools::end_run {i channel} {
    variable pool
    append pool(log,$i) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    set folder [lindex $pool(folders) $i]
    set path [file join $folder run.log]
    if {[catch {write_file $path $pool(log,$i)} written]} {
        set pool(error,$i) $written
    } elseif {$failed} {
        set pool(error,$i) "ngspice failed in $folder: $message"
    } elseif {[catch {scan_errors $pool(log,$i) $path} reported]} {
        set pool(error,$i) $reported
    } else {
        foreach name [lindex $pool(wanted) $i] {
            if {![file exists [file join $folder $name]]} {
                set pool(error,$i) "ngspice failed in $folder: it wrote no $name"
                break
            }
        }
    }
    if {[info exists pool(error,$i)]} {
        set pool(stop) 1
    }
    incr pool(running) -1
    incr pool(ended)
}

proc amires::tools::scan_errors {text source} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b} $line] || [string match "*Error:*" $line]
                || [string match -nocase "*could not find*" $line]
                || [string match -nocase "*iteration limit*" $line]} {
            error "ngspice reported in $source: [string trim $line]"
        }
    }
}

proc amires::tools::parse_values {text source} {
    scan_errors $text $source
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_()\[\].]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$source: '$name' is not a number: $value"
            }
            dict set values $name $value
        }
    }
    if {![dict size $values]} {
        error "$source holds no 'name = number' line"
    }
    return $values
}

# The kit's compiled models that a deck with MOS devices or rppd needs,
# in the .spiceinit of its folder. ngspice starts two OpenMP threads
# whatever OMP_NUM_THREADS says, and the second one spins without making
# a run faster, so num_threads is set to 1.
proc amires::tools::spiceinit {work} {
    file mkdir $work
    set osdi [file join [pdk_root] ihp-sg13g2 libs.tech ngspice osdi]
    set lines [list "set num_threads=1"]
    foreach model {psp103 psp103_nqs r3_cmc} {
        lappend lines "osdi '$osdi/$model.osdi'"
    }
    write_file [file join $work .spiceinit] "[join $lines \n]\n"
}

# The commit and date that a generated report names
proc amires::tools::run_name {} {
    if {[catch {exec git -C $amires::root rev-parse --short HEAD 2>@1} commit]} {
        set commit "no git checkout"
    } elseif {[catch {exec git -C $amires::root status --porcelain --untracked-files=no} changes]} {
        append commit " (git status failed)"
    } elseif {[string trim $changes] ne ""} {
        append commit " with uncommitted changes"
    }
    return [list $commit [clock format [clock seconds] -format %Y-%m-%d -gmt 1]]
}
