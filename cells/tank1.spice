* tank1: stage-1 tank of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt tank1 P VCC S VSS
XT1 P VCC S VSS inductor3 w=2.079u s=2.475u d=121.5u nr_r=1 l1=250.5p l2=425.7p k=0.205 q1=27.31 q2=10.3 f0=28.5g csub1=35.75f csub2=35.33f tc1a=0.003798 tc1b=0.003786
XC1 P VCC cap_cmim w=8.06u l=8.06u
XC2 S VCC cap_cmim w=5.56u l=5.56u
XR1 P VCC VSS rppd w=2u l=2.4u
XR2 S VCC VSS rppd w=2u l=3.88u
.ends tank1
