# Sized record of the 28 GHz LNA, written by amires size from designs/lna28.tcl;
# edit that file and run make size, not this one.

kit ihp-sg13g2

lna {
    vcc 1.2
    band {low 25.5g high 33.5g}
    ripple {limit 4 target 2.5 low 26.5g high 32.5g}
    bank {range 0.08 margin 0.1}
    coupling 1p
    decoupling 2.7p
}

stage1 {
    ic 3.6m
    nx 8
    load xfmr1
    Q1 6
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

# Z11 loads: the engine's k and Q2 at xi = 1, the stagger's f0, and the
# model of the coils that the geometry search drew. C1 and C2 are the
# whole tank capacitances at f0.
xfmr1 {
    f0 2.7377e+10
    L1 2.61548e-10
    L2 4.44653e-10
    k 0.205162
    Q1 6
    Q2 4.15787
    C1 1.29039e-13
    C2 7.53441e-14
    primary {metal TopMetal2 turns 1 width 8u spacing 0u diameter 113.82u}
    secondary {metal TopMetal2 turns 2 width 2.21u spacing 2.5u diameter 50.96u}
    underpass {metal TopMetal1 width 3u}
}
xfmr2 {
    f0 2.88116e+10
    L1 2.70047e-10
    L2 4.59065e-10
    k 0.205041
    Q1 6
    Q2 4.15787
    C1 1.12853e-13
    C2 6.59681e-14
    primary {metal TopMetal2 turns 1 width 8u spacing 0u diameter 116.98u}
    secondary {metal TopMetal2 turns 2 width 2.3u spacing 2.5u diameter 52.5u}
    underpass {metal TopMetal1 width 3u}
}

# The stage-3 inductor and its tank
ind3 {
    f0 3.1083e+10
    L 1.67656e-10
    Q 2
    C 1.56015e-13
    coil {metal TopMetal2 turns 1 width 6u spacing 0u diameter 76.73u}
    underpass {metal TopMetal1 width 3u}
}

# Each hot end at f0: the devices' capacitance and conductance (the
# Miller part of the next stage included), the coil's own capacitance,
# the wiring, the bank at code 8, the MIM that is left, and the rppd in
# ohm (0 for none). output is the resistance that the output match is to
# present at the stage-3 collector, and match its series MIM into 50 ohm,
# whose parallel part is taken from the stage-3 MIM.
load1 {side1 {device 5.76884e-14 gdevice -0.000183719 coil 1.84789e-14 wiring 8e-15 bank 2.90399e-14 mim 1.58314e-14 rppd 326.889} side2 {device 0 gdevice 0 coil 1.83721e-14 wiring 8.4e-15 bank 1.69561e-14 mim 3.16159e-14 rppd 525.667}}
load2 {side1 {device 4.72427e-14 gdevice 0.000176227 coil 1.89375e-14 wiring 8e-15 bank 2.53974e-14 mim 1.32753e-14 rppd 400.249} side2 {device 0 gdevice 0 coil 1.89028e-14 wiring 8.4e-15 bank 1.4846e-14 mim 2.38193e-14 rppd 546.597}}
load3 {side1 {device 2.56581e-14 gdevice 0.00110316 coil 1.14915e-14 wiring 8e-15 bank 3.51109e-14 mim 2.60256e-14 rppd 198.197} output 131.278 match 8.03204e-14}

# The input match: its coils at the band's centre and its shunt MIMs
le {
    f0 2.92276e+10
    L 7.99745e-11
    coil {metal TopMetal2 turns 1 width 5u spacing 0u diameter 40.44u}
    underpass {metal TopMetal1 width 3u}
}
lg {
    f0 2.92276e+10
    L 2.69983e-10
    coil {metal TopMetal2 turns 1 width 5u spacing 0u diameter 111.55u}
    underpass {metal TopMetal1 width 3u}
}
match {cin 5e-14 cbase 0}

# Bias resistors in ohm: the PTAT core's, Vt ln 8 / I0 at typ, and the emitter
# resistor of each stage's reference, found by ngspice at typ for the stage's ic
references {core 1075.69 e1 288.13 e2 616.841 e3 707.474}
