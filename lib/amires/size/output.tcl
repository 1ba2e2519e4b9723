# The output L-match at w0: a series MIM into the 50 ohm port, which the
# collector sees as r in parallel with a capacitance that the tank absorbs
proc amires::size::output_match {r w0} {
    variable port
    if {$r <= $port} {
        error "the output match must present [format %.1f $r] ohm, which a series capacitor into $port ohm can't"
    }
    set q [expr {sqrt($r / $port - 1)}]
    set series [expr {1.0 / ($w0 * $port * $q)}]
    return [dict create q $q series $series parallel [expr {$series * $q * $q / (1 + $q * $q)}]]
}
