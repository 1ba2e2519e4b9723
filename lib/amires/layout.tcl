namespace eval amires::layout {}

# Draws a cell in Magic from the record, adds the marks Magic has no layer
# for, and measures the drawn coils. Each cell has its own work folder.
proc amires::layout::build {name record_path} {
    if {$name in [amires::bank::names]} {
        return [build_bank $name $record_path]
    }
    amires::netlist::block $name
    set record [amires::record::read $record_path]
    set load [amires::netlist::load_of $record $name]
    amires::netlist::drawn $record_path $load [dict get $record $load]
    set out [file join $amires::root build layout]
    set work [drawn_in_magic $name $record_path]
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

# A bank cell has no coil to measure, and its marks are the rhighs'
# EXTBlock and nSD
proc amires::layout::build_bank {name record_path} {
    amires::bank::of [amires::record::read $record_path] $name
    set work [drawn_in_magic $name $record_path]
    set gds [file join $amires::root build gds $name.gds]
    amires::tools::run_python gds_marks.py $work/$name.magic.gds $gds $work/$name.marks $name
    return $gds
}

# Runs layout/build.tcl in Magic for a cell in a fresh work folder, which
# it returns
proc amires::layout::drawn_in_magic {name record_path} {
    set work [file join $amires::root build layout $name]
    file delete -force $work
    file mkdir $work [file join $amires::root build gds]
    amires::tools::magic [file join $amires::root layout build.tcl] $work/magic.log \
        [list AMIRES_RECORD [file normalize $record_path] AMIRES_CELL $name AMIRES_OUT $work]
    if {![file exists $work/$name.magic.gds]} {
        error "magic wrote no GDS for $name (see $work/magic.log)"
    }
    return $work
}
