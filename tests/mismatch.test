package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set lna_text [amires::tools::read_file [file join $::root cells lna.spice]]

proc mismatch_folder {name} {
    set folder [file join [scratch] mismatch-$name]
    file delete -force $folder
    return $folder
}

proc mismatch_case {name} {
    return [file join $::cases mismatch_values_$name.csv]
}

# A small netlist with a continuation line and an array of two units
set small_netlist {* small
.subckt lna RFIN RFOUT VCC VSS
XQ1_1 c1 b1 VSS VSS npn13G2 Nx=4
XQ1_2 c1 b1 VSS VSS npn13G2
+ Nx=4
XRb1 x1 b1 VSS rppd w=1u l=19.19u ; base feed
Xload1 c1 VCC s1 VSS xfmr1
XCd1 VCC VSS cap_cmim w=30u l=30u m=2
.ends lna
}

# THE NETLIST
test mismatch-instances-continued {instances reads each kit device once, a continued line included, and no cell} -body {
    amires::mismatch::instances $small_netlist
} -result {{XQ1_1 npn13G2} {XQ1_2 npn13G2} {XRb1 rppd} {XCd1 cap_cmim}}

test mismatch-netlist-continued {mm_ok=0 goes on the last line of a continued instance and before a comment} -body {
    set lines [split [amires::mismatch::netlist $small_netlist XQ1_1] \n]
    lrange $lines 2 7
} -result {{XQ1_1 c1 b1 VSS VSS npn13G2 Nx=4} {XQ1_2 c1 b1 VSS VSS npn13G2} {+ Nx=4 mm_ok=0}\
    {XRb1 x1 b1 VSS rppd w=1u l=19.19u mm_ok=0 ; base feed} {Xload1 c1 VCC s1 VSS xfmr1}\
    {XCd1 VCC VSS cap_cmim w=30u l=30u m=2 mm_ok=0}}

test mismatch-groups-cover {the default groups hold every kit device of cells/lna.spice exactly once} -body {
    set members [concat {*}[dict values [amires::mismatch::default_groups $lna_text]]]
    set names [lmap instance [amires::mismatch::instances $lna_text] {lindex $instance 0}]
    list [expr {[lsort $members] eq [lsort $names]}] [expr {[llength [lsort -unique $members]] == [llength $members]}]
} -result {1 1}

test mismatch-array-deck {a stage drawn as an array sums its units' currents and prints each unit's area} -body {
    set units [dict get [amires::mismatch::stage_units $lna_text] 2]
    set lines {}
    set placed 0
    foreach line [split $lna_text \n] {
        if {[regexp {^(\S+) (.*)$} $line -> name words] && $name in $units} {
            if {!$placed} {
                lappend lines "XQ2_1 $words" "XQ2_2 $words"
                set placed 1
            }
            continue
        }
        lappend lines $line
    }
    set array_text [join $lines \n]
    set deck [amires::mismatch::deck [amires::mismatch::netlist $array_text {XQ2_1 XQ2_2}] 1]
    set values [amires::mismatch::run [list [list [file join [mismatch_folder array] seed1] $deck]]]
    list [regexp -line -inline {^let ic2_ma = .*$} $deck] [dict keys [lindex $values 0] area_*] \
        [expr {[dict get [lindex $values 0] ic2_ma] > 0}] [dict keys [amires::mismatch::default_groups $array_text] XQ2*]
} -result {{{let ic2_ma = (@q.x1.xq2_1.qnpn13g2[ic] + @q.x1.xq2_2.qnpn13g2[ic]) * 1e3}} {area_xq2_1 area_xq2_2} 1 {XQ2_1 XQ2_2}}

test mismatch-netlist-unknown {a name in drawn that is no kit device is an error} -body {
    amires::mismatch::netlist $lna_text {XQv XQ9}
} -returnCodes error -result {mismatch: XQ9 is no kit device of the subckt lna}

test mismatch-netlist-all {drawn = all leaves the netlist as it is} -body {
    expr {[amires::mismatch::netlist $lna_text all] eq $lna_text}
} -result 1

