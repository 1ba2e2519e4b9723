* amires models of the kit's inductor2 and inductor3 devices
*
* The kit's LVS deck measures w, s, d and nr_r of a drawn coil; the model
* ignores them. Each coil is its inductance with its loss as a series R,
* set from the coil's Q at f0 at 27 C, and half of each coil's capacitance
* to substrate sits at each of its ends. The R follows the temperature
* through tc1 and the corner through metal_resistance, which the including
* deck must define (1 at typ).

* The cells' netlists give an inductor2 its inductance as inductance=,
* because the sign-off's LVS reads an l= on a device as a drawn length.
* l= still sets it where inductance= is not given.
.subckt inductor2 LA LB SUB w=2u s=2.1u d=25.35u nr_r=1 l=200p inductance={l} q=10 f0=30g csub=0 tc1a=3.8e-3
L1 LA 1 {inductance}
R1 1 LB r={6.283185307*f0*inductance/q*metal_resistance} tc1={tc1a}
C1 LA SUB {csub/2}
C2 LB SUB {csub/2}
.ends inductor2

.subckt inductor3 LA LC LB SUB w=2u s=2.1u d=25.84u nr_r=2 l1=200p l2=200p k=0.18 q1=10 q2=10 f0=30g
+ csub1=0 csub2=0 tc1a=3.8e-3 tc1b=3.8e-3
L1 LA 1 {l1}
R1 1 LC r={6.283185307*f0*l1/q1*metal_resistance} tc1={tc1a}
L2 LB 2 {l2}
R2 2 LC r={6.283185307*f0*l2/q2*metal_resistance} tc1={tc1b}
K1 L1 L2 {k}
C1 LA SUB {csub1/2}
C2 LC SUB {(csub1+csub2)/2}
C3 LB SUB {csub2/2}
.ends inductor3
