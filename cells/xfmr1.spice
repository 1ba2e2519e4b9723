* xfmr1: stage-1 transformer of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt xfmr1 P VCC S VSS
XT1 P VCC S VSS inductor3 w=4.228u s=2.475u d=130.2u nr_r=1 l1=285.3p l2=485.1p k=0.2399 q1=27.66 q2=17.36 f0=27.53g csub1=39.39f csub2=44.76f tc1a=0.003798 tc1b=0.003776
.ends xfmr1
