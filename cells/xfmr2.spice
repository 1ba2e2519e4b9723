* xfmr2: stage-2 transformer of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt xfmr2 P VCC S VSS
XT1 P VCC S VSS inductor3 w=2.5u s=2.475u d=135u nr_r=1 l1=289p l2=491.4p k=0.2049 q1=28.14 q2=12.33 f0=28.34g csub1=39.9f csub2=40.2f tc1a=0.003798 tc1b=0.003785
.ends xfmr2
