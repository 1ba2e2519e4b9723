* xfmr2: stage-2 transformer of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt xfmr2 P VCC S VSS
XT1 P VCC S VSS inductor3 w=2.14u s=2.475u d=123.2u nr_r=1 l1=255.2p l2=433.8p k=0.2052 q1=27.13 q2=10.47 f0=27.97g csub1=36.26f csub2=35.94f tc1a=0.003798 tc1b=0.003786
.ends xfmr2
