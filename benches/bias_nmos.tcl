source [file join [file dirname [info script]] study.tcl]

set started [clock seconds]
set ::env(OMP_NUM_THREADS) 1
set corners {typ slow_hot fast_cold fast_hot}
set samples 60
set search_runs 12
set search_tolerance 0.003
# Rows supply_current and vce_max, and the band of the typical currents
set icc_limit 15.0
set vce_limit 1.4
set current_tolerance 0.01

# THE TREE OF THE PMOS LEGS
# The attempts replace the PMOS legs of the commit given as --base, and
# every copy is made from its files
if {[llength $argv] != 2 || [lindex $argv 0] ne "--base"} {
    puts stderr "usage: tclsh benches/bias_nmos.tcl --base COMMIT"
    exit 1
}
set base [run git rev-parse --short [lindex $argv 1]]
set snapshot [file join $root build study bias_nmos-tree]
file delete -force $snapshot
file mkdir $snapshot
run sh -c "git archive $base | tar -x -C [list $snapshot]"
lassign [run_name] commit date
set blob [string range [run git hash-object [file join $snapshot cells lna.spice]] 0 6]
set netlist [amires::tools::read_file [file join $snapshot cells lna.spice]]
set design [amires::record::text [file join $snapshot designs lna28.tcl]]
set targets {}
foreach n {1 2 3} {
    dict set targets $n [expr {[amires::record::number [dict get $design stage$n ic]] * 1e3}]
}

# The netlist's stage section and bias section
proc netlist_parts {text} {
    set parts [dict create head {} bias {}]
    set part head
    foreach line [split [string trimright $text] \n] {
        if {$line eq "* BIAS"} {
            set part bias
            continue
        }
        if {$line eq ".ends lna"} {
            break
        }
        dict lappend parts $part $line
    }
    return $parts
}

# Each npn13G2 of some lines as name, collector, base, emitter and Nx
proc npn_devices {lines} {
    set devices {}
    foreach line $lines {
        if {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+npn13G2\s+Nx=(\d+)} $line -> name c b e nx]} {
            lappend devices [list $name $c $b $e $nx]
        }
    }
    return $devices
}

# The units of a device, NAME itself or NAME_1 and on
proc units_of {devices name} {
    return [lsearch -all -inline -regexp -index 0 $devices "^${name}(_\\d+)?\$"]
}

proc emitters {devices} {
    set total 0
    foreach device $devices {
        incr total [lindex $device 4]
    }
    return $total
}

set parts [netlist_parts $netlist]
set head [dict get $parts head]
set tree_bias [dict get $parts bias]
set tree_devices [npn_devices [concat $head $tree_bias]]
set reference_units [llength [units_of $tree_devices XQr1]]
set stage_emitters {}
foreach n {1 2 3} {
    dict set stage_emitters $n [emitters [units_of $tree_devices XQ$n]]
}

# Each stage's base feed Rb, as drawn at the base commit
set rb {}
foreach line $tree_bias {
    if {[regexp {^XRb(\d)\s+\S+\s+b\d\s+\S+\s+rppd\s+w=([\d.]+)u\s+l=([\d.]+)u(?:\s+m=(\d+))?} $line -> n w l m]} {
        if {$m eq ""} {
            set m 1
        }
        dict set rb $n [expr {[amires::tank::rppd_ohm [expr {$w * 1e-6}] [expr {$l * 1e-6}]] / $m}]
    }
}
if {[dict size $rb] != 3} {
    error "cells/lna.spice of the snapshot has no XRb1 to XRb3 to take Rb from"
}
regexp {^XLe\s.*\minductance=(\S+)} [lsearch -inline -regexp $head {^XLe\s}] -> le

# DEVICES
# An rppd of r ohm, as parallel units where one is under the kit's least length
proc resistor {name a b r width} {
    for {set units 1} {$units <= 8} {incr units} {
        if {![catch {amires::tank::rppd_length [expr {$r * $units}] $width} length]} {
            set text "$name $a $b VSS rppd w=[amires::netlist::um $width] l=[amires::netlist::um $length]"
            return [expr {$units > 1 ? "$text m=$units" : $text}]
        }
    }
    error "no rppd of [format %.1f $r] ohm at [amires::netlist::um $width] in eight units"
}

proc npn_units {name c b e count} {
    if {$count == 1} {
        return [list "$name $c $b $e VSS npn13G2 Nx=1"]
    }
    return [lmap i [lrange {1 2 3 4 5 6 7 8 9 10 11 12} 0 $count-1] {string cat "${name}_$i $c $b $e VSS npn13G2 Nx=1"}]
}

proc ohms {r} {
    if {$r >= 1e3} {
        return "[format %.3g [expr {$r / 1e3}]] kohm"
    }
    return "[format %.3g $r] ohm"
}

proc three {values} {
    return "[lindex $values 0], [lindex $values 1] and [lindex $values 2]"
}

# Emitter MIM of attempt C, eight cap_cmim of the kit's largest side
set emitter_mim "cap_cmim w=30u l=30u m=8"
set emitter_farad [expr {8 * [amires::tank::cmim_farad 30e-6]}]

