* xfmr2: stage-2 transformer of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt xfmr2 P VCC S VSS
XT1 P VCC S VSS inductor3 w=2u s=2.475u d=111.7u nr_r=1 l1=224.3p l2=380p k=0.2097 q1=27.46 q2=9.966 f0=30g csub1=32.84f csub2=32.53f tc1a=0.003798 tc1b=0.003786
.ends xfmr2
