* ind3: stage-3 inductor of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt ind3 P VCC VSS
XL1 P VCC VSS inductor2 w=6u s=3u d=61.73u nr_r=1 inductance=129.3p q=19.77 f0=32.01g csub=18.92f tc1a=0.0038
.ends ind3
