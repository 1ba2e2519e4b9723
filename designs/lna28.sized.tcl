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
    nx 3
    load ind3
    rtank 120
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
        coil {metal TopMetal2 turns 2 width 3u spacing 2u}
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
    f0 2.85e+10
    L1 2.50461e-10
    L2 4.25695e-10
    k 0.205
    Q1 6
    Q2 4.15787
    C1 1.24512e-13
    C2 7.32575e-14
    primary {metal TopMetal2 turns 1 width 8u spacing 0u diameter 109.66u}
    secondary {metal TopMetal2 turns 2 width 2.08u spacing 2.5u diameter 48.92u}
    underpass {metal TopMetal1 width 3u}
}
xfmr2 {
    f0 3e+10
    L1 2.24287e-10
    L2 3.80036e-10
    k 0.209745
    Q1 6
    Q2 4.15787
    C1 1.25485e-13
    C2 7.40583e-14
    primary {metal TopMetal2 turns 1 width 8u spacing 0u diameter 99.68u}
    secondary {metal TopMetal2 turns 2 width 2u spacing 2.5u diameter 44.12u}
    underpass {metal TopMetal1 width 3u}
}

# The stage-3 inductor and its tank
ind3 {
    f0 3.25e+10
    L 2.93866e-10
    Q 2
    C 8.16064e-14
    coil {metal TopMetal2 turns 2 width 3u spacing 2u diameter 39.72u}
    underpass {metal TopMetal1 width 3u}
}

# Each hot end at f0: the devices' capacitance and conductance (the
# Miller part of the next stage included), the coil's own capacitance,
# the wiring, the bank at code 8, the MIM that is left, and the rppd in
# ohm (0 for none).
load1 {side1 {device 5.96201e-14 gdevice 0.00147809 coil 1.79694e-14 wiring 8e-15 bank 2.58237e-14 mim 1.30986e-14 rppd 705.316} side2 {device 0 gdevice 0 coil 1.76627e-14 wiring 8.4e-15 bank 1.51936e-14 mim 3.20013e-14 rppd 536.479}}
load2 {side1 {device 6.23723e-14 gdevice 0.00205186 coil 1.64775e-14 wiring 8e-15 bank 2.60256e-14 mim 1.26101e-14 rppd 975.785} side2 {device 0 gdevice 0 coil 1.62658e-14 wiring 8.4e-15 bank 1.53596e-14 mim 3.40328e-14 rppd 516.219}}
load3 {side1 {device 1.05575e-14 gdevice 0.000174857 coil 1.22221e-14 wiring 8e-15 bank 1.69251e-14 mim 3.39017e-14 rppd 344.305}}
