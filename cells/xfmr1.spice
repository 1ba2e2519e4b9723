* xfmr1: stage-1 transformer of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt xfmr1 P VCC S VSS
XT1 P VCC S VSS inductor3 w=4.41u s=2.475u d=134.4u nr_r=1 l1=297.6p l2=505.9p k=0.2399 q1=27.88 q2=18.05 f0=27.46g csub1=40.69f csub2=46.6f tc1a=0.003798 tc1b=0.003776
.ends xfmr1
