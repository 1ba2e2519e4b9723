* xfmr1: stage-1 transformer of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt xfmr1 P VCC S VSS
XT1 P VCC S VSS inductor3 w=4.158u s=2.475u d=128.6u nr_r=1 l1=280.4p l2=476.7p k=0.2399 q1=27.5 q2=17.05 f0=27.44g csub1=38.87f csub2=44.03f tc1a=0.003798 tc1b=0.003776
.ends xfmr1
