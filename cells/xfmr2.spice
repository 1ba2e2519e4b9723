* xfmr2: stage-2 transformer of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt xfmr2 P VCC S VSS
XT1 P VCC S VSS inductor3 w=2.489u s=2.475u d=134.6u nr_r=1 l1=287.8p l2=489.3p k=0.205 q1=28.14 q2=12.28 f0=28.38g csub1=39.77f csub2=40.05f tc1a=0.003798 tc1b=0.003785
.ends xfmr2
