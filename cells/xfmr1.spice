* xfmr1: stage-1 transformer of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt xfmr1 P VCC S VSS
XT1 P VCC S VSS inductor3 w=4.22u s=2.475u d=129.8u nr_r=1 l1=284.2p l2=483.2p k=0.2401 q1=27.61 q2=17.3 f0=27.49g csub1=39.27f csub2=44.61f tc1a=0.003798 tc1b=0.003776
.ends xfmr1