# ATTEMPT A
# Each reference node fed from VCC through its own rppd, the reference at
# its stage's current density
proc bias_A {values} {
    global rb reference_units stage_emitters head
    set lines {}
    set feeds {}
    set bases {}
    foreach n {1 2 3} {
        set ratio [expr {double([dict get $stage_emitters $n]) / $reference_units}]
        lappend feeds [ohms [dict get $values rf$n]]
        lappend bases [ohms [expr {$ratio * [dict get $rb $n]}]]
        lappend lines "* Reference of stage $n" \
            [resistor XRf$n VCC x$n [dict get $values rf$n] 2e-6] \
            {*}[npn_units XQr$n x$n br$n VSS $reference_units] \
            [resistor XRn$n x$n br$n [expr {$ratio * [dict get $rb $n]}] 1e-6] \
            "XCx$n x$n VSS cap_cmim w=19.95u l=19.95u" \
            [resistor XRb$n x$n b$n [dict get $rb $n] 1e-6]
    }
    set rows [list \
        [list XRf1 to XRf3 rppd "VCC to x1 to x3" "2 um wide, [three $feeds]" "reference feed, set by the search"] \
        [list XQr1 to XQr3 npn13G2 "x, br, VSS" [expr {$reference_units == 1 ? "Nx = 1" : "Nx = 1, $reference_units units"}] "stage reference, diode-connected"] \
        [list XRn1 to XRn3 rppd "x to br" "1 um wide, [three $bases]" "N x Rb in the reference's base lead"] \
        [list XCx1 to XCx3 cap_cmim "x to VSS" "19.95 um, 600 fF" "reference node decoupling"] \
        [list XRb1 to XRb3 rppd "x to b" "1 um wide, [three [lmap n {1 2 3} {ohms [dict get $rb $n]}]]" "base feed, as at $::base"]]
    return [dict create head $head bias $lines rows $rows extra [reference_currents $reference_units]]
}

proc reference_currents {units} {
    set extra {}
    foreach n {1 2 3} {
        set terms [lmap device [npn_units XQr$n - - - $units] {
            string cat "@q.x1.[string tolower [lindex $device 0]].qnpn13g2\[ic\]"
        }]
        lappend extra iref${n}_ua "([join $terms { + }]) * 1e6"
    }
    return $extra
}

# ATTEMPT B
# NMOS core, each reference held to the core's drop by an NMOS pair and an
# npn13G2 shunt
set B_design {core 15e-6 reference 100e-6 units 2 drop_rk 30e3 master_r 65e3 feed 1.7e3 load 45e3 shunt_re 1e3}

proc bias_B {values} {
    global rb targets head B_design
    dict with B_design {}
    set rc [expr {$drop_rk * $core / $reference}]
    set lines [list "* Core" \
        [resistor XRm VCC g $master_r 0.5e-6] \
        "XMm g g VSS VSS sg13_lv_nmos w=40u l=4u" \
        "XMo k0 g so VSS sg13_lv_nmos w=40u l=4u m=8" \
        [resistor XRo so VSS [dict get $values ro] 1e-6] \
        [resistor XRk VCC k0 $drop_rk 1e-6]]
    set emitters {}
    set bases {}
    foreach n {1 2 3} {
        set ratio [expr {[dict get $targets $n] * 1e-3 / $reference}]
        lappend emitters [ohms [dict get $values re$n]]
        lappend bases [ohms [expr {$ratio * [dict get $rb $n]}]]
        lappend lines "* Reference of stage $n" \
            [resistor XRf$n VCC x$n $feed 1e-6] \
            {*}[npn_units XQr$n k$n br$n er$n $units] \
            [resistor XRe$n er$n VSS [dict get $values re$n] 4e-6] \
            [resistor XRn$n x$n br$n [expr {$ratio * [dict get $rb $n]}] 1e-6] \
            [resistor XRc$n VCC k$n $rc 1e-6] \
            "XMa$n o$n k$n t$n VSS sg13_lv_nmos w=10u l=1u" \
            "XMb$n VCC k0 t$n VSS sg13_lv_nmos w=10u l=1u" \
            "XMt$n t$n g VSS VSS sg13_lv_nmos w=40u l=4u" \
            [resistor XRd$n VCC o$n $load 0.5e-6] \
            "XQs$n x$n o$n u$n VSS npn13G2 Nx=1" \
            [resistor XRu$n u$n VSS $shunt_re 1e-6] \
            "XCo$n o$n VSS cap_cmim w=30u l=30u m=3" \
            "XCx$n x$n VSS cap_cmim w=19.95u l=19.95u" \
            [resistor XRb$n x$n b$n [dict get $rb $n] 1e-6]
    }
    set rows [list \
        [list XRm rppd "VCC to g" "0.5 um wide, [ohms $master_r]" "feeds the core's diode"] \
        [list XMm sg13_lv_nmos "g, g, VSS" "40/4 um" "core diode"] \
        [list XMo sg13_lv_nmos "k0, g, so" "40/4 um, m = 8" "core output"] \
        [list XRo rppd "so to VSS" "1 um wide, [ohms [dict get $values ro]]" "core source rppd, set by the search for 0.45 V across XRk"] \
        [list XRk rppd "VCC to k0" "1 um wide, [ohms $drop_rk]" "turns the core current into the drop k0 below VCC"] \
        [list XRf1 to XRf3 rppd "VCC to x" "1 um wide, [ohms $feed]" "reference node feed"] \
        [list XQr1 to XQr3 npn13G2 "k, br, er" "Nx = 1, $units units" "stage reference"] \
        [list XRe1 to XRe3 rppd "er to VSS" "4 um wide, [three $emitters]" "reference emitter, set by the search"] \
        [list XRn1 to XRn3 rppd "x to br" "1 um wide, [three $bases]" "N x Rb in the reference's base lead"] \
        [list XRc1 to XRc3 rppd "VCC to k" "1 um wide, [ohms $rc]" "the reference's drop, XRk x [format %g [expr {$core * 1e6}]] uA / [format %g [expr {$reference * 1e6}]] uA"] \
        [list XMa, XMb sg13_lv_nmos "o or VCC, k or k0, t" "10/1 um" "error pair"] \
        [list XMt sg13_lv_nmos "t, g, VSS" "40/4 um" "pair tail, a copy of XMm"] \
        [list XRd rppd "VCC to o" "0.5 um wide, [ohms $load]" "pair load"] \
        [list XQs, XRu "npn13G2, rppd" "x, o, u and u to VSS" "Nx = 1, [ohms $shunt_re]" "shunt at the reference node"] \
        [list XCo cap_cmim "o to VSS" "30 um, m = 3, 4.1 pF" "dominant pole of each loop"] \
        [list XCx cap_cmim "x to VSS" "19.95 um, 600 fF" "reference node decoupling"] \
        [list XRb1 to XRb3 rppd "x to b" "1 um wide, [three [lmap n {1 2 3} {ohms [dict get $rb $n]}]]" "base feed, as at $::base"]]
    set extra [concat [reference_currents $units] {drop_v "v(vcc) - v(x1.k0)" tail_v "v(x1.t1)"}]
    return [dict create head $head bias $lines rows $rows extra $extra]
}

