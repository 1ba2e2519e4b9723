* ind3: stage-3 inductor of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl and the drawn layout; edit the design record, not this file.
.subckt ind3 P VCC VSS
XL1 P VCC VSS inductor2 w=2.998u s=2u d=39.73u nr_r=2 inductance=293.9p q=15.52 f0=32.5g csub=24.44f tc1a=0.003796
.ends ind3
