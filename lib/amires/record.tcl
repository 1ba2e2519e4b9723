namespace eval amires::record {
    namespace export read number

    # SCHEMA
    # A leaf is {= kind min max}: kind num is SI with an optional SPICE
    # suffix, int a whole number, and any other kind a list of allowed words.
    # A bound of "" is open; min is inclusive unless it is written as >N.
    # Any other entry is the schema of a nested dict.
    variable coil {
        metal     {= {TopMetal1 TopMetal2} "" ""}
        turns     {= int 1 8}
        width     {= num >0 ""}
        spacing   {= num 0 ""}
        diameter  {= num >0 ""}
    }
    variable transformer [dict create \
        f0        {= num >0 ""} \
        L1        {= num >0 ""} \
        L2        {= num >0 ""} \
        k         {= num >0 1} \
        Q1        {= num >0 ""} \
        Q2        {= num >0 ""} \
        C1        {= num >0 ""} \
        C2        {= num >0 ""} \
        primary   $coil \
        secondary $coil \
        underpass {metal {= {TopMetal1 TopMetal2} "" ""} width {= num >0 ""}} \
    ]
    variable tank {
        load      {= {xfmr1} "" ""}
        rppd      {width {= num 0.5e-6 ""}}
        wiring    {C1 {= num 0 ""} C2 {= num 0 ""}}
    }
    variable top [dict create \
        kit       {= {ihp-sg13g2} "" ""} \
        xfmr1     $transformer \
        tank1     $tank \
    ]
}

# SPICE numbers
proc amires::record::number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f|a)?$} \
            $text -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

# READING
# The file is a Tcl dict with '#' comment lines; it is parsed, never sourced.
proc amires::record::text {path} {
    if {![file readable $path]} {
        error "$path: cannot read the design record"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set kept {}
    foreach line [split $text \n] {
        if {![regexp {^\s*#} $line]} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

proc amires::record::read {path} {
    variable top
    set text [text $path]
    if {[catch {dict size $text}]} {
        error "$path: the record is not a dict of keys and values"
    }
    return [check $path "" $text $top]
}

proc amires::record::check {path prefix value schema} {
    if {[catch {dict size $value}]} {
        error "$path: $prefix: expected a dict of keys and values"
    }
    set result [dict create]
    dict for {key rule} $schema {
        if {![dict exists $value $key]} {
            error "$path: $prefix$key: missing key"
        }
    }
    dict for {key item} $value {
        if {![dict exists $schema $key]} {
            error "$path: $prefix$key: unknown key"
        }
        set rule [dict get $schema $key]
        if {[lindex $rule 0] eq "="} {
            dict set result $key [leaf $path $prefix$key $item [lrange $rule 1 end]]
        } else {
            dict set result $key [check $path "$prefix$key." $item $rule]
        }
    }
    return $result
}

proc amires::record::leaf {path key item rule} {
    lassign $rule kind min max
    if {[llength $item] != 1} {
        error "$path: $key: expected one value, got '$item'"
    }
    switch -- $kind {
        num - int {
            if {[catch {number $item} value]} {
                error "$path: $key: $value"
            }
            if {$kind eq "int" && $value != round($value)} {
                error "$path: $key: not a whole number: '$item'"
            }
            if {$kind eq "int"} {
                set value [expr {int(round($value))}]
            }
            if {[string index $min 0] eq ">"} {
                if {$value <= [string range $min 1 end]} {
                    error "$path: $key: must be above [string range $min 1 end], got '$item'"
                }
            } elseif {$min ne "" && $value < $min} {
                error "$path: $key: must be at least $min, got '$item'"
            }
            if {$max ne "" && $value > $max} {
                error "$path: $key: must be at most $max, got '$item'"
            }
            return $value
        }
        default {
            if {$item ni $kind} {
                error "$path: $key: must be one of [join $kind {, }], got '$item'"
            }
            return $item
        }
    }
}
