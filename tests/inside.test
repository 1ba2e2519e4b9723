package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# A transformer with its primary inside: widths and inner diameters in um
proc inside_geometry {wp dp ws ss ds} {
    set primary [dict create metal TopMetal2 turns 1 width [expr {$wp * 1e-6}] spacing 0 diameter [expr {$dp * 1e-6}]]
    set secondary [dict create metal TopMetal2 turns 2 width [expr {$ws * 1e-6}] spacing [expr {$ss * 1e-6}] \
        diameter [expr {$ds * 1e-6}]]
    return [dict create f0 30e9 arrangement inside primary $primary secondary $secondary \
        underpass {metal TopMetal1 width 3e-6}]
}

proc inside_form {ratio} {
    return [dict create arrangement inside ratio $ratio margin 0.5 primary {metal TopMetal2 width 8e-6} \
        secondary {metal TopMetal2 turns 2 width 2.5e-6 spacing 2.5e-6} underpass {metal TopMetal1 width 3e-6}]
}

# The sized record with xfmr1's primary inside
proc inside_record {} {
    set record [design_record]
    dict set record xfmr1 arrangement inside
    return [record_file xfmr1-inside $record]
}

# THE COIL MODEL
# Attempt C of the older tank study (commit 380b59e): a 10 um primary of
# 20 um, two 2 um rings 9.02 um outside it, so the secondary's inner
# diameter is 20 + 2 x 10 + 2 x 9.02 = 58.04 um
test inside-attempt-c {the primary inside gives the older study's attempt C} -body {
    set model [amires::coil::model [inside_geometry 10 20 2 2 58.04]]
    list [format %.1f [expr {[dict get $model l1] * 1e12}]] [format %.1f [expr {[dict get $model l2] * 1e12}]] \
        [format %.3f [dict get $model k]] [format %.2f [expr {[dict get $model gap] * 1e6}]] \
        [format %.1f [expr {[dict get $model csub2] * 1e15}]]
} -result {58.8 464.0 0.182 9.02 30.0}

test inside-outside-keyed {a form that says outside is the nested transformer as drawn} -body {
    set design [dict get [amires::record::read [file join $::root designs lna28.sized.tcl]] xfmr1]
    set keyed $design
    dict set keyed arrangement outside
    expr {[amires::coil::model $keyed] eq [amires::coil::model $design]}
} -result 1

# The coils keep the TopMetal2 space and 1 um between them, 3 um
test inside-gap-least {a gap of 3 um is modelled} -body {
    format %.2f [expr {[dict get [amires::coil::model [inside_geometry 10 20 2 2 46.0]] gap] * 1e6}]
} -result 3.00

test inside-gap-past {a gap of 2.99 um fails} -body {
    amires::coil::model [inside_geometry 10 20 2 2 45.98]
} -returnCodes error -match glob -result "secondary: its inner diameter 45.98 um leaves a gap of 2.990 um to the primary*"

test inside-overlap {a secondary that overlaps the primary fails} -body {
    amires::coil::model [inside_geometry 10 20 2 2 30.0]
} -returnCodes error -match glob -result "secondary: its inner diameter 30 um leaves a gap of -5.000 um*"

# The primary's ends sit 1.5 um either side of a 3 um space on its top
# side, whose half length is a tan(22.5 deg), so a >= 4.5 / 0.414214 =
# 10.864 um, and with 8 um of width the inner diameter is at least 13.73 um
test inside-leads-least {a primary of 13.74 um has room for its leads} -body {
    dict exists [amires::coil::model [inside_geometry 8 13.74 2 2 40.0]] l1
} -result 1

test inside-leads-past {a primary of 13.72 um has no room for its leads} -body {
    amires::coil::model [inside_geometry 8 13.72 2 2 40.0]
} -returnCodes error -match glob -result "primary: the inner diameter 13.72 um leaves no room for the leads"

test inside-two-turn-primary {the primary inside takes one turn only} -body {
    set geometry [inside_geometry 10 20 2 2 58.04]
    dict set geometry primary turns 2
    amires::coil::model $geometry
} -returnCodes error -match glob -result "primary: the primary inside has one turn, got 2 turns"

test inside-garbled {a primary width that is not a number fails} -body {
    set geometry [inside_geometry 10 20 2 2 58.04]
    dict set geometry primary width wide
    amires::coil::model $geometry
} -returnCodes error -match glob -result "can't use non-numeric string*"

# NOT DRAWN
test inside-no-drawing {the generator refuses the primary inside} -body {
    amires::coil::xfmr_drawing [inside_geometry 10 20 2 2 58.04]
} -returnCodes error -match glob -result "the primary inside the secondary is modelled only*"

foreach {name command} {
    inside-no-netlist {netlist xfmr1}
    inside-no-tank {netlist tank1}
    inside-no-layout {layout xfmr1}
    inside-no-check {check-layout xfmr1 --record}
} {
    test $name "amires [lindex $command 0] refuses a record whose xfmr1 has its primary inside" -body {
        set path [inside_record]
        lassign [amires_run {*}$command $path] code output
        list $code [string match "*$path: xfmr1 has its primary inside the secondary, which is modelled but not drawn*" $output]
    } -result {1 1}
}

