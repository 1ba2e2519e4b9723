# BANK
# Share of a tank's capacitance that a binary 4-bit bank of MIM units
# holds at code 8, so that code 15 lowers and code 0 raises the resonance
# by at least range with ideal switches, also where the MIM corner scales
# the units by factor (below 1). The rest of the tank is taken as not
# scaling, which is the harder case. Bisection on the unit, by count.
proc amires::size::bank_share {range {factor 1.0}} {
    set down [expr {1.0 / (1 - $range) ** 2}]
    set up [expr {1.0 / (1 + $range) ** 2}]
    set low 0.0
    set high [expr {1.0 / 8}]
    for {set step 0} {$step < 60} {incr step} {
        set unit [expr {($low + $high) / 2}]
        set rest [expr {1 - 8 * $unit}]
        set c8 [expr {$rest + 8 * $unit * $factor}]
        set ok [expr {($rest + 15 * $unit * $factor) / $c8 >= $down && $rest / $c8 <= $up}]
        if {$ok} {
            set high $unit
        } else {
            set low $unit
        }
    }
    return [expr {8 * $high}]
}

# The factor by which each of the kit's MIM corners scales a cap_cmim:
# one AC run of a 10 um MIM at each cap corner
proc amires::size::mim_factors {folder} {
    set models [file join [amires::tools::pdk_root] ihp-sg13g2 libs.tech ngspice models]
    set values {}
    foreach corner {typ bcs wcs} {
        set result [amires::tools::ngspice [file join $folder mim-$corner] "* amires size: a cap_cmim at cap_$corner
.lib $models/cornerCAP.lib cap_$corner
X1 a 0 cap_cmim w=10u l=10u
V1 a 0 dc 0 ac 1
.control
ac lin 1 30g 30g
let c = -imag(i(V1)) / (2 * pi * 30e9)
print c
.endc
.end
"]
        if {![dict exists $result c] || [dict get $result c] <= 0} {
            error "ngspice printed no capacitance of the MIM at cap_$corner"
        }
        dict set values $corner [dict get $result c]
    }
    return [dict map {corner c} $values {expr {$c / [dict get $values typ]}}]
}