test mismatch-netlist-alone {one device alone keeps its line and every other kit device gains mm_ok=0} -body {
    set first_unit [lindex [dict get [amires::mismatch::stage_units $lna_text] 1] 0]
    set names [lmap instance [amires::mismatch::instances $lna_text] {lindex $instance 0}]
    set wrong {}
    set changed 0
    foreach old [split $lna_text \n] new [split [amires::mismatch::netlist $lna_text $first_unit] \n] {
        regexp {^\S*} $old name
        if {$name in $names && $name ne $first_unit} {
            set expected "$old mm_ok=0"
            incr changed
        } else {
            set expected $old
        }
        if {$new ne $expected} {
            lappend wrong $name
        }
    }
    list $wrong [expr {$changed == [llength $names] - 1}]
} -result {{} 1}

# THE RUNNER
test mismatch-run-jobs {the values do not depend on the number of jobs, and come back in the order of the runs} -body {
    set runs {}
    foreach seed {3 1 4} {
        lappend runs [list [file join [mismatch_folder jobs] seed$seed] [amires::mismatch::deck $lna_text $seed]]
    }
    set one [amires::mismatch::run $runs 1]
    set three [amires::mismatch::run $runs 3]
    list [expr {$one eq $three}] [expr {[dict get [lindex $one 0] icc_ma] != [dict get [lindex $one 1] icc_ma]}]
} -result {1 1}

test mismatch-run-failed {a failed run is an error that names its folder} -body {
    set folder [file join [mismatch_folder failed] broken]
    set runs [list [list $folder "* broken\nX1 a b nothing_here\n.control\nop\n.endc\n.end\n"]]
    list [catch {amires::mismatch::run $runs 2} message] [string match "*$folder*" $message]
} -result {1 1}

# ONE DEVICE ALONE AGAINST A FINITE DIFFERENCE
# ic1's variance with the bias's clamp XQv alone, against the slope
# between the two samples of least and largest area times the variance of
# the printed areas. The clamp's VBE sets the master current, so its area
# moves every stage, where a stage's own unit moves it little against its
# sink.
proc agrees {measured predicted} {
    expr {abs($measured / $predicted - 1) <= 0.15}
}

proc predicted_variance {table group} {
    set key area_[string tolower $group]
    set areas {}
    set currents {}
    dict for {seed values} [dict get $table $group] {
        lappend areas [dict get $values $key]
        lappend currents [dict get $values ic1_ma]
    }
    set order [lsort -real -indices $areas]
    set low [lindex $order 0]
    set high [lindex $order end]
    set slope [expr {([lindex $currents $high] - [lindex $currents $low]) / ([lindex $areas $high] - [lindex $areas $low])}]
    return [expr {$slope ** 2 * [amires::mismatch::variance $areas]}]
}

set clamp XQv
set alone_table [amires::mismatch::study $lna_text [dict create $clamp [list $clamp]] {1 2 3 4 5 6 7 8} \
    [mismatch_folder alone]]

test mismatch-alone-slope {ic1's variance with the clamp alone is the finite difference's to 15%} -body {
    set measured [dict get [amires::mismatch::shares $alone_table] ic1_ma groups $clamp variance]
    agrees $measured [predicted_variance $alone_table $clamp]
} -result 1

test mismatch-alone-doubled {the same values with ic1's deviations doubled fall outside 15%} -body {
    set rows [dict get $alone_table $clamp]
    set mean [amires::mismatch::mean [lmap {seed values} $rows {dict get $values ic1_ma}]]
    dict for {seed values} $rows {
        dict set rows $seed ic1_ma [expr {$mean + 2 * ([dict get $values ic1_ma] - $mean)}]
    }
    set planted $alone_table
    dict set planted $clamp $rows
    set measured [dict get [amires::mismatch::shares $planted] ic1_ma groups $clamp variance]
    agrees $measured [predicted_variance $alone_table $clamp]
} -result 0

test mismatch-alone-bound {the bound of 15% holds at 14.9% and fails at 15.1%} -body {
    list [agrees 1.149 1.0] [agrees 1.151 1.0] [agrees 0.851 1.0] [agrees 0.849 1.0]
} -result {1 0 1 0}

# THE WHOLE DRAW AGAINST SIGNOFF
# Rows of the specification and the project on the dc bench's icc_ma
proc icc_rows {} {
    set rows {}
    foreach file {lna.toml lna.limits.toml} {
        foreach block [lrange [split [string map {{[[spec]]} \x01} \
                [amires::tools::read_file [file join $::root signoff $file]]] \x01] 1 end] {
            if {[regexp -line {^name = "([^"]+)"} $block -> name] && [regexp -line {^figure = "dc\.icc_ma"} $block]} {
                lappend rows $name
            }
        }
    }
    return $rows
}

