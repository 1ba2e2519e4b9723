* tank1: stage-1 tank of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt tank1 P VCC S VSS
XT1 P VCC S VSS inductor3 w=4.228u s=2.475u d=130.2u nr_r=1 l1=285.3p l2=485.1p k=0.2399 q1=27.66 q2=17.36 f0=27.53g csub1=39.39f csub2=44.76f tc1a=0.003798 tc1b=0.003776
XC1 P VCC cap_cmim w=7.66u l=7.66u
XC2 S VCC cap_cmim w=4.95u l=5u
XR1 P VCC VSS rppd w=2u l=0.64u
XR2 S VCC VSS rppd w=2u l=1.37u
.ends tank1
