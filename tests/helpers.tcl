# Shared by the test files
package require amires
set ::root $amires::root
set ::cases [file join $::root tests cases]

# Runs a command and returns {exit-code output}, stderr included
proc run_command {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            regsub {\n?child process exited abnormally$} $output {} output
            return [list [lindex [dict get $options -errorcode] 2] $output]
        }
        return [list 1 $output]
    }
    return [list 0 $output]
}

proc amires_run {args} {
    return [run_command tclsh [file join $::root bin amires] {*}$args]
}

# Copies of the design record with one change, in the scratch folder
proc design_record {} {
    return [amires::record::text [file join $::root designs lna28.sized.tcl]]
}

proc record_file {name text} {
    set out [file join [scratch] record-$name.tcl]
    amires::tools::write_file $out $text
    return $out
}

proc record_with {path value} {
    set record [design_record]
    dict set record {*}$path $value
    return [record_file [join $path -]-$value $record]
}

proc record_without {path} {
    set record [design_record]
    dict unset record {*}$path
    return [record_file without-[join $path -] $record]
}

proc record_garbled {} {
    return [record_file garbled "kit ihp-sg13g2\nxfmr1 \{f0 30g L1 225p\n"]
}

proc scratch {} {
    set folder [file join $::root build tests]
    file mkdir $folder
    return $folder
}

# SIGNOFF'S FOLDER, AS A BENCH COMMAND SEES IT
# A header and a netlist in a fresh folder, and the variables that signoff
# sets for a command
proc signoff_folder {name header netlist temperature} {
    set folder [file join [scratch] bench-$name]
    file delete -force $folder
    file mkdir $folder
    amires::tools::write_file [file join $folder header.spice] "[join $header \n]\n"
    amires::tools::write_file [file join $folder cells.spice] $netlist
    return [dict create SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST [file join $folder cells.spice] \
        SIGNOFF_DIR $folder SIGNOFF_TEMP $temperature]
}

proc with_signoff {settings body} {
    dict for {key value} $settings {
        set ::env($key) $value
    }
    set code [catch {uplevel 1 $body} result options]
    dict for {key value} $settings {
        unset ::env($key)
    }
    return -options $options $result
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}
