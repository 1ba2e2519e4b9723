* xfmr2: stage-2 transformer of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt xfmr2 P VCC S VSS
XT1 P VCC S VSS inductor3 w=2.298u s=2.475u d=128.4u nr_r=1 l1=270p l2=459.1p k=0.205 q1=27.98 q2=11.45 f0=28.81g csub1=37.87f csub2=37.81f tc1a=0.003798 tc1b=0.003785
.ends xfmr2
