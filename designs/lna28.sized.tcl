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
    Q1 2.2
    wiring {C1 8f C2 8.4f}
}
stage2 {
    ic 1.2m
    nx 2
    load xfmr2
    Q1 7
    wiring {C1 8f C2 8.4f}
}
stage3 {
    ic 4.25m
    nx 3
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
    f0 2.74581e+10
    L1 2.97598e-10
    L2 5.05877e-10
    k 0.239935
    Q1 2.20084
    Q2 2.19924
    C1 1.12748e-13
    C2 6.62099e-14
    primary {metal TopMetal2 turns 1 width 8u spacing 0u diameter 127.21u}
    secondary {metal TopMetal2 turns 2 width 4.41u spacing 2.5u diameter 58.6u}
    underpass {metal TopMetal1 width 3u}
}
xfmr2 {
    f0 2.83124e+10
    L1 2.93307e-10
    L2 4.98591e-10
    k 0.204992
    Q1 7.00905
    Q2 4.09816
    C1 1.07602e-13
    C2 6.29791e-14
    primary {metal TopMetal2 turns 1 width 8u spacing 0u diameter 125.53u}
    secondary {metal TopMetal2 turns 2 width 2.55u spacing 2.5u diameter 56.72u}
    underpass {metal TopMetal1 width 3u}
}

# The stage-3 inductor and its tank
ind3 {
    f0 3.19735e+10
    L 1.29418e-10
    Q 2.49687
    C 1.90966e-13
    coil {metal TopMetal2 turns 1 width 6u spacing 0u diameter 61.79u}
    underpass {metal TopMetal1 width 3u}
}

# Each hot end at f0: the devices' capacitance and conductance (the
# Miller part of the next stage included), the coil's own capacitance,
# the wiring, the bank at code 8, the MIM that is left, and the rppd in
# ohm (0 for none). output is the resistance that the output match is to
# present at the stage-3 collector, and match its series MIM into 50 ohm,
# whose parallel part is taken from the stage-3 MIM.
load1 {side1 {device 5.45854e-14 gdevice 0.00689535 coil 2.03475e-14 wiring 8e-15 bank 2.53738e-14 mim 4.44155e-15 rppd 617.207} side2 {device 2.0478e-16 gdevice 1.05663e-05 coil 2.32995e-14 wiring 8.4e-15 bank 1.49004e-14 mim 1.94052e-14 rppd 219.83}}
load2 {side1 {device 5.09891e-14 gdevice 0.000865347 coil 2.01767e-14 wiring 8e-15 bank 2.42156e-14 mim 4.22039e-15 rppd 675.892} side2 {device 5.12439e-16 gdevice 2.29218e-06 coil 2.03742e-14 wiring 8.4e-15 bank 1.41733e-14 mim 1.95191e-14 rppd 544.59}}
load3 {side1 {device 5.04045e-14 gdevice 0.0022899 coil 9.46792e-15 wiring 8e-15 bank 4.29766e-14 mim 3.17066e-14 rppd 112.508} output 130.33 match 7.85429e-14}

# The input match: its coils at the band's centre and its shunt MIMs
le {
    f0 2.92276e+10
    L 1.24987e-10
    coil {metal TopMetal2 turns 1 width 5u spacing 0u diameter 59.13u}
    underpass {metal TopMetal1 width 3u}
}
lg {
    f0 2.92276e+10
    L 2.14982e-10
    coil {metal TopMetal2 turns 1 width 5u spacing 0u diameter 92.56u}
    underpass {metal TopMetal1 width 3u}
}
match {cin 0 cbase 0}

# Bias resistors in ohm: the PTAT core's, Vt ln 8 / I0 at typ, and the emitter
# resistor of each stage's reference, found by ngspice at typ for the stage's ic
references {core 1075.69 e1 288.129 e2 319.604 e3 743.429}
