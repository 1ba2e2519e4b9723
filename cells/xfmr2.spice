* xfmr2: stage-2 transformer of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt xfmr2 P VCC S VSS
XT1 P VCC S VSS inductor3 w=2.55u s=2.475u d=136.4u nr_r=1 l1=293.3p l2=498.5p k=0.205 q1=28.21 q2=12.55 f0=28.29g csub1=40.35f csub2=40.74f tc1a=0.003798 tc1b=0.003784
.ends xfmr2
