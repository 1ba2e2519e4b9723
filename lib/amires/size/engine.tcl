namespace eval amires::size {
    # k grid of the engine's search for the Z11 loads
    variable k_low 0.10
    variable k_high 0.30
}

# THE ENGINE'S CHOICE FOR A Z11 LOAD
# k and Q2 of the largest GBW of Z11 within the ripple limit, at xi = 1.
# The shape of Z11 in f / f0 depends on k, Q1, Q2 and xi alone, so the
# search runs on one reference load.
proc amires::size::engine {q1 limit} {
    variable k_low
    variable k_high
    set ks [lmap k [amires::search::k_grid] {expr {$k >= $k_low - 1e-9 && $k <= $k_high + 1e-9 ? $k : [continue]}}]
    set base [dict create L1 200e-12 L2 200e-12 C1 155e-15 C2 155e-15 Q1 $q1]
    set result [amires::search::run $base $ks $limit]
    set best [dict get $result best Z11]
    return [dict create k [dict get $best k] Q2 [dict get $best Q2] xi 1.0 \
        ripple [dict get $best ripple_db] points [dict get $result points]]
}
