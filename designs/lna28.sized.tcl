# Sized record of the 28 GHz LNA, written by amires size from lna28.tcl;
# edit that file and run make size, not this one.

kit ihp-sg13g2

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
    f0 2.74888e+10
    L1 2.84181e-10
    L2 4.83155e-10
    k 0.240075
    Q1 2.20059
    Q2 2.19938
    C1 1.17805e-13
    C2 6.91502e-14
    primary {metal TopMetal2 turns 1 width 8u spacing 0u diameter 122.28u}
    secondary {metal TopMetal2 turns 2 width 4.22u spacing 2.5u diameter 56.08u}
    underpass {metal TopMetal1 width 3u}
}
xfmr2 {
    f0 2.8344e+10
    L1 2.8903e-10
    L2 4.91401e-10
    k 0.204938
    Q1 7.00484
    Q2 4.098
    C1 1.0895e-13
    C2 6.37429e-14
    primary {metal TopMetal2 turns 1 width 8u spacing 0u diameter 123.97u}
    secondary {metal TopMetal2 turns 2 width 2.5u spacing 2.5u diameter 55.95u}
    underpass {metal TopMetal1 width 3u}
}

# The stage-3 inductor and its tank
ind3 {
    f0 3.20092e+10
    L 1.29264e-10
    Q 2.50402
    C 1.90767e-13
    coil {metal TopMetal2 turns 1 width 6u spacing 0u diameter 61.73u}
    underpass {metal TopMetal1 width 3u}
}

# Each hot end at f0: the devices' capacitance and conductance (the
# Miller part of the next stage included), the coil's own capacitance,
# the wiring, the bank at code 8, the MIM that is left, and the rppd in
# ohm (0 for none). output is the resistance that the output match is to
# present at the stage-3 collector, and match its series MIM into 50 ohm,
# whose parallel part is taken from the stage-3 MIM.
load1 {side1 {device 5.89586e-14 gdevice 0.00751322 coil 1.96342e-14 wiring 8e-15 bank 2.65061e-14 mim 4.70605e-15 rppd 694.035} side2 {device 1.47692e-16 gdevice 1.03898e-05 coil 2.23037e-14 wiring 8.4e-15 bank 2.32326e-14 mim 1.50662e-14 rppd 211.502}}
load2 {side1 {device 5.21865e-14 gdevice 0.000768989 coil 1.99505e-14 wiring 8e-15 bank 2.45137e-14 mim 4.29905e-15 rppd 647.678} side2 {device 5.16547e-16 gdevice 4.29718e-06 coil 2.00981e-14 wiring 8.4e-15 bank 2.32326e-14 mim 1.14957e-14 rppd 542.959}}
load3 {side1 {device 5.25271e-14 gdevice 0.0020001 coil 9.45955e-15 wiring 8e-15 bank 4.29225e-14 mim 2.95004e-14 rppd 103.122} output 130.321 match 7.84597e-14}

# The input match: its coils at the band's centre and its shunt MIMs
le {
    f0 2.92276e+10
    L 1.24987e-10
    coil {metal TopMetal2 turns 1 width 5u spacing 0u diameter 59.13u}
    underpass {metal TopMetal1 width 3u}
}
lg {
    f0 2.92276e+10
    L 2.03745e-10
    coil {metal TopMetal2 turns 1 width 5u spacing 0u diameter 88.57u}
    underpass {metal TopMetal1 width 3u}
}
match {cin 0 cbase 0}

# The trim banks: each unit MIM's side and each unit switch's width, and
# each bank's C and Q at 28 GHz at typ at codes 0, 8 and 15
banks {
    bank1p {side 1.23u switch 2.2u C0 1.58683e-14 Q0 81.6087 C8 2.67796e-14 Q8 10.156 C15 3.57027e-14 Q15 7.61589}
    bank1s {side 1.15u switch 1.93u C0 1.40813e-14 Q0 76.2711 C8 2.36173e-14 Q8 10.0439 C15 3.13482e-14 Q15 7.52991}
    bank2p {side 1.18u switch 2.03u C0 1.47411e-14 Q0 78.2964 C8 2.47811e-14 Q8 10.0912 C15 3.29488e-14 Q15 7.56594}
    bank2s {side 1.15u switch 1.93u C0 1.40813e-14 Q0 76.2711 C8 2.36173e-14 Q8 10.0439 C15 3.13482e-14 Q15 7.52991}
    bank3 {side 1.66u switch 2.5u C0 2.11336e-14 Q0 72.9968 C8 4.3233e-14 Q8 6.29594 C15 6.16566e-14 Q15 4.94579}
}

# The source rppd of each stage's sink in ohm, found by ngspice at typ for the
# stage's ic
sinks {r1 12.9997 r2 39.1251 r3 10.3687}
