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
    rb 15k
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
    core 50u
    reference 150u
    rb 5k
    width 1u
    units {core 8 reference 1}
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
    f0 2.74405e+10
    L1 2.80429e-10
    L2 4.76663e-10
    k 0.239945
    Q1 2.20064
    Q2 2.19952
    C1 1.19801e-13
    C2 7.03319e-14
    primary {metal TopMetal2 turns 1 width 8u spacing 0u diameter 120.89u}
    secondary {metal TopMetal2 turns 2 width 4.16u spacing 2.5u diameter 55.36u}
    underpass {metal TopMetal1 width 3u}
}
xfmr2 {
    f0 2.82942e+10
    L1 2.93284e-10
    L2 4.9851e-10
    k 0.204979
    Q1 7.00534
    Q2 4.09832
    C1 1.07749e-13
    C2 6.30699e-14
    primary {metal TopMetal2 turns 1 width 8u spacing 0u diameter 125.52u}
    secondary {metal TopMetal2 turns 2 width 2.55u spacing 2.5u diameter 56.71u}
    underpass {metal TopMetal1 width 3u}
}

# The stage-3 inductor and its tank
ind3 {
    f0 3.19529e+10
    L 1.2949e-10
    Q 2.50345
    C 1.91104e-13
    coil {metal TopMetal2 turns 1 width 6u spacing 0u diameter 61.82u}
    underpass {metal TopMetal1 width 3u}
}

# Each hot end at f0: the devices' capacitance and conductance (the
# Miller part of the next stage included), the coil's own capacitance,
# the wiring, the bank at code 8, the MIM that is left, and the rppd in
# ohm (0 for none). output is the resistance that the output match is to
# present at the stage-3 collector, and match its series MIM into 50 ohm,
# whose parallel part is taken from the stage-3 MIM.
load1 {side1 {device 6.06127e-14 gdevice 0.00702154 coil 1.94338e-14 wiring 8e-15 bank 2.69609e-14 mim 4.79318e-15 rppd 508.374} side2 {device 1.79229e-16 gdevice 7.19218e-06 coil 2.20144e-14 wiring 8.4e-15 bank 1.58281e-14 mim 2.39101e-14 rppd 208.623}}
load2 {side1 {device 5.10936e-14 gdevice 0.000870003 coil 2.01754e-14 wiring 8e-15 bank 2.42487e-14 mim 4.23093e-15 rppd 702.53} side2 {device 5.15682e-16 gdevice 1.70032e-06 coil 2.03722e-14 wiring 8.4e-15 bank 1.41938e-14 mim 1.95883e-14 rppd 544.099}}
load3 {side1 {device 5.10666e-14 gdevice 0.00215515 coil 9.47187e-15 wiring 8e-15 bank 4.30078e-14 mim 3.11158e-14 rppd 110.435} output 130.319 match 7.85985e-14}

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
match {cin 0 cbase 0}

# Bias resistors in ohm: the PTAT core's, Vt ln 8 / I0 at typ, and the emitter
# resistor of each stage's reference, found by ngspice at typ for the stage's ic
references {core 1075.69 e1 304.155 e2 352.505 e3 773.121}
