namespace eval amires::layout {}

# Draws a cell in Magic from the record, adds the marks Magic has no layer
# for, and measures the drawn coils. Each cell has its own work folder.
proc amires::layout::build {name record_path} {
    amires::netlist::block $name
    set record [amires::record::read $record_path]
    set load [amires::netlist::load_of $record $name]
    amires::netlist::drawn $record_path $load [dict get $record $load]
    set out [file join $amires::root build layout]
    set work [file join $out $name]
    file delete -force $work
    file mkdir $work [file join $amires::root build gds]
    amires::tools::magic [file join $amires::root layout build.tcl] $work/magic.log \
        [list AMIRES_RECORD [file normalize $record_path] AMIRES_CELL $name AMIRES_OUT $work]
    if {![file exists $work/$name.magic.gds]} {
        error "magic wrote no GDS for $name (see $work/magic.log)"
    }
    set gds [file join $amires::root build gds $name.gds]
    set marks [list $work/${load}_coil.marks ${load}_coil]
    if {$load ne $name} {
        lappend marks $work/$name.marks $name
    }
    amires::tools::run_python gds_marks.py $work/$name.magic.gds $gds {*}$marks
    set measured [amires::tools::run_python measure.py $gds $name]
    amires::tools::write_file $out/$name.measure $measured\n
    return $gds
}
