* Supply network of the LNA benches: one bond wire with its pad on VCC and
* one on VSS. The bench drives vcc_board; the cell sits on vcc and vss.
Lvcc vcc_board vcc_wire 0.5n
Rvcc vcc_wire vcc 0.2
Cpad_vcc vcc vss 60f
Lvss vss vss_wire 0.5n
Rvss vss_wire 0 0.2
