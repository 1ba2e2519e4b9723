* ind3: stage-3 inductor of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt ind3 P VCC VSS
XL1 P VCC VSS inductor2 w=6u s=3u d=61.82u nr_r=1 inductance=129.5p q=19.75 f0=31.95g csub=18.94f tc1a=0.0038
.ends ind3
