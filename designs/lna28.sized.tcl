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
    load xfmr1
    Q1 2.5
    wiring {C1 8f C2 8.4f}
}
stage2 {
    ic 2.5m
    nx 2
    load xfmr2
    Q1 6
    wiring {C1 8f C2 8.4f}
}
stage3 {
    ic 2.9m
    nx 2
    load ind3
    rtank 65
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
    core 50u
    reference 150u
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
    f0 2.78793e+10
    L1 2.43349e-10
    L2 4.1368e-10
    k 0.235017
    Q1 2.50281
    Q2 2.49942
    C1 1.33736e-13
    C2 7.83948e-14
    primary {metal TopMetal2 turns 1 width 8u spacing 0u diameter 106.96u}
    secondary {metal TopMetal2 turns 2 width 3.36u spacing 2.5u diameter 48.28u}
    underpass {metal TopMetal1 width 3u}
}
xfmr2 {
    f0 2.8362e+10
    L1 3.26494e-10
    L2 5.54987e-10
    k 0.204951
    Q1 6.0045
    Q2 4.15171
    C1 9.63324e-14
    C2 5.64605e-14
    primary {metal TopMetal2 turns 1 width 8u spacing 0u diameter 137.49u}
    secondary {metal TopMetal2 turns 2 width 2.89u spacing 2.5u diameter 62.71u}
    underpass {metal TopMetal1 width 3u}
}

# The stage-3 inductor and its tank
ind3 {
    f0 3.21034e+10
    L 1.61106e-10
    Q 2.00218
    C 1.52208e-13
    coil {metal TopMetal2 turns 1 width 6u spacing 0u diameter 74.23u}
    underpass {metal TopMetal1 width 3u}
}

# Each hot end at f0: the devices' capacitance and conductance (the
# Miller part of the next stage included), the coil's own capacitance,
# the wiring, the bank at code 8, the MIM that is left, and the rppd in
# ohm (0 for none). output is the resistance that the output match is to
# present at the stage-3 collector, and match its series MIM into 50 ohm,
# whose parallel part is taken from the stage-3 MIM.
load1 {side1 {device 7.2502e-14 gdevice 0.00753749 coil 1.74302e-14 wiring 8e-15 bank 3.0097e-14 mim 5.70631e-15 rppd 306.954} side2 {device 2.35673e-16 gdevice 9.01919e-06 coil 1.89638e-14 wiring 8.4e-15 bank 1.76426e-14 mim 3.31527e-14 rppd 221.138}}
load2 {side1 {device 4.12022e-14 gdevice 0.00126732 coil 2.19109e-14 wiring 8e-15 bank 2.16795e-14 mim 3.53992e-15 rppd 938.351} side2 {device 6.14677e-16 gdevice 6.56214e-07 coil 2.24813e-14 wiring 8.4e-15 bank 1.27064e-14 mim 1.22582e-14 rppd 583.945}}
load3 {side1 {device 2.35275e-14 gdevice 0.00107015 coil 1.11527e-14 wiring 8e-15 bank 3.42541e-14 mim 2.70555e-14 rppd 173.179} output 130.285 match 7.82471e-14}

# The input match: its coils at the band's centre and its shunt MIMs
le {
    f0 2.92276e+10
    L 8.49619e-11
    coil {metal TopMetal2 turns 1 width 5u spacing 0u diameter 42.62u}
    underpass {metal TopMetal1 width 3u}
}
lg {
    f0 2.92276e+10
    L 3.09994e-10
    coil {metal TopMetal2 turns 1 width 5u spacing 0u diameter 124.91u}
    underpass {metal TopMetal1 width 3u}
}
match {cin 3.25e-14 cbase 0}

# Bias resistors in ohm: the PTAT core's, Vt ln 8 / I0 at typ, and the emitter
# resistor of each stage's reference, found by ngspice at typ for the stage's ic
references {core 1075.69 e1 288.13 e2 616.841 e3 707.474}