# ATTEMPT C
# Each stage's emitter current forced by an NMOS sink, a Widlar copy of a
# master diode, and each emitter bypassed by a MIM
set C_design {clamp 4e3 master_r 9e3 sinks {1 18 2 6 3 21}}

proc bias_C {values} {
    global rb head emitter_mim C_design
    dict with C_design {}
    set stage {}
    foreach line $head {
        regsub {^(XLe\s+e1\s+)VSS\M} $line {\1le1} line
        regsub {^(XQ2(?:_\d+)?\s+c2\s+b2\s+)VSS\M} $line {\1e2} line
        regsub {^(XQ3(?:_\d+)?\s+c3\s+b3\s+)VSS\M} $line {\1e3} line
        lappend stage $line
    }
    set lines [list "* Master, fed from one VBE above VSS" \
        [resistor XRv VCC d $clamp 1e-6] \
        "XQv d d VSS VSS npn13G2 Nx=1" \
        [resistor XRm d g $master_r 1e-6] \
        "XMm g g VSS VSS sg13_lv_nmos w=20u l=1u"]
    set sources {}
    foreach n {1 2 3} emitter {le1 e2 e3} {
        lappend sources [ohms [dict get $values rs$n]]
        lappend lines "* Emitter of stage $n" \
            "XMe$n $emitter g se$n VSS sg13_lv_nmos w=100u l=1u m=[dict get $sinks $n]" \
            [resistor XRs$n se$n VSS [dict get $values rs$n] 40e-6] \
            "XCe$n $emitter VSS $emitter_mim" \
            [resistor XRb$n VCC b$n [dict get $rb $n] 1e-6]
    }
    set rows [list \
        [list XRv rppd "VCC to d" "1 um wide, [ohms $clamp]" "feeds the clamp"] \
        [list XQv npn13G2 "d, d, VSS" "Nx = 1" "holds d one VBE above VSS"] \
        [list XRm rppd "d to g" "1 um wide, [ohms $master_r]" "sets the master current"] \
        [list XMm sg13_lv_nmos "g, g, VSS" "20/1 um" "master diode"] \
        [list XMe1 to XMe3 sg13_lv_nmos "le1, e2, e3, g, se" "100/1 um, m = [three [dict values $sinks]]" "emitter sinks"] \
        [list XRs1 to XRs3 rppd "se to VSS" "40 um wide, [three $sources]" "sink source rppd, set by the search"] \
        [list XCe1 to XCe3 cap_cmim "le1, e2, e3 to VSS" "30 um, m = 8, 10.8 pF" "emitter bypass"] \
        [list XRb1 to XRb3 rppd "VCC to b" "1 um wide, [three [lmap n {1 2 3} {ohms [dict get $rb $n]}]]" "base feed, the Rb of $::base"]]
    set devices [npn_devices $stage]
    set extra {}
    foreach n {1 2 3} emitter {le1 e2 e3} {
        set units [units_of $devices XQ$n]
        lappend extra vce${n}_v "v(x1.c$n) - v(x1.[lindex $units 0 3])" \
            vds${n}_v "v(x1.$emitter) - v(x1.se$n)" \
            gm${n}_ms "([join [lmap unit $units {string cat "@q.x1.[string tolower [lindex $unit 0]].qnpn13g2\[gm\]"}] { + }]) * 1e3" \
            cpi${n}_ff "([join [lmap unit $units {string cat "@q.x1.[string tolower [lindex $unit 0]].qnpn13g2\[cbe\]"}] { + }]) * 1e15"
    }
    return [dict create head $stage bias $lines rows $rows extra $extra]
}

# THE BENCHES OF A COPY
# The same figures as benches/dc.sp and benches/startup.sp, over all
# npn13G2 of the copy's netlist and each stage's units
proc node {name} {
    switch -- [string toupper $name] {
        VSS {return v(vss)}
        VCC {return v(vcc)}
    }
    return v(x1.[string tolower $name])
}

proc stage_terms {devices n} {
    return [lmap unit [units_of $devices XQ$n] {string cat "@q.x1.[string tolower [lindex $unit 0]].qnpn13g2\[ic\]"}]
}

