namespace eval amires::layout {}

# Draws a cell in Magic from the record, adds the marks Magic has no layer
# for, and measures the drawn coils
proc amires::layout::build {name record_path} {
    amires::netlist::block $name
    set out [file join $amires::root build layout]
    file mkdir $out [file join $amires::root build gds]
    foreach old [list $out/$name.magic.gds $out/$name.marks] {
        file delete -force $old
    }
    amires::tools::magic [file join $amires::root layout build.tcl] $out/$name.magic.log \
        [list AMIRES_RECORD [file normalize $record_path] AMIRES_CELL $name AMIRES_OUT $out]
    if {![file exists $out/$name.magic.gds]} {
        error "magic wrote no GDS for $name (see $out/$name.magic.log)"
    }
    set gds [file join $amires::root build gds $name.gds]
    amires::tools::run_python gds_marks.py $out/$name.magic.gds $out/$name.marks ${name}_coil $gds
    set measured [amires::tools::run_python measure.py $gds $name]
    amires::tools::write_file $out/$name.measure $measured\n
    return $gds
}
