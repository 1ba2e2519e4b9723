* xfmr1: stage-1 transformer of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt xfmr1 P VCC S VSS
XT1 P VCC S VSS inductor3 w=3.359u s=2.475u d=116.2u nr_r=1 l1=243.3p l2=413.7p k=0.235 q1=26.87 q2=14.28 f0=27.88g csub1=34.86f csub2=37.93f tc1a=0.003798 tc1b=0.003779
.ends xfmr1
