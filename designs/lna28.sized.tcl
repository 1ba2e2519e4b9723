# Sized record of the 28 GHz LNA, written by amires size from designs/lna28.tcl;
# edit that file and run make size, not this one.

kit ihp-sg13g2

lna {
    vcc 1.2
    band {low 25.5g high 33.5g}
    ripple {limit 4 target 2.5 low 26.5g high 32.5g}
    bank {range 0.08 margin 0.1}
}

stage1 {
    ic 3.8m
    nx 8
    load xfmr1
    Q1 6
    wiring {C1 8f C2 8.4f}
}
stage2 {
    ic 2.8m
    nx 2
    load xfmr2
    Q1 6
    wiring {C1 8f C2 8.4f}
}
stage3 {
    ic 3.6m
    nx 2
    load ind3
    rtank 100
    output 0.5
    wiring {C1 8f}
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
    f0 2.65781e+10
    L1 2.68291e-10
    L2 4.56008e-10
    k 0.205203
    Q1 6
    Q2 4.15787
    C1 1.33467e-13
    C2 7.79729e-14
    primary {metal TopMetal2 turns 1 width 8u spacing 0u diameter 116.33u}
    secondary {metal TopMetal2 turns 2 width 2.29u spacing 2.5u diameter 52.18u}
    underpass {metal TopMetal1 width 3u}
}
xfmr2 {
    f0 2.79709e+10
    L1 2.55163e-10
    L2 4.33773e-10
    k 0.205166
    Q1 6
    Q2 4.15787
    C1 1.26713e-13
    C2 7.39642e-14
    primary {metal TopMetal2 turns 1 width 8u spacing 0u diameter 111.43u}
    secondary {metal TopMetal2 turns 2 width 2.14u spacing 2.5u diameter 49.79u}
    underpass {metal TopMetal1 width 3u}
}

# The stage-3 inductor and its tank
ind3 {
    f0 3.0176e+10
    L 2.63712e-10
    Q 2
    C 1.0528e-13
    coil {metal TopMetal2 turns 1 width 6u spacing 0u diameter 111.5u}
    underpass {metal TopMetal1 width 3u}
}

# Each hot end at f0: the devices' capacitance and conductance (the
# Miller part of the next stage included), the coil's own capacitance,
# the wiring, the bank at code 8, the MIM that is left, and the rppd in
# ohm (0 for none). output is the resistance that the output match is to
# present at the stage-3 collector.
load1 {side1 {device 6.01729e-14 gdevice 0.00103261 coil 1.88427e-14 wiring 8e-15 bank 3.00365e-14 mim 1.64147e-14 rppd 542.048} side2 {device 0 gdevice 0 coil 1.88029e-14 wiring 8.4e-15 bank 1.75477e-14 mim 3.32223e-14 rppd 517.801}}
load2 {side1 {device 5.65794e-14 gdevice 0.000166315 coil 1.81324e-14 wiring 8e-15 bank 2.85166e-14 mim 1.54847e-14 rppd 367.057} side2 {device 0 gdevice 0 coil 1.79696e-14 wiring 8.4e-15 bank 1.66455e-14 mim 3.0949e-14 rppd 530.58}}
load3 {side1 {device 2.72276e-14 gdevice 0.000608673 coil 1.62008e-14 wiring 8e-15 bank 2.36931e-14 mim 3.01586e-14 rppd 285.38} output 200.388}
