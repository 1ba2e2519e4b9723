* xfmr1: stage-1 transformer of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt xfmr1 P VCC S VSS
XT1 P VCC S VSS inductor3 w=2.29u s=2.475u d=127.8u nr_r=1 l1=268.3p l2=456p k=0.2052 q1=26.62 q2=10.85 f0=26.58g csub1=37.69f csub2=37.61f tc1a=0.003798 tc1b=0.003785
.ends xfmr1
