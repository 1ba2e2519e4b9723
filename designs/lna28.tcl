# Design record of the 28 GHz LNA in IHP SG13G2, read by amires with dict
# commands. Numbers are SI with an optional SPICE suffix. amires size
# reads it and writes designs/lna28.sized.tcl, from which every view is
# built.

kit ihp-sg13g2

# Band and ripple at typ, from the budget. The -3 dB band must hold from
# low to high, and the ripple is judged from ripple.low to ripple.high.
# Each tank side has a 4-bit trim bank of binary-weighted MIM units, each
# in series with an sg13_lv_nmos switch. Code 15 must lower and code 0
# raise each load's resonance by range from code 8 at every corner, and
# margin is the share of each tank kept as a fixed MIM beyond the bank.
# most caps each load's share of bank at the ideal bank's share, because
# the share that reaches range would take L1 below the smallest that the
# nested transformer draws at its k (doc/bank.md). q is each load's bank
# Q at 28 GHz with every bit on, which sets the switch's width against
# its unit MIM. hold is the rhigh (about 50 kohm) that keeps a switched
# node at VSS while its bit is off; its own capacitance to the substrate
# adds to the off bits, so it is no longer.
lna {
    vcc 1.2
    band {low 25.5g high 33.5g}
    ripple {limit 4 target 2.5 low 26.5g high 32.5g}
    bank {
        range 0.08
        margin 0.02
        q {load1 8 load2 8 load3 5}
        most {load1 0.225 load2 0.225 load3 0.225}
        switch {l 0.13u fingers 2}
        hold {width 0.5u length 18u}
    }
    coupling 1p
    decoupling 2.7p
}

# Stages 1 and 2 drive Z11 loads and stage 3 an inductor. Q1 is the Q of
# each primary tank in the LNA, at most what the coil and the devices
# give with no rppd (doc/sizing.md says why each is what it is). rtank is
# the stage-3 tank's resistance at resonance, Q its Q (the stagger picks
# it where it is not given), and output the share of its conductance that
# the output match is to present at the collector. The wiring is the
# capacitance of rails and straps at each hot end. The currents spend
# load 2's gain on stage 3, whose current swing sets the input P1dB
# (doc/lna.md). nx is each stage's emitters in all, drawn as units of
# equal npn13G2 (doc/lna.md, section Bias).
stage1 {
    ic 3.6m
    nx 8
    units 4
    load xfmr1
    Q1 2.2
    wiring {C1 8f C2 8.4f}
}
stage2 {
    ic 1.2m
    nx 2
    units 2
    load xfmr2
    Q1 7
    wiring {C1 8f C2 8.4f}
}
stage3 {
    ic 4.25m
    nx 3
    units 3
    load ind3
    rtank 65
    Q 2.5
    output 0.5
    wiring {C1 8f}
}

# The input match. amires size tries each Le of the range in the emitter
# of stage 1 and sizes the pi match (shunt MIM, series Lg, shunt MIM at the
# base) on the simulated impedance at the base. It keeps the least Le whose
# match reaches s11 (dB) over the ripple band at typ, which is the budget's
# -12 dB with 3 dB held for the corners and mismatch. damping is an rppd
# and a MIM from the base to VSS, because below the band the base has a
# negative resistance. Le and Lg are drawn in the coil form given here.
input {
    le {low 65p high 125p step 5p}
    s11 -15
    block 1p
    damping {r 1k c 1p}
    coil {metal TopMetal2 turns 1 width 5u spacing 0}
    underpass {metal TopMetal1 width 3u}
}

# Bias: each stage's emitter current is forced by an NMOS sink of units of
# sink.current, a copy of the master diode whose source rppd amires size
# sets for the stage's ic. The master current flows through master.r from
# a node that a diode-connected npn13G2 holds one VBE above VSS, fed from
# VCC through clamp. bypass is the MIM from each emitter to VSS, rb the
# base feed from VCC, width the width of the bias rppds.
bias {
    clamp 4k
    master {r 9k w 20u l 1u}
    sink {w 100u l 1u current 200u width 40u}
    bypass 10.8p
    rb 5k
    width 1u
}

# The coil forms that the geometry search varies: the primary's inner
# diameter, the secondary's inner diameter and the secondary's width for
# a transformer, and the inner diameter for the inductor. ratio is L2 / L1.
geometry {
    transformer {
        ratio 1.7
        primary {metal TopMetal2 width 8u}
        secondary {metal TopMetal2 turns 2 width 2.5u spacing 2.5u}
        underpass {metal TopMetal1 width 3u}
    }
    inductor {
        coil {metal TopMetal2 turns 1 width 6u spacing 0}
        underpass {metal TopMetal1 width 3u}
    }
}

# Stage-1 tank: xfmr1 with a cap_cmim and an rppd across each coil, on its
# own. Its MIMs stand for the whole tank capacitance of the sized record,
# devices and bank included. The wiring capacitance at the primary's and
# the secondary's hot end is that of the own extraction of tank1; a test
# holds it to the extraction.
tank1 {
    load xfmr1
    rppd {width 2u}
    wiring {C1 8f C2 8.4f}
}
