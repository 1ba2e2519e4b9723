* bank2p: 4-bit trim bank of load 2's primary of the 28 GHz LNA
* Written by amires netlist from lna28.sized.tcl; edit the design record, not this file.
.subckt bank2p TOP B0 B1 B2 B3 VSS
XC0 TOP n0 cap_cmim w=1.18u l=1.18u
XM0 n0 B0 VSS VSS sg13_lv_nmos w=2.03u l=0.13u ng=2
XR0 n0 VSS VSS rhigh w=0.5u l=18u
XC1 TOP n1 cap_cmim w=1.18u l=1.18u m=2
XM1 n1 B1 VSS VSS sg13_lv_nmos w=2.03u l=0.13u ng=2 m=2
XR1 n1 VSS VSS rhigh w=0.5u l=18u
XC2 TOP n2 cap_cmim w=1.18u l=1.18u m=4
XM2 n2 B2 VSS VSS sg13_lv_nmos w=2.03u l=0.13u ng=2 m=4
XR2 n2 VSS VSS rhigh w=0.5u l=18u
XC3 TOP n3 cap_cmim w=1.18u l=1.18u m=8
XM3 n3 B3 VSS VSS sg13_lv_nmos w=2.03u l=0.13u ng=2 m=8
XR3 n3 VSS VSS rhigh w=0.5u l=18u
.ends bank2p
