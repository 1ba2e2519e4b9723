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
    f0 2.70172e+10
    L1 2.66061e-10
    L2 4.52301e-10
    k 0.20514
    Q1 6
    Q2 4.15787
    C1 1.3025e-13
    C2 7.60745e-14
    primary {metal TopMetal2 turns 1 width 8u spacing 0u diameter 115.5u}
    secondary {metal TopMetal2 turns 2 width 2.26u spacing 2.5u diameter 51.78u}
    underpass {metal TopMetal1 width 3u}
}
xfmr2 {
    f0 2.84329e+10
    L1 2.57139e-10
    L2 4.37146e-10
    k 0.205128
    Q1 6
    Q2 4.15787
    C1 1.2169e-13
    C2 7.10519e-14
    primary {metal TopMetal2 turns 1 width 8u spacing 0u diameter 112.17u}
    secondary {metal TopMetal2 turns 2 width 2.16u spacing 2.5u diameter 50.15u}
    underpass {metal TopMetal1 width 3u}
}

# The stage-3 inductor and its tank
ind3 {
    f0 3.06745e+10
    L 2.59425e-10
    Q 2
    C 1.03572e-13
    coil {metal TopMetal2 turns 1 width 6u spacing 0u diameter 110.01u}
    underpass {metal TopMetal1 width 3u}
}

# Each hot end at f0: the devices' capacitance and conductance (the
# Miller part of the next stage included), the coil's own capacitance,
# the wiring, the bank at code 8, the MIM that is left, and the rppd in
# ohm (0 for none). output is the resistance that the output match is to
# present at the stage-3 collector.
load1 {side1 {device 5.81893e-14 gdevice -0.000133111 coil 1.87226e-14 wiring 8e-15 bank 2.93125e-14 mim 1.60252e-14 rppd 333.987} side2 {device 0 gdevice 0 coil 1.86565e-14 wiring 8.4e-15 bank 1.71204e-14 mim 3.18975e-14 rppd 522.889}}
load2 {side1 {device 5.31269e-14 gdevice -0.000198856 coil 1.82399e-14 wiring 8e-15 bank 2.7386e-14 mim 1.49367e-14 rppd 330.034} side2 {device 0 gdevice 0 coil 1.80919e-14 wiring 8.4e-15 bank 1.59901e-14 mim 2.85699e-14 rppd 536.572}}
load3 {side1 {device 2.57288e-14 gdevice 0.000830757 coil 1.59989e-14 wiring 8e-15 bank 2.33088e-14 mim 3.05358e-14 rppd 304.212} output 200.382}
