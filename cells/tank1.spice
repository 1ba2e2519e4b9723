* tank1: stage-1 tank of the 28 GHz LNA
* Written by amires netlist from lna28.tcl and the drawn layout; edit the record, not this file.
.subckt tank1 P VCC S VSS
XT1 P VCC S VSS inductor3 w=2.5u s=2.475u d=111u nr_r=1 l1=225.2p l2=312.1p k=0.1822 q1=27.52 q2=10.79 f0=30g csub1=32.9f csub2=30.56f tc1a=0.003798 tc1b=0.00378
XC1 P VCC cap_cmim w=8.13u l=8.13u
XC2 S VCC cap_cmim w=6.6u l=6.6u
XR1 P VCC VSS rppd w=2u l=4.9u
XR2 S VCC VSS rppd w=2u l=4.01u
.ends tank1