proc dc_deck {devices extra} {
    lappend lines "* LNA operating point: supply current, largest VCE and each stage's current" \
        ".include benches/supply.inc" "X1 rfin rfout vcc vss lna" "Vsupply vcc_board 0 dc {vdd}" \
        "Rsource rfin vss 50" "Rload rfout vss 50" "" ".control" "op" "let icc_ma = -i(Vsupply) * 1e3"
    foreach n {1 2 3} {
        lappend lines "let ic${n}_ma = ([join [stage_terms $devices $n] { + }]) * 1e3"
    }
    lappend lines "" "* Every npn13G2 of the cell" "let vce = vector([llength $devices])"
    set i 0
    foreach device $devices {
        lassign $device name c b e
        lappend lines "let vce\[$i\] = [node $c] - [node $e]"
        incr i
    }
    lappend lines "let vce_max_v = vecmax(vce)" "print icc_ma vce_max_v ic1_ma ic2_ma ic3_ma"
    foreach n {1 2 3} {
        lappend lines "let vcb${n}_v = v(x1.c$n) - v(x1.b$n)" "print vcb${n}_v"
    }
    foreach {name expression} $extra {
        lappend lines "let $name = $expression" "print $name"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc startup_deck {devices} {
    lappend lines "* LNA start-up: VCC ramps from 0 in 1 us; settled is 1 when the supply" \
        "* current and each stage's current 5 us later lie within 5% of the" "* operating point" \
        ".include benches/supply.inc" "X1 rfin rfout vcc vss lna" "Vsupply vcc_board 0 dc {vdd} pwl(0 0 1u {vdd})" \
        "Rsource rfin vss 50" "Rload rfout vss 50" "" ".control" "op"
    set saved {}
    foreach n {1 2 3} {
        lappend lines "let ic$n = [join [stage_terms $devices $n] { + }]"
        lappend saved {*}[stage_terms $devices $n]
    }
    lappend lines {set icc_op = "$&i(vsupply)"} {set ic1_op = "$&ic1"} {set ic2_op = "$&ic2"} {set ic3_op = "$&ic3"} \
        "" "save i(vsupply) [join $saved]" "tran 2n 6u"
    foreach n {1 2 3} {
        lappend lines "let ic$n = [join [stage_terms $devices $n] { + }]"
    }
    lappend lines "meas tran icc_end find i(vsupply) at=6u" \
        "meas tran ic1_end find ic1 at=6u" "meas tran ic2_end find ic2 at=6u" "meas tran ic3_end find ic3 at=6u" \
        "meas tran icc_high max i(vsupply) from=5u to=6u" "meas tran icc_low min i(vsupply) from=5u to=6u" "" \
        {let within_icc = abs(icc_end / $icc_op - 1) <= 0.05} \
        {let within1 = abs(ic1_end / $ic1_op - 1) <= 0.05} \
        {let within2 = abs(ic2_end / $ic2_op - 1) <= 0.05} \
        {let within3 = abs(ic3_end / $ic3_op - 1) <= 0.05} \
        "let settled = within_icc * within1 * within2 * within3" \
        {let icc_op_ma = -$icc_op * 1e3} "let icc_end_ma = -icc_end * 1e3" \
        "let icc_swing_ua = (icc_high - icc_low) * 1e6" \
        "print settled icc_op_ma icc_end_ma icc_swing_ua" ".endc" ".end"
    return "[join $lines \n]\n"
}

# The copy's netlist and benches for one set of values
proc write_attempt {folder circuit} {
    set cell [list {*}[dict get $circuit head] "* BIAS" {*}[dict get $circuit bias] ".ends lna"]
    amires::tools::write_file [file join $folder cells lna.spice] "[join $cell \n]\n"
    set devices [npn_devices $cell]
    amires::tools::write_file [file join $folder benches dc.sp] [dc_deck $devices [dict get $circuit extra]]
    amires::tools::write_file [file join $folder benches startup.sp] [startup_deck $devices]
    return [llength $devices]
}

# SIGNOFF SIM
# It exits non-zero when a row is missed, which an attempt may do, so its
# output is read whatever it returns
proc signoff_sim {folder args} {
    set saved [pwd]
    cd $folder
    catch {exec signoff sim signoff/lna.toml {*}$args --schematic 2>@1} output
    cd $saved
    return $output
}

proc corner_figures {output bench corners} {
    set figures {}
    foreach corner $corners {
        dict set figures $corner [bench_figures $output $bench $corner]
    }
    return $figures
}

# Each sample's figures, from the run logs that signoff sim leaves
proc sample_figures {folder bench count} {
    set logs [glob -nocomplain [file join $folder build signoff * spec $bench typ_sample_* run.log]]
    if {[llength $logs] != $count} {
        error "$folder holds [llength $logs] run logs of $bench samples where $count were run"
    }
    set figures {}
    foreach log $logs {
        set values {}
        foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [amires::tools::read_file $log]] {
            dict set values $name $value
        }
        lappend figures $values
    }
    return $figures
}

# Mean, standard deviation (n - 1), least and greatest of one figure
proc statistics {figures name} {
    set values [lmap sample $figures {dict get $sample $name}]
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $n}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [dict create mean $mean sigma [expr {sqrt($sum / ($n - 1))}] \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values]]
}

# SEARCH AT TYP
# A secant on the logarithm of each figure against the logarithm of its
# rppd, all of them moved in each run, for at most search_runs runs. slope
# is the first guess of d ln(figure) / d ln(r). Quantised lengths can
# leave it circling, so the best run is kept.
proc search {folder builder values specs} {
    global search_runs search_tolerance
    set history {}
    set best {}
    for {set run 1} {$run <= $search_runs} {incr run} {
        write_attempt $folder [$builder $values]
        set figures [bench_figures [signoff_sim $folder dc --corner typ --samples 0] dc typ]
        set worst 0.0
        set next $values
        foreach spec $specs {
            lassign $spec key name target slope
            set miss [expr {log([dict get $figures $name] / $target)}]
            set worst [expr {max($worst, abs($miss))}]
            set r [dict get $values $key]
            if {[dict exists $history $key]} {
                lassign [dict get $history $key] r0 miss0
                set step [expr {log($r / $r0)}]
                if {abs($step) > 1e-9 && ($miss - $miss0) / $step * $slope > 0} {
                    set slope [expr {($miss - $miss0) / $step}]
                }
            }
            dict set history $key [list $r $miss]
            dict set next $key [expr {$r * exp(max(-0.7, min(0.7, -$miss / $slope)))}]
        }
        if {$best eq "" || $worst < [dict get $best worst]} {
            set best [dict create values $values worst $worst runs $run]
        }
        if {$worst <= $search_tolerance} {
            break
        }
        set values $next
    }
    dict set best total [expr {min($run, $search_runs)}]
    return $best
}

# RUNNING ONE CIRCUIT
# dc and startup at the corners, dc over the samples at typ
proc run_circuit {folder circuit} {
    global corners samples
    set count [write_attempt $folder $circuit]
    set output [signoff_sim $folder dc --samples $samples]
    set result [dict create npn $count]
    dict set result dc [corner_figures $output dc $corners]
    set spread {}
    set drawn [sample_figures $folder dc $samples]
    foreach name {icc_ma ic1_ma ic2_ma ic3_ma} {
        dict set spread $name [statistics $drawn $name]
    }
    dict set result spread $spread
    dict set result startup [corner_figures [signoff_sim $folder startup] startup $corners]
    return $result
}

