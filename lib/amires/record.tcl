namespace eval amires::record {
    namespace export read number

    # SCHEMA
    # A leaf is {= kind min max}: kind num is SI with an optional SPICE
    # suffix, int a whole number, file the name of a Tcl file without its
    # folder, word a name of letters, digits and underscores, and any other
    # kind a list of allowed words.
    # A bound of "" is open; min is inclusive unless it is written as >N.
    # Any other entry is the schema of a nested dict. A key written with a
    # trailing ? may be left out, and the schema under * takes any key that
    # is not named.
    variable coil {
        metal     {= {TopMetal1 TopMetal2} "" ""}
        turns     {= int 1 8}
        width     {= num >0 ""}
        spacing   {= num 0 ""}
        diameter  {= num >0 ""}
    }
    variable underpass {metal {= {TopMetal1 TopMetal2} "" ""} width {= num >0 ""}}
    variable transformer [dict create \
        f0        {= num >0 ""} \
        L1        {= num >0 ""} \
        L2        {= num >0 ""} \
        k         {= num >0 1} \
        Q1        {= num >0 ""} \
        Q2        {= num >0 ""} \
        C1        {= num >0 ""} \
        C2        {= num >0 ""} \
        arrangement? {= {outside inside} "" ""} \
        primary   $coil \
        secondary $coil \
        underpass $underpass \
    ]
    # A coil of the input match: its inductance at f0 and the geometry that
    # the coil model gives it. The stage-3 inductor adds its tank's Q and C.
    variable coil_device [dict create \
        f0        {= num >0 ""} \
        L         {= num >0 ""} \
        coil      $coil \
        underpass $underpass \
    ]
    variable inductor [dict merge $coil_device {Q {= num >0 ""} C {= num >0 ""}}]
    variable tank {
        load      {= {xfmr1 xfmr2} "" ""}
        rppd      {width {= num 0.5e-6 ""}}
        wiring    {C1 {= num 0 ""} C2 {= num 0 ""}}
    }

    # The amplifier's targets and each stage's devices, which amires size
    # reads
    variable lna {
        vcc       {= num >0 ""}
        band      {low {= num >0 ""} high {= num >0 ""}}
        ripple    {limit {= num >0 ""} target {= num >0 ""} low {= num >0 ""} high {= num >0 ""}}
        bank      {
            range {= num >0 0.5}
            margin {= num 0 0.5}
            q {load1 {= num >0 ""} load2 {= num >0 ""} load3 {= num >0 ""}}
            most {load1 {= num >0 1} load2 {= num >0 1} load3 {= num >0 1}}
            switch {l {= num 0.13e-6 ""} fingers {= int 1 16}}
            hold {width {= num 0.5e-6 ""} length {= num 0.5e-6 ""}}
        }
        coupling  {= num >0 ""}
        decoupling {= num >0 ""}
    }
    variable z11_stage {
        ic        {= num >0 ""}
        nx        {= int 1 40}
        units?    {= int 1 8}
        load      {= {xfmr1 xfmr2} "" ""}
        form?     {= word "" ""}
        Q1        {= num >1 ""}
        wiring    {C1 {= num 0 ""} C2 {= num 0 ""}}
    }
    variable l_stage {
        ic        {= num >0 ""}
        nx        {= int 1 40}
        units?    {= int 1 8}
        load      {= {ind3} "" ""}
        re?       {= num >0 ""}
        rtank     {= num >0 ""}
        Q?        {= num >1 ""}
        output    {= num >0 1}
        wiring    {C1 {= num 0 ""}}
    }
    # The range of Le that amires size tries, the S11 that its match must
    # reach, the DC block, the loss at
    # the base below the band, the form of the input's coils, and the PTAT
    # bias
    variable input [dict create \
        le        {low {= num >0 ""} high {= num >0 ""} step {= num >0 ""}} \
        s11       {= num "" 0} \
        block     {= num >0 ""} \
        damping   {r {= num >0 ""} c {= num >0 ""}} \
        coil      {metal {= {TopMetal2} "" ""} turns {= int 1 8} width {= num >0 ""} spacing {= num 0 ""}} \
        underpass $underpass \
    ]
    variable bias {
        clamp     {= num >0 ""}
        master    {r {= num >0 ""} w {= num >0 ""} l {= num >0 ""}}
        sink      {w {= num >0 ""} l {= num >0 ""} current {= num >0 ""} width {= num 0.5e-6 ""}}
        bypass    {= num >0 ""}
        rb        {= num 2000 ""}
        width     {= num 0.5e-6 ""}
    }
    # The coil forms that the geometry search varies. A Z11 stage takes the
    # form named transformer unless its key form names another. margin is
    # the share of the primary's tank kept as a fixed MIM, in place of
    # lna.bank.margin, which sets the primary's L and so the level of Z11.
    variable transformer_form {
        arrangement? {= {outside inside} "" ""}
        margin?   {= num 0 0.8}
        ratio     {= num >0 ""}
        primary   {metal {= {TopMetal1 TopMetal2} "" ""} width {= num >0 ""}}
        secondary {metal {= {TopMetal1 TopMetal2} "" ""} turns {= int 1 8} width {= num >0 ""}
                   spacing {= num 0 ""}}
        underpass {metal {= {TopMetal1 TopMetal2} "" ""} width {= num >0 ""}}
    }
    variable geometry [dict create \
        transformer $transformer_form \
        * $transformer_form \
        inductor {
            coil      {metal {= {TopMetal1 TopMetal2} "" ""} turns {= int 1 8} width {= num >0 ""}
                       spacing {= num 0 ""}}
            underpass {metal {= {TopMetal1 TopMetal2} "" ""} width {= num >0 ""}}
        } \
    ]

    # What amires size chose for one load: the devices' capacitance and
    # conductance at the hot ends, the coil's own, the wiring, the bank at
    # code 8, the MIM and the rppd of each side. Side 2 is the secondary
    # of a transformer; an inductor has side 1 alone.
    variable side {
        device    {= num "" ""}
        gdevice   {= num "" ""}
        coil      {= num 0 ""}
        wiring    {= num 0 ""}
        bank      {= num 0 ""}
        mim       {= num 0 ""}
        rppd      {= num 0 ""}
    }

    # A trim bank: the unit MIM's side and the unit switch's width, and
    # the bank's C and Q at 28 GHz at typ at codes 0, 8 and 15
    variable bank {
        side      {= num >0 ""}
        switch    {= num >0 ""}
        C0        {= num >0 ""}
        Q0        {= num >0 ""}
        C8        {= num >0 ""}
        Q8        {= num >0 ""}
        C15       {= num >0 ""}
        Q15       {= num >0 ""}
    }

    variable top [dict create \
        kit       {= {ihp-sg13g2} "" ""} \
        lna       $lna \
        stage1    $z11_stage \
        stage2    $z11_stage \
        stage3    $l_stage \
        input     $input \
        bias      $bias \
        geometry  $geometry \
        tank1     $tank \
    ]

    # Blocks that amires size writes into the sized record, all or none
    variable sized [dict create \
        generated {by {= {amires} "" ""} from {= file "" ""}} \
        xfmr1     $transformer \
        xfmr2     $transformer \
        ind3      $inductor \
        load1     [dict create side1 $side side2 $side] \
        load2     [dict create side1 $side side2 $side] \
        load3     [dict create side1 $side output {= num >0 ""} match {= num >0 ""}] \
        le        $coil_device \
        lg        $coil_device \
        match     {cin {= num 0 ""} cbase {= num 0 ""}} \
        sinks     {r1 {= num >0 ""} r2 {= num >0 ""} r3 {= num >0 ""}} \
        banks     [dict create bank1p $bank bank1s $bank bank2p $bank bank2s $bank bank3 $bank] \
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

# A design record holds the targets and the stages. The sized record that
# amires size writes holds the same and the sized blocks; a record with
# only some of them is an error.
proc amires::record::read {path} {
    variable top
    variable sized
    set text [text $path]
    if {[catch {dict size $text}]} {
        error "$path: the record is not a dict of keys and values"
    }
    set found [lmap key [dict keys $sized] {expr {[dict exists $text $key] ? $key : [continue]}}]
    if {[llength $found]} {
        return [check $path "" $text [dict merge $top $sized]]
    }
    return [check $path "" $text $top]
}

# The sized record, which every view is built from
proc amires::record::sized {path} {
    variable sized
    set record [read $path]
    if {![dict exists $record generated]} {
        error "$path: not a sized record: run amires size on the design record first"
    }
    return $record
}

proc amires::record::check {path prefix value schema} {
    if {[catch {dict size $value}]} {
        error "$path: $prefix: expected a dict of keys and values"
    }
    set result [dict create]
    dict for {key rule} $schema {
        if {$key ne "*" && [string index $key end] ne "?" && ![dict exists $value $key]} {
            error "$path: $prefix$key: missing key"
        }
    }
    dict for {key item} $value {
        if {[dict exists $schema $key] && [string index $key end] ne "?" && $key ne "*"} {
            set rule [dict get $schema $key]
        } elseif {[dict exists $schema $key?]} {
            set rule [dict get $schema $key?]
        } elseif {[dict exists $schema *] && [regexp {^[A-Za-z][A-Za-z0-9_]*$} $key]} {
            set rule [dict get $schema *]
        } else {
            error "$path: $prefix$key: unknown key"
        }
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
        file {
            if {![regexp {^[A-Za-z0-9_.+-]+\.tcl$} $item]} {
                error "$path: $key: not the name of a .tcl file: '$item'"
            }
            return $item
        }
        word {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $item]} {
                error "$path: $key: not a name: '$item'"
            }
            return $item
        }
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
