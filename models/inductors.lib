* amires models of the kit's custom inductor devices
*
* The kit's LVS deck recognises a drawn coil as inductor2 (LA LB) or
* inductor3 (LA LC LB) with a substrate terminal, and measures w, s, d and
* nr_r. The kit gives no model, so these subcircuits carry the project's:
* each coil is an inductor with its loss as a series resistor, which gives
* the coil's Q at f0 at the typical corner and 27 C. The resistor follows
* the corner parameter metal_resistance, which the including deck must
* define, and the temperature through tc1 (per coil: 3.8e-3 for TopMetal2,
* 3.7e-3 for TopMetal1). Each coil's capacitance to substrate is split
* between its two ends. w, s, d and nr_r are for LVS only.

.subckt inductor2 LA LB SUB w=2u s=2.1u d=25.35u nr_r=1 l=200p q=10 f0=30g csub=0 tc1a=3.8e-3
L1 LA 1 {l}
R1 1 LB r={6.283185307*f0*l/q*metal_resistance} tc1={tc1a}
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