test mismatch-signoff-sample {the whole draw at seed 2 is signoff's dc sample 2 to 1e-6} -body {
    set out [mismatch_folder signoff]
    set saved [pwd]
    cd $::root
    lassign [run_command signoff sim signoff/lna.toml dc --schematic --corner typ --samples 2 -j 2 --out $out] code output
    cd $saved
    set path [file join $out spec values.csv]
    if {![file exists $path]} {
        error "signoff sim wrote no $path (exit $code):\n$output"
    }
    set signoff {}
    foreach line [lrange [split [string trim [amires::tools::read_file $path]] \n] 1 end] {
        lassign [split $line ,] row where value unit
        if {$where eq "typ sample 2" && $row in [icc_rows]} {
            lappend signoff $value
        }
    }
    if {![llength $signoff]} {
        error "signoff sim gave no icc_ma row at typ sample 2 (exit $code):\n$output"
    }
    set whole [amires::mismatch::study $lna_text {} {2} [mismatch_folder whole]]
    set icc [dict get $whole all 2 icc_ma]
    lsort -unique [lmap value $signoff {expr {abs($value / $icc - 1) <= 1e-6}}]
} -result 1

# THE VALUES FILE
test mismatch-values-round-trip {read_values gives back the table that write_values wrote} -body {
    set path [file join [mismatch_folder round] values.csv]
    amires::mismatch::write_values $path $alone_table
    expr {[amires::mismatch::read_values $path] eq $alone_table}
} -result 1

test mismatch-values-missing {a missing values file is an error} -body {
    amires::mismatch::read_values [file join [scratch] mismatch-none.csv]
} -returnCodes error -match glob -result {*mismatch-none.csv is missing}

foreach {name message} {
    empty {*garbled_empty.csv is empty}
    header {*garbled_header.csv line 1: the header must begin with*}
    short {*garbled_short.csv line 9: 8 fields where the header has 9}
    number {*garbled_number.csv line 14: ic1_ma '1O' is not a number}
    duplicate {*garbled_duplicate.csv line 10: group XQ1 at seed 3 appears twice}
    seeds {*garbled_seeds.csv: the seeds of group rest differ from those of the whole draw}
} {
    test mismatch-values-garbled-$name "read_values fails on tests/cases/mismatch_values_garbled_$name.csv" -body {
        amires::mismatch::read_values [mismatch_case garbled_$name]
    } -returnCodes error -match glob -result $message
}

# THE SHARES
set small_table [amires::mismatch::read_values [mismatch_case small]]

proc share_figures {shares key} {
    set figures {}
    dict for {group entry} [dict get $shares $key groups] {
        lappend figures $group [dict get $entry variance] [dict get $entry share]
    }
    return $figures
}

test mismatch-shares-small {the whole draw, the variances and shares of tests/cases/mismatch_values_small.csv} -body {
    set shares [amires::mismatch::shares $small_table]
    set ic1 [dict get $shares ic1_ma]
    list [dict get $ic1 mean] [dict get $ic1 variance] [dict get $ic1 sd] [dict get $ic1 relative] \
        [share_figures $shares ic1_ma] [dict get $ic1 sum] [dict get $shares ic3_ma sum]
} -result {8.0 4.0 2.0 0.25 {XQ1 1.0 0.25 XQ2_1 0.0 0.0 XQ2_2 0.0 0.0 rest 3.0 0.75} 1.0 1.5}

test mismatch-shares-arrays {the units of an array are summed, with their count} -body {
    dict get [amires::mismatch::shares $small_table] ic2_ma arrays
} -result {XQ1 {units 1 variance 0.0 share 0.0} XQ2 {units 2 variance 1.0 share 0.25} rest {units 1 variance 3.0 share 0.75}}

test mismatch-shares-order {the groups' rows and seeds in the other order give the same shares} -body {
    set swapped {}
    foreach group [lreverse [dict keys $small_table]] {
        foreach seed [lreverse [dict keys [dict get $small_table $group]]] {
            dict set swapped $group $seed [dict get $small_table $group $seed]
        }
    }
    set same {}
    foreach key {icc_ma ic1_ma ic2_ma ic3_ma} {
        set a [share_figures [amires::mismatch::shares $small_table] $key]
        set b [share_figures [amires::mismatch::shares $swapped] $key]
        lappend same [expr {[lsort -stride 3 $a] eq [lsort -stride 3 $b]}]
    }
    list [lindex [dict keys $swapped] 0] $same
} -result {rest {1 1 1 1}}

cleanupTests
