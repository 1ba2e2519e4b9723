package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set library [file join $::root models inductors.lib]

proc model_deck {text} {
    set lines [lmap line [split [string trim $text] \n] {string trim $line}]
    return "* amires inductor model test\n.include $::library\n[join $lines \n]\n.end\n"
}

# The network in closed form: Z11 = Z1 + (w M)^2 / Z2 with the secondary shorted,
# each Z the coil's series R and L, R = w0 L / Q
proc z11 {f l1 l2 k q1 q2 f0} {
    set w [expr {2 * acos(-1) * $f}]
    set w0 [expr {2 * acos(-1) * $f0}]
    set r1 [expr {$w0 * $l1 / $q1}]
    set r2 [expr {$w0 * $l2 / $q2}]
    set m [expr {$k * sqrt($l1 * $l2)}]
    set x2 [expr {$w * $l2}]
    set scale [expr {($w * $m) ** 2 / ($r2 ** 2 + $x2 ** 2)}]
    return [list [expr {$r1 + $scale * $r2}] [expr {$w * $l1 - $scale * $x2}]]
}

test model-z11 {inductor3 in ngspice gives the hand Z11 at 28 GHz within 0.1%} -body {
    set values [amires::tools::ngspice [file join [scratch] model-z11] [model_deck {
        .param metal_resistance=1
        X1 a 0 0 0 inductor3 l1=225p l2=312p k=0.18 q1=27 q2=10 f0=30g
        I1 0 a dc 0 ac 1
        .control
        ac lin 1 28g 28g
        let re = real(v(a))
        let im = imag(v(a))
        print re im
        .endc
    }]]
    lassign [z11 28e9 225e-12 312e-12 0.18 27 10 30e9] re im
    list [expr {abs([dict get $values re] / $re - 1) < 1e-3}] [expr {abs([dict get $values im] / $im - 1) < 1e-3}]
} -result {1 1}

test model-inductor2 {inductor2 is the series R and L of its Q at f0} -body {
    set values [amires::tools::ngspice [file join [scratch] model-inductor2] [model_deck {
        .param metal_resistance=1
        X1 a 0 0 inductor2 l=200p q=10 f0=30g
        I1 0 a dc 0 ac 1
        .control
        ac lin 1 30g 30g
        let re = real(v(a))
        let im = imag(v(a))
        print re im
        .endc
    }]]
    set x [expr {2 * acos(-1) * 30e9 * 200e-12}]
    list [expr {abs([dict get $values re] / ($x / 10) - 1) < 1e-3}] [expr {abs([dict get $values im] / $x - 1) < 1e-3}]
} -result {1 1}

test model-hot-slow-metal {R1 at 85 C and metal_resistance 1.32 is R0 x 1.32 x (1 + 3.8e-3 x 58)} -body {
    set values [amires::tools::ngspice [file join [scratch] model-hot] [model_deck {
        .param metal_resistance=1.32
        .temp 85
        X1 a 0 b 0 inductor3 l1=225p l2=312p k=0.18 q1=27 q2=10 f0=30g tc1a=3.8e-3
        I1 0 a dc 1
        .control
        op
        let r1 = v(a)
        print r1
        .endc
    }]]
    set r0 [expr {2 * acos(-1) * 30e9 * 225e-12 / 27}]
    expr {abs([dict get $values r1] / ($r0 * 1.32 * (1 + 3.8e-3 * 58)) - 1) < 1e-4}
} -result 1

test model-cold-fast-metal {R1 and R2 at -40 C and metal_resistance 0.68 are 0.507 of typical within 1%} -body {
    # Hand value 0.68 x (1 - 3.8e-3 x 67) = 0.5069; each run drives one coil
    set ratios {}
    foreach coil {a b} {
        set runs {}
        foreach {corner temp} {1 27 0.68 -40} {
            set values [amires::tools::ngspice [file join [scratch] model-cold-$coil-$temp] [model_deck [string map \
                [list @corner $corner @temp $temp @coil $coil] {
                .param metal_resistance=@corner
                .temp @temp
                X1 a 0 b 0 inductor3 l1=225p l2=312p k=0.18 q1=27 q2=10 f0=30g tc1a=3.8e-3 tc1b=3.8e-3
                I1 0 @coil dc 1
                .control
                op
                let r = v(@coil)
                print r
                .endc
            }]]]
            lappend runs [dict get $values r]
        }
        lappend ratios [expr {[lindex $runs 1] / [lindex $runs 0]}]
    }
    lmap ratio $ratios {expr {abs($ratio / (0.68 * (1 - 3.8e-3 * 67)) - 1) < 0.01}}
} -result {1 1}

test model-csub {csub1 and csub2 load the terminals: half of each coil's capacitance at its ends} -body {
    # Coils of 1 uH are open at 100 GHz, so each source sees its terminal's C
    set values [amires::tools::ngspice [file join [scratch] model-csub] [model_deck {
        .param metal_resistance=1
        X1 a c b 0 inductor3 l1=1u l2=1u k=0.18 q1=10 q2=10 f0=30g csub1=40f csub2=20f
        Va a 0 dc 0 ac 1
        Vb b 0 dc 0 ac 1
        Vc c 0 dc 0 ac 1
        .control
        ac lin 1 100g 100g
        let ca = -imag(i(va)) / (2 * 3.14159265358979 * 100e9)
        let cb = -imag(i(vb)) / (2 * 3.14159265358979 * 100e9)
        let cc = -imag(i(vc)) / (2 * 3.14159265358979 * 100e9)
        print ca cc cb
        .endc
    }]]
    lmap key {ca cc cb} {format %.2g [dict get $values $key]}
} -result {2e-14 3e-14 1e-14}

test model-no-corner {a deck that does not define metal_resistance fails} -body {
    amires::tools::ngspice [file join [scratch] model-no-corner] [model_deck {
        X1 a 0 0 inductor2 l=200p q=10 f0=30g
        I1 0 a dc 0 ac 1
        .control
        ac lin 1 30g 30g
        let re = real(v(a))
        print re
        .endc
    }]
} -returnCodes error -match glob -result "*"

test spice-garbled {a value that is not a number fails} -body {
    amires::tools::parse_values "re = 1.5\nim = nan(ind)\n" garbled.log
} -returnCodes error -result "garbled.log: 'im' is not a number: nan(ind)"

test spice-empty {an output with no value fails} -body {
    amires::tools::parse_values "Circuit: x\n" empty.log
} -returnCodes error -result "empty.log holds no 'name = number' line"

cleanupTests
