namespace eval amires::size {
    # Port impedance of RFIN and RFOUT, ohm
    variable port 50.0
}

proc amires::size::w {f} {
    return [expr {2 * acos(-1) * $f}]
}

# The least and the largest supply of the specification's corners
proc amires::size::supply_range {} {
    set supplies [lmap {name corner} [corners [file join $amires::root signoff lna.limits.toml]] {
        dict get $corner vdd
    }]
    return [list [tcl::mathfunc::min {*}$supplies] [tcl::mathfunc::max {*}$supplies]]
}

# THE DESIGN RECORD AS A WHOLE
# What the schema of amires::record can't see: the relations between the
# record's figures. Every fault is named in one error, before any run.
proc amires::size::check_design {record path} {
    set faults {}
    set lna [dict get $record lna]
    set band [dict get $lna band]
    set ripple [dict get $lna ripple]
    if {[dict get $band low] >= [dict get $band high]} {
        lappend faults "lna.band: low must lie below high"
    }
    if {[dict get $ripple low] >= [dict get $ripple high]} {
        lappend faults "lna.ripple: low must lie below high"
    }
    if {[dict get $ripple low] < [dict get $band low] || [dict get $ripple high] > [dict get $band high]} {
        lappend faults "lna.ripple: the ripple band must lie inside lna.band"
    }
    if {[dict get $ripple target] > [dict get $ripple limit]} {
        lappend faults "lna.ripple.target: [format %g [dict get $ripple target]] dB lies above the limit of\
            [format %g [dict get $ripple limit]] dB"
    }
    lassign [supply_range] least most
    set vcc [dict get $lna vcc]
    if {$vcc < $least || $vcc > $most} {
        lappend faults "lna.vcc: [format %g $vcc] V lies outside the specification's supply of\
            [format %g $least] to [format %g $most] V"
    }
    if {[dict get $lna bank range] + [dict get $lna bank margin] >= 1} {
        lappend faults "lna.bank: range and margin leave no tank"
    }
    set le [dict get $record input le]
    if {[dict get $le low] > [dict get $le high]} {
        lappend faults "input.le: low must not lie above high"
    }
    foreach n {1 2} {
        if {[dict exists $record stage$n form]} {
            set name [dict get $record stage$n form]
            if {$name eq "inductor" || ![dict exists $record geometry $name]} {
                lappend faults "stage$n.form: no transformer form '$name' in geometry"
            }
        }
    }
    foreach n {1 2 3} {
        set nx [dict get $record stage$n nx]
        set units [amires::lna::stage_units $record $n]
        if {$nx % $units != 0} {
            lappend faults "stage$n: nx $nx is no whole number of emitters in each of $units units"
        } elseif {$nx / $units > 10} {
            lappend faults "stage$n: a unit of [expr {$nx / $units}] emitters is past the npn13G2's 10"
        }
    }
    if {[llength $faults]} {
        error "$path: [join $faults {; }]"
    }
}

# THE WHOLE SIZING
# Steps 1 to 3 give each load's shape and f0. The loads are then sized on
# the devices' two-ports, the bias and the match on that first draft, and
# then the loads and the match in turn on what the LNA presents at each
# hot end, with the band's centre corrected at each pass.
proc amires::size::run {record design_path folder corners} {
    set typ [dict get $corners typ]
    set admittance [devices $record [file join $folder typ]]
    set switches [bank_switches $record $corners [file join $folder switches]]
    set share [dict map {n switch} $switches {
        dict create share [dict get $switch share] least [expr {[dict get $switch c8_per_unit] * \
            [amires::tank::cmim_farad $amires::bank::min_side] * 1.001}]
    }]
    set engines {}
    set shapes {}
    foreach n {1 2} {
        set q1 [dict get $record stage$n Q1]
        if {![dict exists $engines $q1]} {
            dict set engines $q1 [engine $q1 [dict get $record lna ripple target]]
        }
        dict set shapes $n [dict merge [dict get $engines $q1] [dict create Q1 $q1]]
    }
    set band [list [dict get $record lna band low] [dict get $record lna band high]]
    set ripple_band [list [dict get $record lna ripple low] [dict get $record lna ripple high]]
    set q3 [expr {[dict exists $record stage3 Q] ? [dict get $record stage3 Q] : ""}]
    set stagger [stagger $shapes $band $ripple_band [dict get $record lna ripple target] $q3]
    set f0s [dict create 1 [dict get $stagger f1] 2 [dict get $stagger f2] 3 [dict get $stagger f3]]
    set result [dict create admittance $admittance switches $switches share $share engines $engines \
        shapes $shapes stagger $stagger f0s $f0s scale 1.0]

    # The first sizing
    set first [loads $record $admittance $shapes $f0s [dict get $stagger q3] $share]
    foreach n {1 2 3} {
        dict set result load$n [dict get $first $n]
    }
    dict set result first $first
    dict set result banks [bank_sizes $record $result $typ [file join $folder banks-first]]
    set input [first_input $record]
    set le [dict merge [dict get $input le found geometry] [dict create L [dict get $input le L]]]
    dict set result bias [amires::lna::bias_search [dict merge $record [dict create le $le]] $folder]
    dict set result input $input
    set match [amires::match::size [draft $design_path $result [file join $folder first.sized.tcl]] \
        [file join $folder match]]
    dict set result match $match
    dict set result input [sized_input $match]

    return [passes $record $design_path $folder $result $typ]
}

# The whole command: the sizing, the sized record and the report. The
# design record is checked whole before the first run.
proc amires::size::write {design_path sized_path report_path} {
    set record [amires::record::read $design_path]
    check_design $record $design_path
    set corners [corners [file join $amires::root signoff lna.limits.toml]]
    foreach name {typ slow_hot fast_cold} {
        if {![dict exists $corners $name]} {
            error "the specification has no corner $name"
        }
    }
    set folder [file join $amires::root build size]
    file delete -force $folder

    # The passes tune the loads with ideal banks, whose admittance is
    # what the tuning's part holds. With the bank cells in the circuit,
    # load 1's primary missed its Q or its tuning did not settle in every
    # sizing tried (doc/bank.md). The report's figures at the corners are
    # those of the LNA with its bank cells.
    set amires::circuit::ideal_banks 1
    set result [run $record $design_path $folder $corners]
    set amires::circuit::ideal_banks 0
    amires::tools::write_file $sized_path [record_text $design_path $result]
    set sized [amires::record::sized $sized_path]
    set written [list $sized_path]
    if {$report_path ne ""} {
        set runs {}
        foreach name {typ slow_hot fast_cold} {
            lappend runs {*}[corner_runs $sized [dict get $corners $name] [file join $folder corner-$name]]
        }
        amires::tools::ngspice_many $runs
        set figures {}
        foreach name {typ slow_hot fast_cold} {
            dict set figures $name [corner_figures $sized [file join $folder corner-$name]]
        }
        amires::tools::write_file $report_path [report $result $record $figures $design_path $sized_path]
        lappend written $report_path
    }
    set amires::circuit::ideal_banks 1
    return $written
}
