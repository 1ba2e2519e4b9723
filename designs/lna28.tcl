# Design record of the 28 GHz LNA in IHP SG13G2, read by amires with dict
# commands. Numbers are SI with an optional SPICE suffix.

kit ihp-sg13g2

# Stage-1 Z11 load. The load values (L1 to C2) are the targets of the
# tank; the coil model of the drawn geometry must give L1, L2 and k within
# the tolerance of amires netlist. The one-turn primary encloses the
# two-turn secondary, so L2 is 1.39 times L1 and C2 is scaled to keep
# xi = 1. Q1 and Q2 are circuit Qs of the tanks, not the coils' own.
xfmr1 {
    f0 30g
    L1 225p
    L2 312p
    k 0.182
    Q1 10
    Q2 5
    C1 125f
    C2 90f
    primary {metal TopMetal2 turns 1 width 8u spacing 0 diameter 100u}
    secondary {metal TopMetal2 turns 2 width 2.5u spacing 2.5u diameter 36u}
    underpass {metal TopMetal1 width 3u}
}

# Stage-1 tank: xfmr1 with a cap_cmim and an rppd across each coil. The
# MIMs and the rppd lengths follow from xfmr1's C1, C2, Q1 and Q2 and the
# model of its drawn coils. The wiring capacitance at the primary's and
# the secondary's hot end is that of the own extraction of tank1; a test
# holds it to the extraction.
tank1 {
    load xfmr1
    rppd {width 2u}
    wiring {C1 8f C2 8.4f}
}
