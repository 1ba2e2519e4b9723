# Sized record of the 28 GHz LNA, written by amires size from lna28.tcl;
# edit that file and run make size, not this one.

kit ihp-sg13g2

lna {
    vcc 1.2
    band {low 25.5g high 33.5g}
    ripple {limit 4 target 2.5 low 26.5g high 32.5g}
    bank {range 0.08 margin 0.02}
    coupling 1p
    decoupling 2.7p
}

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

input {
    le {low 65p high 125p step 5p}
    s11 -15
    block 1p
    damping {r 1k c 1p}
    coil {metal TopMetal2 turns 1 width 5u spacing 0}
    underpass {metal TopMetal1 width 3u}
}

bias {
    clamp 4k
    master {r 9k w 20u l 1u}
    sink {w 100u l 1u current 200u width 40u}
    bypass 10.8p
    rb 5k
    width 1u
}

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

tank1 {
    load xfmr1
    rppd {width 2u}
    wiring {C1 8f C2 8.4f}
}

generated {by amires from lna28.tcl}

# Z11 loads: the engine's k at xi = 1, the stagger's f0, and the model of
# the coils that the geometry search drew. Q1 and Q2 are each side's tank
# Q in the LNA, and C1 and C2 the whole tank capacitances at f0.
xfmr1 {
    f0 2.75255e+10
    L1 2.85325e-10
    L2 4.85057e-10
    k 0.239926
    Q1 2.20052
    Q2 2.19916
    C1 1.1702e-13
    C2 6.86971e-14
    primary {metal TopMetal2 turns 1 width 8u spacing 0u diameter 122.7u}
    secondary {metal TopMetal2 turns 2 width 4.23u spacing 2.5u diameter 56.29u}
    underpass {metal TopMetal1 width 3u}
}
xfmr2 {
    f0 2.83819e+10
    L1 2.87831e-10
    L2 4.89329e-10
    k 0.204978
    Q1 7.00549
    Q2 4.09766
    C1 1.09112e-13
    C2 6.38393e-14
    primary {metal TopMetal2 turns 1 width 8u spacing 0u diameter 123.53u}
    secondary {metal TopMetal2 turns 2 width 2.49u spacing 2.5u diameter 55.73u}
    underpass {metal TopMetal1 width 3u}
}

# The stage-3 inductor and its tank
ind3 {
    f0 3.20519e+10
    L 1.29098e-10
    Q 2.50468
    C 1.90503e-13
    coil {metal TopMetal2 turns 1 width 6u spacing 0u diameter 61.66u}
    underpass {metal TopMetal1 width 3u}
}

# Each hot end at f0: the devices' capacitance and conductance (the
# Miller part of the next stage included), the coil's own capacitance,
# the wiring, the bank at code 8, the MIM that is left, and the rppd in
# ohm (0 for none). output is the resistance that the output match is to
# present at the stage-3 collector, and match its series MIM into 50 ohm,
# whose parallel part is taken from the stage-3 MIM.
load1 {side1 {device 5.83249e-14 gdevice 0.00737586 coil 1.96957e-14 wiring 8e-15 bank 2.63352e-14 mim 4.66449e-15 rppd 692.123} side2 {device 2.34864e-16 gdevice -2.24657e-06 coil 2.23787e-14 wiring 8.4e-15 bank 1.54602e-14 mim 2.22233e-14 rppd 211.933}}
load2 {side1 {device 5.23617e-14 gdevice 0.000812932 coil 1.98869e-14 wiring 8e-15 bank 2.45555e-14 mim 4.30789e-15 rppd 658.42} side2 {device 5.33459e-16 gdevice 3.824e-06 coil 2.00254e-14 wiring 8.4e-15 bank 1.43669e-14 mim 2.05136e-14 rppd 542.216}}
load3 {side1 {device 5.27761e-14 gdevice 0.00206264 coil 9.4505e-15 wiring 8e-15 bank 4.28725e-14 mim 2.91121e-14 rppd 101.841} output 130.327 match 7.83522e-14}

# The input match: its coils at the band's centre and its shunt MIMs
le {
    f0 2.92276e+10
    L 1.24987e-10
    coil {metal TopMetal2 turns 1 width 5u spacing 0u diameter 59.13u}
    underpass {metal TopMetal1 width 3u}
}
lg {
    f0 2.92276e+10
    L 2.20002e-10
    coil {metal TopMetal2 turns 1 width 5u spacing 0u diameter 94.33u}
    underpass {metal TopMetal1 width 3u}
}
match {cin 7.5e-15 cbase 0}

# The source rppd of each stage's sink in ohm, found by ngspice at typ for the
# stage's ic
sinks {r1 12.9997 r2 39.1251 r3 10.3687}
