# Attempts at the specification's input P1dB stretch row: designs/lna28.tcl
# with the changes of each attempt (Q1 per stage, the stage currents and
# emitters, the stage-3 tank and its degeneration, the output match), each
# sized by amires size in a copy of the project and run through the rf,
# dc, comp and stab benches on the schematic at typ, slow_hot, fast_cold
# and fast_hot. Writes reports/ip1db_attempts.md.
# Run from the project's root: tclsh benches/ip1db_attempts.tcl
# (tclsh benches/ip1db_attempts.tcl NAME runs one attempt alone)
source [file join [file dirname [info script]] study.tcl]

# THE ATTEMPTS
# Each is designs/lna28.tcl with the changes listed, as paths and values;
# the value none takes the key out. F is the record as kept. Before this
# study the record had stage 1 at 3.6 mA, Nx = 8 and Q1 = 2.5, stage 2 at
# 2.5 mA, Nx = 2 and Q1 = 6, and stage 3 at 2.9 mA, Nx = 2, rtank 65 and
# output 0.5, with its Q from the stagger; A is that record with load 2's
# Q1 at 7.
set attempts [dict create \
    A [dict create changes [list {stage1 Q1} 2.5 {stage2 ic} 2.5m {stage3 ic} 2.9m {stage3 nx} 2 {stage3 Q} none]] \
    B [dict create changes [list {stage1 Q1} 2.0 {stage2 ic} 1.6m {stage3 ic} 4.0m]] \
    C [dict create changes [list {stage3 ic} 4.4m]] \
    D [dict create changes [list {stage1 Q1} 2.0 {stage2 nx} 1 {stage3 ic} 4.4m]] \
    E [dict create changes [list {stage1 Q1} 2.0 {stage2 ic} 0.8m {stage2 nx} 1 {stage3 ic} 5.0m]] \
    F [dict create changes {}] \
    G [dict create changes [list {stage1 Q1} 2.0 {stage2 ic} 1.6m {stage3 re} 4 {stage3 output} 0.4]] \
]
set corners {typ slow_hot fast_cold fast_hot}
set benches {rf dc comp stab}

# ONE ATTEMPT
# Sized in its own copy. A sizing that fails is an attempt too, and its
# figures are the error that amires size gave.
proc run_attempt {name changes} {
    global corners benches
    set saved [pwd]
    set result [dict create name $name]
    set sized [sized_copy ip1db-$name $name $changes benches/ip1db_attempts.tcl]
    if {[dict exists $sized error]} {
        cd $saved
        dict set result error [dict get $sized error]
        return $result
    }
    set record [dict get $sized record]
    foreach corner $corners {
        set names [expr {$corner eq "fast_hot" ? {dc comp} : $benches}]
        catch {exec signoff sim signoff/lna.toml {*}$names --corner $corner --samples 0 --schematic -j 1 \
            --out build/signoff/$corner 2>@1} output
        foreach bench $names {
            if {[catch {bench_figures $output $bench $corner} figures]} {
                set figures [dict create error "no figures"]
            }
            dict set result $corner $bench $figures
        }
    }
    cd $saved
    dict set result record $record
    return $result
}

# tclsh benches/ip1db_attempts.tcl report writes the report again from
# the last run's results, which name their run
if {$argv eq "report"} {
    set saved [amires::tools::read_file [file join $root build study ip1db-all.result]]
    source [file join $root benches ip1db_report.tcl]
    write_report [dict get $saved attempts] [dict get $saved commit] [dict get $saved date]
    exit
}

if {[llength $argv] == 1} {
    set name [lindex $argv 0]
    set result [run_attempt $name [dict get $attempts $name changes]]
    amires::tools::write_file [file join $root build study ip1db-$name.result] $result
    exit
}

# THE RUNS
# One child per attempt, all at once, one core each. The run is named
# before the copies are made, from the tree that they copy.
lassign [run_name] commit date
set attempts [run_attempts $attempts ip1db [info script]]
amires::tools::write_file [file join $root build study ip1db-all.result] \
    [dict create commit $commit date $date attempts $attempts]
source [file join $root benches ip1db_report.tcl]
write_report $attempts $commit $date
