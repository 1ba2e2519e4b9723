* tank1: stage-1 tank of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt tank1 P VCC S VSS
XT1 P VCC S VSS inductor3 w=4.22u s=2.475u d=129.8u nr_r=1 l1=284.2p l2=483.2p k=0.2401 q1=27.61 q2=17.3 f0=27.49g csub1=39.27f csub2=44.61f tc1a=0.003798 tc1b=0.003776
XC1 P VCC cap_cmim w=7.7u l=7.7u
XC2 S VCC cap_cmim w=5.01u l=5.01u
XR1 P VCC VSS rppd w=2u l=0.64u
XR2 S VCC VSS rppd w=2u l=1.36u
.ends tank1
