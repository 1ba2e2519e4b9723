* tank1: stage-1 tank of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt tank1 P VCC S VSS
XT1 P VCC S VSS inductor3 w=4.158u s=2.475u d=128.6u nr_r=1 l1=280.4p l2=476.7p k=0.2399 q1=27.5 q2=17.05 f0=27.44g csub1=38.87f csub2=44.03f tc1a=0.003798 tc1b=0.003776
XC1 P VCC cap_cmim w=7.79u l=7.79u
XC2 S VCC cap_cmim w=5.11u l=5.11u
XR1 P VCC VSS rppd w=2u l=0.63u
XR2 S VCC VSS rppd w=2u l=1.34u
.ends tank1
