* xfmr1: stage-1 transformer of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt xfmr1 P VCC S VSS
XT1 P VCC S VSS inductor3 w=2.26u s=2.475u d=127u nr_r=1 l1=266.1p l2=452.3p k=0.2051 q1=26.83 q2=10.82 f0=27.02g csub1=37.45f csub2=37.31f tc1a=0.003798 tc1b=0.003785
.ends xfmr1
