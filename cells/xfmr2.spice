* xfmr2: stage-2 transformer of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt xfmr2 P VCC S VSS
XT1 P VCC S VSS inductor3 w=2.157u s=2.478u d=123.9u nr_r=1 l1=257.1p l2=437.1p k=0.2051 q1=27.44 q2=10.67 f0=28.43g csub1=36.48f csub2=36.18f tc1a=0.003798 tc1b=0.003786
.ends xfmr2
