namespace eval amires::extract {
    # Kit devices that Magic extracts and the kit's models simulate
    variable kit_devices {cap_cmim rppd}
}

# The project's own extraction of a cell that holds a kit inductor: Magic's
# wiring capacitance around the coil, the coil as one inductor3 or inductor2
# instance with its csub values at 0, and the coils' capacitance to
# substrate as C elements at its terminals, so that it is counted once
proc amires::extract::run {name record_path} {
    set spec [amires::netlist::block $name]
    set record [amires::record::read $record_path]
    set load [amires::netlist::load_of $record $name]
    amires::netlist::drawn $record_path $load [dict get $record $load]
    set gds [file join $amires::root build gds $name.gds]
    if {![file exists $gds]} {
        error "$gds is missing: build the layout first (amires layout $name)"
    }
    set work [file join $amires::root build extract $name]
    file delete -force $work
    file mkdir $work
    amires::tools::magic [file join $amires::root layout extract.tcl] $work/magic.log \
        [list AMIRES_RECORD [file normalize $record_path] AMIRES_CELL $name AMIRES_OUT $work AMIRES_GDS $gds]
    if {![file exists $work/$name.spice]} {
        error "magic wrote no netlist for $name (see $work/magic.log)"
    }
    set deck [dict get [amires::netlist::measured $name] deck]
    if {[dict get $spec kind] eq "inductor"} {
        set model [dict get [amires::coil::inductor [dict get $record $load]] model]
        set values [amires::netlist::inductor2 $model $deck]
        dict set values csub 0
    } else {
        set model [amires::coil::model [dict get $record $load]]
        set values [amires::netlist::inductor3 $model $deck]
        dict set values csub1 0
        dict set values csub2 0
    }
    set text [rewrite $name [amires::tools::read_file $work/$name.spice] $spec $values $model ${load}_coil]
    set out [file join $amires::root build extracted $name.spice]
    amires::tools::write_file $out $text
    return $out
}

# Magic's netlist with the coil's black box replaced by the inductor3 or
# inductor2 instance. A node that reaches no device and no port (the body
# of an rppd, whose capacitance the kit's model already holds) would leave
# the DC solution singular, so its capacitances are left out and counted.
proc amires::extract::rewrite {name magic spec values model coil} {
    variable kit_devices
    set ports [dict get $spec ports]
    set pins [dict get $spec pins]
    set sub [dict get $pins SUB]
    set device [expr {[dict get $spec kind] eq "inductor" ? "inductor2" : "inductor3"}]
    set terminals [expr {$device eq "inductor2" ? 2 : 3}]
    set spice amires::tools::spice
    set body {}
    set capacitors {}
    set wired [dict create]
    set coils 0
    set found_ports {}
    foreach line [split $magic \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            "" - {\**} - .ends {}
            .subckt {
                set found_ports [lrange $words 2 end]
            }
            X* {
                # The subcircuit's name is the last word that is not a parameter
                set plain [lsearch -all -inline -not -glob $words *=*]
                set kind [lindex $plain end]
                if {$kind in $kit_devices} {
                    foreach node [lrange $plain 1 end-1] {
                        dict set wired $node 1
                    }
                    lappend body $line
                    continue
                }
                if {$kind ne $coil || [llength $words] != $terminals + 2} {
                    error "unexpected subcircuit call in Magic's netlist: $line"
                }
                foreach node [lrange $words 1 $terminals] {
                    dict set wired $node 1
                }
                if {$device eq "inductor2"} {
                    lassign [lrange $words 1 2] la lb
                    lappend body [amires::netlist::line [list XL1 $la $lb $sub inductor2] $values]
                    lappend body "Csub1 $la $sub [$spice [expr {[dict get $model csub] / 2}]]"
                    lappend body "Csub2 $lb $sub [$spice [expr {[dict get $model csub] / 2}]]"
                } else {
                    lassign [lrange $words 1 3] la lc lb
                    lappend body [amires::netlist::line [list XT1 $la $lc $lb $sub inductor3] $values]
                    lappend body "Csub1 $la $sub [$spice [expr {[dict get $model csub1] / 2}]]"
                    lappend body "Csub2 $lc $sub [$spice [expr {([dict get $model csub1] + [dict get $model csub2]) / 2}]]"
                    lappend body "Csub3 $lb $sub [$spice [expr {[dict get $model csub2] / 2}]]"
                }
                incr coils
            }
            C* {
                if {[llength $words] < 4} {
                    error "unexpected line in Magic's netlist: $line"
                }
                lappend capacitors [lrange $words 0 3]
            }
            default {
                error "unexpected line in Magic's netlist: $line"
            }
        }
    }
    if {$coils != 1} {
        error "Magic's netlist of $name holds $coils coil instances, not 1"
    }
    if {[lsort $found_ports] ne [lsort $ports]} {
        error "Magic's netlist of $name has ports '$found_ports', not '$ports'"
    }
    foreach port $ports {
        dict set wired $port 1
    }
    set dropped 0
    foreach capacitor $capacitors {
        lassign $capacitor - a b
        if {[dict exists $wired $a] && [dict exists $wired $b]} {
            lappend body [join $capacitor]
        } else {
            incr dropped
        }
    }
    set text "* $name, own extraction by amires extract: Magic's wiring capacitance, the coil as one $device\n"
    if {$dropped} {
        append text "* $dropped capacitances of nodes on no device or port are left out\n"
    }
    append text ".subckt $name [join $ports]\n[join $body \n]\n.ends $name\n"
    return $text
}