# THE GEOMETRY SEARCH
test inside-search-target {the primary-inside form meets L1 101 pH, L2 657 pH and k 0.235 at 28.9 GHz} -body {
    set targets [dict create L1 101e-12 L2 [expr {6.5 * 101e-12}] k 0.235]
    set found [amires::size::transformer [inside_form 6.5] 28.9e9 $targets]
    set model [dict get $found model]
    list [dict get $found geometry arrangement] \
        [expr {abs([dict get $model l1] / 101e-12 - 1) <= 0.03}] \
        [expr {abs([dict get $model l2] / (6.5 * 101e-12) - 1) <= 0.03}] \
        [expr {abs([dict get $model k] / 0.235 - 1) <= 0.05}] \
        [expr {[dict get $model gap] >= 3e-6}]
} -result {inside 1 1 1 1}

test inside-search-ratio {the drawn form's ratio of 1.7 is beyond the primary inside} -body {
    amires::size::transformer [inside_form 1.7] 28.9e9 [dict create L1 101e-12 L2 [expr {1.7 * 101e-12}] k 0.235]
} -returnCodes error -match glob -result "no geometry of the primary-inside form meets*closest gives*"

# THE RECORD
# A design record whose stage 1 names the form inside
proc design_inside {form margin} {
    set record [amires::record::text [file join $::root designs lna28.tcl]]
    set inside [inside_form 6.5]
    dict set inside margin $margin
    dict set record geometry inside $inside
    dict set record stage1 form $form
    return [record_file design-inside-$form-$margin $record]
}

test inside-record-reads {a design record with a form of its own for stage 1 passes the checks} -body {
    set path [design_inside inside 0.5]
    amires::size::check_design [amires::record::read $path] $path
} -result {}

test inside-record-form-missing {a stage that names a form the record lacks fails} -body {
    set path [design_inside outside 0.5]
    amires::size::check_design [amires::record::read $path] $path
} -returnCodes error -match glob -result "*: stage1.form: no transformer form 'outside' in geometry"

test inside-record-form-inductor {a stage that names the inductor's form fails} -body {
    set path [design_inside inductor 0.5]
    amires::size::check_design [amires::record::read $path] $path
} -returnCodes error -match glob -result "*: stage1.form: no transformer form 'inductor' in geometry"

test inside-margin-least {a margin of 0.8 reads} -body {
    dict get [amires::record::read [design_inside inside 0.8]] geometry inside margin
} -result 0.8

test inside-margin-past {a margin of 0.81 fails} -body {
    amires::record::read [design_inside inside 0.81]
} -returnCodes error -match glob -result "*geometry.inside.margin: must be at most 0.8, got '0.81'"

test inside-margin-negative {a margin of -0.01 fails} -body {
    amires::record::read [design_inside inside -0.01]
} -returnCodes error -match glob -result "*geometry.inside.margin: must be at least 0, got '-0.01'"

foreach {name path value key} {
    inside-record-arrangement {xfmr1 arrangement} middle        "xfmr1.arrangement: must be one of outside, inside"
    inside-record-form-words  {stage1 form}      {in side}      "stage1.form: expected one value"
    inside-record-form-name   {stage1 form}      9inside        "stage1.form: not a name: '9inside'"
    inside-record-form-key    {geometry 9inside} {ratio 2}      "geometry.9inside: unknown key"
    inside-record-form-short  {geometry inside}  {ratio 2}      "geometry.inside.primary: missing key"
} {
    test $name "a garbled primary-inside record fails and names the key" -body {
        set path [record_with $path $value]
        lassign [amires_run record $path] code output
        list $code [string match "*$path: $key*" $output]
    } -result {1 1}
}

# PARALLEL RPPD UNITS
# At 2 um an rppd has 35 ohm in its heads and 260 / 2.012 ohm a um, so its
# length falls under the kit's 0.5 um (snapped to 0.49 um) below 98.97 ohm
test inside-rppd-one {an rppd of 99.1 ohm is one unit} -body {
    amires::lna::rppd XR p VCC 99.1 2e-6
} -result "XR p VCC VSS rppd w=2u l=0.5u"

test inside-rppd-two {an rppd of 98.8 ohm is two units} -body {
    amires::lna::rppd XR p VCC 98.8 2e-6
} -result "XR p VCC VSS rppd w=2u l=1.26u m=2"

test inside-rppd-eight {an rppd of 12.5 ohm is eight units} -body {
    string match "* m=8" [amires::lna::rppd XR p VCC 12.5 2e-6]
} -result 1

test inside-rppd-past {an rppd of 12 ohm takes more than eight units and fails} -body {
    amires::lna::rppd XR p VCC 12 2e-6
} -returnCodes error -match glob -result "an rppd of 96.0 ohm is shorter than the kit's 0.5 um"

test inside-rppd-garbled {an rppd of no number fails} -body {
    amires::lna::rppd XR p VCC low 2e-6
} -returnCodes error -match glob -result "can't use non-numeric string*"

cleanupTests
