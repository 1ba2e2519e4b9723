* xfmr2: stage-2 transformer of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt xfmr2 P VCC S VSS
XT1 P VCC S VSS inductor3 w=2.89u s=2.475u d=147.7u nr_r=1 l1=326.5p l2=555p k=0.205 q1=28.95 q2=14.24 f0=28.36g csub1=43.82f csub2=44.96f tc1a=0.003798 tc1b=0.003783
.ends xfmr2
