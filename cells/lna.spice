* lna: the 28 GHz LNA, three npn13G2 stages with their loads and bias
* Written by amires netlist from lna28.sized.tcl; edit the design record, not this file.
* The trim banks are not built: each tank MIM holds its bank's capacitance at code 8.
.subckt lna RFIN RFOUT VCC VSS
* STAGE 1
XCblock RFIN in cap_cmim w=25.77u l=25.77u
XLg in b1 VSS inductor2 w=5u s=3u d=94.33u nr_r=1 inductance=220p q=18.3 f0=29.23g csub=26.39f tc1a=0.0038
* Loss below the band, where the base has a negative resistance
XRdamp b1 bd VSS rppd w=2u l=7.47u
XCdamp bd VSS cap_cmim w=25.77u l=25.77u
XQ1_1 c1 b1 e1 VSS npn13G2 Nx=2
XQ1_2 c1 b1 e1 VSS npn13G2 Nx=2
XQ1_3 c1 b1 e1 VSS npn13G2 Nx=2
XQ1_4 c1 b1 e1 VSS npn13G2 Nx=2
XLe e1 VSS VSS inductor2 w=5u s=3u d=59.13u nr_r=1 inductance=125p q=15.92 f0=29.23g csub=17.23f tc1a=0.0038
Xload1 c1 VCC s1 VSS xfmr1
XC1p c1 VCC cap_cmim w=4.55u l=4.55u
XR1p c1 VCC VSS rppd w=2u l=3.66u
XC1s s1 VCC cap_cmim w=5.09u l=5.09u
XR1s s1 VCC VSS rppd w=2u l=1.34u
XCd1 VCC VSS cap_cmim w=30u l=30u m=2
* STAGE 2
XCc2 c1 b2 cap_cmim w=25.77u l=25.77u
XQ2_1 c2 b2 VSS VSS npn13G2 Nx=1
XQ2_2 c2 b2 VSS VSS npn13G2 Nx=1
Xload2 c2 VCC s2 VSS xfmr2
XC2p c2 VCC cap_cmim w=4.3u l=4.3u
XR2p c2 VCC VSS rppd w=2u l=5.17u
XC2s s2 VCC cap_cmim w=4.69u l=4.69u
XR2s s2 VCC VSS rppd w=2u l=3.94u
XCd2 VCC VSS cap_cmim w=30u l=30u m=2
* STAGE 3
XCc3 c2 b3 cap_cmim w=25.77u l=25.77u
XQ3_1 c3 b3 VSS VSS npn13G2 Nx=1
XQ3_2 c3 b3 VSS VSS npn13G2 Nx=1
XQ3_3 c3 b3 VSS VSS npn13G2 Nx=1
Xload3 c3 VCC VSS ind3
XC3p c3 VCC cap_cmim w=6.98u l=6.98u
XR3p c3 VCC VSS rppd w=2u l=0.58u
XCout c3 RFOUT cap_cmim w=7.19u l=7.19u
XCd3 VCC VSS cap_cmim w=30u l=30u m=2
* BIAS
* PTAT core
XQa_1 a a VSS VSS npn13G2 Nx=1
XQa_2 a a VSS VSS npn13G2 Nx=1
XQa_3 a a VSS VSS npn13G2 Nx=1
XQa_4 a a VSS VSS npn13G2 Nx=1
XQa_5 a a VSS VSS npn13G2 Nx=1
XQa_6 a a VSS VSS npn13G2 Nx=1
XQa_7 a a VSS VSS npn13G2 Nx=1
XQa_8 a a VSS VSS npn13G2 Nx=1
XQb_1 b a ep VSS npn13G2 Nx=8
XQb_2 b a ep VSS npn13G2 Nx=8
XQb_3 b a ep VSS npn13G2 Nx=8
XQb_4 b a ep VSS npn13G2 Nx=8
XQb_5 b a ep VSS npn13G2 Nx=8
XQb_6 b a ep VSS npn13G2 Nx=8
XQb_7 b a ep VSS npn13G2 Nx=8
XQb_8 b a ep VSS npn13G2 Nx=8
XRp ep VSS VSS rppd w=1u l=3.91u
XMa a b VCC VCC sg13_lv_pmos w=120u l=2u m=2
XMb b b VCC VCC sg13_lv_pmos w=120u l=2u m=2
* Start-up: while the sensing leg carries no current, XMs pulls the mirror's gate down
XMd d b VCC VCC sg13_lv_pmos w=5u l=1u
XRd d VSS VSS rppd w=0.5u l=295.11u
XRs s VCC VSS rppd w=0.5u l=393.57u
XMk s d VSS VSS sg13_lv_nmos w=1u l=0.5u
XMs b s VSS VSS sg13_lv_nmos w=0.5u l=1u
* Reference of stage 1
XMr1 x1 b VCC VCC sg13_lv_pmos w=120u l=2u m=6
XQr1 x1 br1 er1 VSS npn13G2 Nx=1
XRe1 er1 VSS VSS rppd w=1u l=0.91u
XRn1 x1 br1 VSS rppd w=1u l=466.8u
XCx1 x1 VSS cap_cmim w=19.95u l=19.95u
XRb1 x1 b1 VSS rppd w=1u l=19.19u
* Reference of stage 2
XMr2 x2 b VCC VCC sg13_lv_pmos w=120u l=2u m=6
XQr2 x2 br2 er2 VSS npn13G2 Nx=1
XRe2 er2 VSS VSS rppd w=1u l=1.1u
XRn2 x2 br2 VSS rppd w=1u l=466.8u
XCx2 x2 VSS cap_cmim w=19.95u l=19.95u
XRb2 x2 b2 VSS rppd w=1u l=58.11u
* Reference of stage 3
XMr3 x3 b VCC VCC sg13_lv_pmos w=120u l=2u m=6
XQr3 x3 br3 er3 VSS npn13G2 Nx=1
XRe3 er3 VSS VSS rppd w=1u l=2.74u
XRn3 x3 br3 VSS rppd w=1u l=551.14u
XCx3 x3 VSS cap_cmim w=19.95u l=19.95u
XRb3 x3 b3 VSS rppd w=1u l=19.19u
.ends lna