# The rf bench at the corners of its rows and over the samples at typ,
# the stab bench, which kicks the LNA from its operating point, and the
# comp bench at typ for the stretch row ip1db
proc run_rf {folder} {
    global samples
    set rf [corner_figures [signoff_sim $folder rf --corner typ,slow_hot,fast_cold --samples 0] rf \
        {typ slow_hot fast_cold}]
    set output [signoff_sim $folder rf --corner typ --samples $samples]
    set rows {}
    foreach {-> row verdict worst unit} [regexp -all -inline -line {^row (\w+)_mc60, ([^:]+): (\S+)( dB| GHz)?} $output] {
        dict set rows $row [list $verdict $worst [string trim $unit]]
    }
    set stab [corner_figures [signoff_sim $folder stab --corner typ,slow_hot,fast_cold --samples 0] stab \
        {typ slow_hot fast_cold}]
    set comp [bench_figures [signoff_sim $folder comp --corner typ --samples 0] comp typ]
    return [dict create corners $rf rows $rows stab $stab comp $comp]
}

# THE CIRCUITS
set circuits {}

# PMOS legs of the base commit, unchanged
set folder [file join $root build study bias_nmos-pmos]
file delete -force $folder
file copy $snapshot $folder
dict set circuits pmos [dict create label "PMOS legs ($base)" short "the PMOS legs" verbs {meet miss} folder $folder \
    circuit [dict create head $head bias $tree_bias rows {} extra [reference_currents $reference_units]]]

# Starting values of each search
set values_A {}
set values_B {ro 8e3}
set values_C {}
set specs_A {}
set specs_B {{ro drop_v 0.45 -0.8}}
set specs_C {}
foreach n {1 2 3} {
    set ic [expr {[dict get $targets $n] * 1e-3}]
    set reference [expr {$ic * $reference_units / [dict get $stage_emitters $n]}]
    dict set values_A rf$n [expr {0.35 / $reference}]
    dict set values_B re$n [expr {0.05 / [dict get $B_design reference]}]
    dict set values_C rs$n [expr {0.045 / $ic}]
    lappend specs_A [list rf$n ic${n}_ma [dict get $targets $n] -1.0]
    lappend specs_B [list re$n ic${n}_ma [dict get $targets $n] 1.5]
    lappend specs_C [list rs$n ic${n}_ma [dict get $targets $n] -1.0]
}

foreach name {A B C} label {"A, references fed by rppd" "B, NMOS core with regulated references" \
        "C, NMOS sinks in the emitters"} {
    set folder [file join $root build study bias_nmos-$name]
    file delete -force $folder
    file copy $snapshot $folder
    set found [search $folder bias_$name [set values_$name] [set specs_$name]]
    puts "attempt $name: search at typ in [dict get $found runs] of [dict get $found total] runs,\
        worst miss [format %.2f%% [expr {100 * [dict get $found worst]}]]"
    dict set circuits $name [dict create label $label short $name verbs {meets misses} folder $folder search $found \
        circuit [bias_$name [dict get $found values]]]
}

# THE RUNS
# One circuit at a time, because signoff sim takes all cores
dict for {name entry} $circuits {
    set result [run_circuit [dict get $entry folder] [dict get $entry circuit]]
    dict set circuits $name result $result
    puts "[dict get $entry label]: dc, startup and $samples samples run"
}

# Verdict of each circuit against the rows and the PMOS legs' spread
proc verdict {result reference} {
    global corners icc_limit vce_limit targets current_tolerance
    set rows [dict create supply_current {} vce_max {} startup {} currents {} spread {}]
    foreach corner $corners {
        set dc [dict get $result dc $corner]
        if {[dict get $dc icc_ma] > $icc_limit} {
            dict lappend rows supply_current "$corner ([format %.2f [dict get $dc icc_ma]] mA)"
        }
        if {[dict get $dc vce_max_v] > $vce_limit} {
            dict lappend rows vce_max "$corner ([format %.3f [dict get $dc vce_max_v]] V)"
        }
        if {[dict get $result startup $corner settled] != 1} {
            dict lappend rows startup $corner
        }
    }
    foreach n {1 2 3} {
        set ic [dict get $result dc typ ic${n}_ma]
        if {abs($ic / [dict get $targets $n] - 1) > $current_tolerance} {
            dict lappend rows currents "stage $n ([format %.3f $ic] mA)"
        }
    }
    if {[dict get $result spread icc_ma greatest] > $icc_limit} {
        dict lappend rows supply_current "a sample at typ ([format %.2f [dict get $result spread icc_ma greatest]] mA)"
    }
    if {$reference ne ""} {
        foreach name {ic1_ma ic2_ma ic3_ma icc_ma} label {"stage 1" "stage 2" "stage 3" Icc} {
            if {[spread_of $result $name] > [spread_of $reference $name]} {
                dict lappend rows spread $label
            }
        }
    }
    return $rows
}

proc spread_of {result name} {
    set statistics [dict get $result spread $name]
    return [expr {[dict get $statistics sigma] / [dict get $statistics mean]}]
}

proc qualifies {rows} {
    foreach key {supply_current vce_max startup spread} {
        if {[llength [dict get $rows $key]]} {
            return 0
        }
    }
    return 1
}

set reference [dict get $circuits pmos result]
dict for {name entry} $circuits {
    set rows [verdict [dict get $entry result] [expr {$name eq "pmos" ? "" : $reference}]]
    dict set circuits $name rows $rows
    if {$name eq "pmos" || [qualifies $rows]} {
        dict set circuits $name rf [run_rf [dict get $entry folder]]
        puts "[dict get $entry label]: rf, stab and comp run"
    }
}

# THE REPORT
proc milliamps {value} {
    return [format %.2f $value]
}

proc percent {value} {
    return [format %.1f%% [expr {100 * $value}]]
}

proc device_table {rows} {
    set lines [list "| device | type | nodes | size | role |" "|---|---|---|---|---|"]
    foreach row $rows {
        lappend lines "| [join [lrange $row 0 end-4]] | [join [lrange $row end-3 end] { | }] |"
    }
    return $lines
}

