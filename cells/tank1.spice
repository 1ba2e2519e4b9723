* tank1: stage-1 tank of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt tank1 P VCC S VSS
XT1 P VCC S VSS inductor3 w=2.21u s=2.475u d=125.4u nr_r=1 l1=261.5p l2=444.7p k=0.2052 q1=26.94 q2=10.67 f0=27.38g csub1=36.96f csub2=36.74f tc1a=0.003798 tc1b=0.003786
XC1 P VCC cap_cmim w=8.22u l=8.22u
XC2 S VCC cap_cmim w=5.64u l=5.64u
XR1 P VCC VSS rppd w=2u l=2.42u
XR2 S VCC VSS rppd w=2u l=3.8u
.ends tank1
