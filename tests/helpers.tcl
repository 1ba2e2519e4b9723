# Shared by the test files
package require amires
set ::root $amires::root
set ::cases [file join $::root tests cases]

# Runs bin/amires and returns {exit-code output}
proc amires_run {args} {
    set code [catch {exec tclsh [file join $::root bin amires] {*}$args 2>@1} output options]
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

# A copy of the design record with one value replaced, in a scratch folder
proc record_with {path value} {
    set record [amires::tools::read_file [file join $::root designs lna28.tcl]]
    set kept {}
    foreach line [split $record \n] {
        if {![regexp {^\s*#} $line]} {
            lappend kept $line
        }
    }
    set record [join $kept \n]
    dict set record {*}$path $value
    set out [file join [scratch] record-[join $path -].tcl]
    amires::tools::write_file $out $record
    return $out
}

proc scratch {} {
    set folder [file join $::root build tests]
    file mkdir $folder
    return $folder
}