proc listed {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# RF rows at the corners of the rf and stab benches, as missed items
proc rf_missed {rf} {
    set limits {s21_peak_db {>= 20} band_low_ghz {<= 26.5} band_high_ghz {>= 32.5} ripple_db {<= 4}
        nf_28g_db {<= 5.5} s11_max_db {<= -10} mu_min {>= 1}}
    set missed {}
    dict for {corner figures} [dict get $rf corners] {
        dict for {name limit} $limits {
            if {![expr "[dict get $figures $name] $limit"]} {
                lappend missed "$name at $corner"
            }
        }
    }
    dict for {corner figures} [dict get $rf stab] {
        if {[dict get $figures kicks_decay] != 1 || [dict get $figures mu_nominal] < 1} {
            lappend missed "stability_nominal at $corner"
        }
    }
    dict for {row entry} [dict get $rf rows] {
        if {[string match missed* [lindex $entry 0]]} {
            lappend missed "${row}_mc60"
        }
    }
    return $missed
}

proc largest_spread {result} {
    return [tcl::mathfunc::max {*}[lmap name {ic1_ma ic2_ma ic3_ma} {spread_of $result $name}]]
}

set minutes [expr {max(1, round(([clock seconds] - $started) / 60.0))}]
set units_text [expr {$reference_units == 1 ? "one unit" : "$reference_units units"}]
set lines [list "# NMOS-mirror bias of the LNA" "" \
    "Generated by `tclsh benches/bias_nmos.tcl --base $base` on $date, at commit $commit, on the netlist of\
    commit $base (its cells/lna.spice, git blob $blob)." "" \
    "The specification names a bias of rppd references and sg13_lv_nmos mirrors. At $base each stage's\
    reference is fed from a PMOS leg of a PTAT core instead. Here three biases built from\
    sg13_lv_nmos mirrors and rppd take the place of the section after `* BIAS` in copies of that netlist\
    (build/study/bias_nmos-A to -C), with the stage devices' lines kept. Each is tuned at typ by a search by count,\
    at most $search_runs dc runs that move one rppd per stage (and B's core rppd), until every stage lies within\
    [expr {100 * $search_tolerance}]% of the design record's current\
    ([three [lmap n {1 2 3} {format %.3g [dict get $targets $n]}]] mA). The dc and startup benches then run\
    through `signoff sim --schematic` at typ, slow_hot, fast_cold and fast_hot, and the dc bench over $samples\
    mismatch samples at typ (seeds 1 to $samples). The PMOS legs of $base run the same benches in\
    the same run and give the reference row." "" \
    "The benches of each copy are written from its netlist. They print icc_ma, vce_max_v over all npn13G2 of the\
    copy, ic1_ma to ic3_ma as sums over each stage's units and settled, with the meaning of benches/dc.sp and\
    benches/startup.sp. The spread is one standard deviation over the mean of the $samples samples. The whole run\
    took about $minutes minutes." ""]

# The attempts
lappend lines "## Attempt A, references fed by rppd" "" \
    "Each stage's reference node x is fed from VCC through its own rppd XRf into a diode-connected reference\
    npn13G2 XQr ($units_text of one emitter, as at $::base), whose base hangs from x through N x Rb, and the\
    stage's base is fed from x through Rb as at $::base. This is the plan read literally. An sg13_lv_nmos mirror\
    only sinks current, and the reference sits one VBE above VSS, so there is nothing in it for an NMOS mirror to\
    feed, and A has no core. The reference current is (VCC - Vx) / Rf, which follows VCC and rises as Vx falls with\
    temperature. An emitter rppd in the reference would multiply that swing by 1 + Iref Re / Vt, so A runs each\
    reference at its stage's current density, with N the stage's emitters over the reference's. The search sets\
    each XRf." "" \
    {*}[device_table [dict get $circuits A circuit rows]] ""

set B_dc [dict get $circuits B result dc]
lappend lines "## Attempt B, NMOS core with regulated references" "" \
    "The core is the constant-gm cell, an NMOS pair with a source rppd (XMm and XMo with XRo), whose top PMOS mirror\
    gives way to the rppd XRm that feeds the diode XMm from VCC. The core current drops across XRk, and the search\
    sets XRo for a drop of 0.45 V at typ. An NMOS cannot source that current into a reference, so it reaches the\
    references as a voltage. Each reference npn13G2 XQr has its collector k on its own rppd XRc from VCC, so that k\
    sits at the core's k0 when the reference carries its share of\
    [format %g [expr {[dict get $B_design reference] * 1e6}]] uA. An NMOS pair (XMa and XMb with the tail XMt) compares k\
    with k0 and drives an npn13G2 shunt XQs at the reference node x, which XRf feeds from VCC with more than the\
    reference needs at 1.08 V. The reference's emitter rppd XRe sets its stage's current as at $::base, and the\
    search sets each XRe. Each reference is drawn as [dict get $B_design units] units of one emitter, because the kit\
    draws each instance's area with 10% whatever its Nx." "" \
    "The shunt is an npn13G2 rather than an NMOS. The pair's output cannot fall below its tail node, which sits at\
    [format %.2f [dict get $B_dc fast_cold tail_v]] V at fast_cold, and an NMOS shunt held there would keep x down\
    with the reference off. XRu takes the shunt's transconductance down to about 1 mS, so that each loop crosses\
    unity well below the pole of the reference node, and XCo sets the dominant pole. The core's rppd feed cannot\
    leave it without current, so B needs no start-up." "" \
    "The core devices run in moderate inversion, where the NMOS pair's current is not PTAT. The drop across XRk is\
    [listed [lmap corner $corners {format "%.3f V at %s" [dict get $B_dc $corner drop_v] $corner}]], and stage 1's\
    reference carries [listed [lmap corner $corners {format "%.0f uA at %s" [dict get $B_dc $corner iref1_ua] $corner}]].\
    Iref Re / Vt therefore grows in the cold, and B's stage currents rise at fast_cold where the PTAT core of $base\
    holds them." "" \
    {*}[device_table [dict get $circuits B circuit rows]] ""

lappend lines "## Attempt C, NMOS sinks in the emitters" "" \
    "Each stage's emitter current is forced by an sg13_lv_nmos sink XMe, a Widlar copy of the master diode XMm with\
    its own source rppd XRs, and each emitter is bypassed to VSS by a MIM XCe of\
    [format %.1f [expr {$emitter_farad * 1e12}]] pF. Stage 1's sink is in series below Le, whose second terminal is\
    the node le1, and stages 2 and 3 have the emitter nodes e2 and e3. Each base is fed from VCC through its\
    stage's Rb. The npn13G2 area mismatch no longer sets a stage's current, only the mismatch of the NMOS devices and\
    the rppd does. The search sets each XRs." "" \
    "The master current must be sourced from VCC, and of the devices allowed only an rppd can do that. XRm feeds it\
    from the node d, which the diode-connected npn13G2 XQv holds one VBE above VSS, so the master current\
    (VBE - VGS) / Rm follows VCC only through the logarithm of XQv's current. The rppd feeds leave no state without\
    current, so C needs no start-up." "" \
    {*}[device_table [dict get $circuits C circuit rows]] ""

# Figures at the corners
lappend lines "## Figures at the corners" "" \
    "| bias | corner | Icc | stage 1 | stage 2 | stage 3 | largest VCE | settled |" "|---|---|---|---|---|---|---|---|"
set swing 0.0
dict for {name entry} $circuits {
    foreach corner $corners {
        set dc [dict get $entry result dc $corner]
        set swing [expr {max($swing, [dict get $entry result startup $corner icc_swing_ua])}]
        lappend lines "| [dict get $entry label] | $corner | [milliamps [dict get $dc icc_ma]] mA | [milliamps [dict get $dc ic1_ma]] mA |\
            [milliamps [dict get $dc ic2_ma]] mA | [milliamps [dict get $dc ic3_ma]] mA | [format %.3f [dict get $dc vce_max_v]] V |\
            [format %g [dict get $entry result startup $corner settled]] |"
    }
}
lappend lines "" "The rows are supply_current (at most [format %g $icc_limit] mA), vce_max (at most $vce_limit V) and\
    startup (settled = 1), at every corner. In the last microsecond of each start-up run the supply current\
    [expr {$swing == 0 ? "holds its value to the printed digits" : "swings by [format %.2g $swing] uA at most"}],\
    so no bias loop is left ringing." ""

# Spread over the samples
lappend lines "## Spread over $samples samples at typ" "" \
    "| bias | stage 1 | stage 2 | stage 3 | Icc | Icc from | Icc to |" "|---|---|---|---|---|---|---|"
dict for {name entry} $circuits {
    set result [dict get $entry result]
    lappend lines "| [dict get $entry label] | [percent [spread_of $result ic1_ma]] | [percent [spread_of $result ic2_ma]] |\
        [percent [spread_of $result ic3_ma]] | [percent [spread_of $result icc_ma]] |\
        [milliamps [dict get $result spread icc_ma least]] mA | [milliamps [dict get $result spread icc_ma greatest]] mA |"
}
lappend lines "" "In A and B each stage's current still rests on the area of its own npn13G2 units against its\
    reference's, which no bias in front of the reference can change. In C it rests on the sinks." ""

# Attempt C at its emitters
set omega [expr {2 * acos(-1) * 28e9}]
lappend lines "## Attempt C at its emitters" "" \
    "The sinks take their headroom from VCE. The table gives each stage's VCE and its sink's drain-source voltage." "" \
    "| corner | VCE 1 | VCE 2 | VCE 3 | sink 1 | sink 2 | sink 3 |" "|---|---|---|---|---|---|---|"
foreach corner $corners {
    set dc [dict get $circuits C result dc $corner]
    lappend lines "| $corner | [join [lmap key {vce1_v vce2_v vce3_v vds1_v vds2_v vds3_v} {format "%.3f V" [dict get $dc $key]}] { | }] |"
}
set typ [dict get $circuits C result dc typ]
set negative {}
foreach n {2 3} {
    lappend negative [format %.1f [expr {-[dict get $typ gm${n}_ms] * 1e-3 / \
        ($omega ** 2 * $emitter_farad * [dict get $typ cpi${n}_ff] * 1e-15)}]]
}
set series [expr {1e12 / ($omega ** 2 * $emitter_farad)}]
set slow [dict get $circuits C result dc slow_hot]
lappend lines "" \
    "At slow_hot stage 3's sink is left [format %.0f [expr {[dict get $slow vds3_v] * 1e3}]] mV, the least of any\
    sink, and stage 3 runs at [milliamps [dict get $slow ic3_ma]] mA there. The bases sit about Ib Rb below VCC, so the\
    collector junctions are reversed by [three [lmap n {1 2 3} {format "%.0f" [expr {[dict get $typ vcb${n}_v] * 1e3}]}]] mV\
    at typ, where the PMOS legs reverse them by\
    [three [lmap n {1 2 3} {format "%.0f" [expr {[dict get $reference dc typ vcb${n}_v] * 1e3}]}]] mV." "" \
    "At 28 GHz a capacitive emitter gives the base a negative resistance of about -gm / (w^2 C Cpi). With gm and\
    Cpi (the model's cbe) of each stage at typ from the dc bench and C = [format %.1f [expr {$emitter_farad * 1e12}]] pF,\
    this is [lindex $negative 0] ohm at stage 2 and [lindex $negative 1] ohm at stage 3. In stage 1 the MIM lies in\
    series with Le and takes 1 / (w^2 C) = [format %.1f $series] pH off its [string map {p " pH"} $le]." ""

# RF
set rf_names [lmap name [dict keys $circuits] {expr {[dict exists $circuits $name rf] ? $name : [continue]}}]
lappend lines "## RF figures" "" \
    "The rf, stab and comp benches run on the PMOS legs and on each attempt that meets all dc and startup rows\
    with no more spread than the PMOS legs." "" \
    "| bias | corner | peak S21 | band | ripple | NF | largest S11 | least mu |" "|---|---|---|---|---|---|---|---|"
foreach name $rf_names {
    foreach corner {typ slow_hot fast_cold} {
        set rf [dict get $circuits $name rf corners $corner]
        lappend lines "| [dict get $circuits $name label] | $corner | [format %.2f [dict get $rf s21_peak_db]] dB |\
            [format %.2f [dict get $rf band_low_ghz]] to [format %.2f [dict get $rf band_high_ghz]] GHz |\
            [format %.2f [dict get $rf ripple_db]] dB | [format %.2f [dict get $rf nf_28g_db]] dB |\
            [format %.2f [dict get $rf s11_max_db]] dB | [format %.4f [dict get $rf mu_min]] |"
    }
}
lappend lines "" "| bias | corner | kicks decay | mu_nominal | largest late over early swing |" "|---|---|---|---|---|"
foreach name $rf_names {
    dict for {corner stab} [dict get $circuits $name rf stab] {
        lappend lines "| [dict get $circuits $name label] | $corner | [format %g [dict get $stab kicks_decay]] |\
            [format %.4f [dict get $stab mu_nominal]] | [format %.2g [dict get $stab kick_ratio_max]] |"
    }
}
lappend lines "" "Over the $samples samples at typ:" ""
foreach name $rf_names {
    set rows [dict get $circuits $name rf rows]
    set missed [lmap row [dict keys $rows] {expr {[string match missed* [lindex [dict get $rows $row] 0]] ? $row : [continue]}}]
    set worst {}
    foreach {row label} {s21_peak "peak S21" s11 "S11" nf "noise figure" band_low "lower edge"} {
        if {[dict exists $rows $row]} {
            lassign [dict get $rows $row] verdict value unit
            lappend worst "$label [format %.2f $value][expr {$unit eq "" ? "" : " $unit"}]"
        }
    }
    lassign [dict get $circuits $name verbs] meets misses
    lappend lines "- [string totitle [dict get $circuits $name short] 0 0]\
        [expr {[llength $missed] ? "$misses [listed [lmap row $missed {string cat $row _mc60}]]" : "$meets all rows over the samples"}],\
        with the worst samples at [listed $worst]."
}
lappend lines ""
set worst_rf {}
foreach name $rf_names {
    set s11 {-1e9 ""}
    set s21 {1e9 ""}
    dict for {corner rf} [dict get $circuits $name rf corners] {
        if {[dict get $rf s11_max_db] > [lindex $s11 0]} {
            set s11 [list [dict get $rf s11_max_db] $corner]
        }
        if {[dict get $rf s21_peak_db] < [lindex $s21 0]} {
            set s21 [list [dict get $rf s21_peak_db] $corner]
        }
    }
    lappend worst_rf "For [dict get $circuits $name short] the largest S11 is [format %.2f [lindex $s11 0]] dB\
        ([lindex $s11 1]) and the least peak S21 [format %.2f [lindex $s21 0]] dB ([lindex $s21 1])."
}
lappend lines "[join $worst_rf { }] The rows are -10 dB and 20 dB." ""
lappend lines "The stretch row ip1db from the comp bench at typ is\
    [listed [lmap name $rf_names {format "%.2f dBm for %s" [dict get $circuits $name rf comp ip1db_dbm] [dict get $circuits $name short]}]]." ""

# Verdict
lappend lines "## Verdict" "" \
    "| bias | supply_current | vce_max | startup | currents at typ within [format %g [expr {100 * $current_tolerance}]]% | spread against the PMOS legs | RF rows |" \
    "|---|---|---|---|---|---|---|"
dict for {name entry} $circuits {
    set rows [dict get $entry rows]
    set cells {}
    foreach key {supply_current vce_max startup currents} {
        set items [dict get $rows $key]
        lappend cells [expr {[llength $items] ? "missed at [listed $items]" : "met"}]
    }
    if {$name eq "pmos"} {
        lappend cells "reference"
    } elseif {[llength [dict get $rows spread]]} {
        lappend cells "more in [listed [dict get $rows spread]]"
    } else {
        lappend cells "no more"
    }
    if {[dict exists $entry rf]} {
        set missed [rf_missed [dict get $entry rf]]
        lappend cells [expr {[llength $missed] ? "missed at [listed $missed]" : "met"}]
    } else {
        lappend cells "not run"
    }
    lappend lines "| [dict get $entry label] | [join $cells { | }] |"
}
lappend lines ""
foreach name {A B C} {
    set found [dict get $circuits $name search]
    lappend lines "- The search of $name ended within [format %.2f%% [expr {100 * [dict get $found worst]}]] of the\
        record's currents in run [dict get $found runs] of [dict get $found total]."
}
lappend lines ""

# The attempt that meets all rows and spreads least
set best ""
foreach name {A B C} {
    set entry [dict get $circuits $name]
    if {![dict exists $entry rf] || [llength [rf_missed [dict get $entry rf]]]} {
        continue
    }
    if {$best eq "" || [largest_spread [dict get $entry result]] < [largest_spread [dict get $circuits $best result]]} {
        set best $name
    }
}
if {$best eq ""} {
    lappend lines "No attempt meets all dc, startup and RF rows with no more spread than the PMOS legs."
} else {
    set result [dict get $circuits $best result]
    set icc [tcl::mathfunc::max {*}[lmap corner $corners {dict get $result dc $corner icc_ma}]]
    lappend lines "$best meets all dc, startup and RF rows and spreads least, at most\
        [percent [largest_spread $result]] in a stage against [percent [largest_spread $reference]] for the PMOS legs,\
        with Icc at most [milliamps $icc] mA over the corners."
}

amires::tools::write_file [file join $root reports bias_nmos.md] "[join $lines \n]\n"
puts "wrote reports/bias_nmos.md in [expr {[clock seconds] - $started}] s"
