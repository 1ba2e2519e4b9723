* lna: the 28 GHz LNA, three npn13G2 stages with their loads and bias
* Written by amires netlist from lna28.sized.tcl; edit the design record, not this file.
* The bank cells are not placed yet: each tank MIM holds its bank's capacitance at code 8.
.subckt lna RFIN RFOUT VCC VSS
* STAGE 1
XCblock RFIN in cap_cmim w=25.77u l=25.77u
XLg in b1 VSS inductor2 w=5u s=3u d=88.57u nr_r=1 inductance=203.7p q=17.97 f0=29.23g csub=24.89f tc1a=0.0038
* Loss below the band, where the base has a negative resistance
XRdamp b1 bd VSS rppd w=2u l=7.47u
XCdamp bd VSS cap_cmim w=25.77u l=25.77u
XQ1_1 c1 b1 e1 VSS npn13G2 Nx=2
XQ1_2 c1 b1 e1 VSS npn13G2 Nx=2
XQ1_3 c1 b1 e1 VSS npn13G2 Nx=2
XQ1_4 c1 b1 e1 VSS npn13G2 Nx=2
XLe e1 tail1 VSS inductor2 w=5u s=3u d=59.13u nr_r=1 inductance=125p q=15.92 f0=29.23g csub=17.23f tc1a=0.0038
Xload1 c1 VCC s1 VSS xfmr1
XC1p c1 VCC cap_cmim w=4.51u l=4.51u
XR1p c1 VCC VSS rppd w=2u l=5.1u
XC1s s1 VCC cap_cmim w=5u l=5u
XR1s s1 VCC VSS rppd w=2u l=1.37u
XCd1 VCC VSS cap_cmim w=30u l=30u m=2
* STAGE 2
XCc2 c1 b2 cap_cmim w=25.77u l=25.77u
XQ2_1 c2 b2 tail2 VSS npn13G2 Nx=1
XQ2_2 c2 b2 tail2 VSS npn13G2 Nx=1
Xload2 c2 VCC s2 VSS xfmr2
XC2p c2 VCC cap_cmim w=4.33u l=4.33u
XR2p c2 VCC VSS rppd w=2u l=4.74u
XC2s s2 VCC cap_cmim w=4.76u l=4.76u
XR2s s2 VCC VSS rppd w=2u l=3.93u
XCd2 VCC VSS cap_cmim w=30u l=30u m=2
* STAGE 3
XCc3 c2 b3 cap_cmim w=25.77u l=25.77u
XQ3_1 c3 b3 tail3 VSS npn13G2 Nx=1
XQ3_2 c3 b3 tail3 VSS npn13G2 Nx=1
XQ3_3 c3 b3 tail3 VSS npn13G2 Nx=1
Xload3 c3 VCC VSS ind3
XC3p c3 VCC cap_cmim w=6.9u l=6.9u
XR3p c3 VCC VSS rppd w=2u l=0.53u
XCout c3 RFOUT cap_cmim w=7.18u l=7.18u
XCd3 VCC VSS cap_cmim w=30u l=30u m=2
* BIAS
* Master, fed from one VBE above VSS
XRv VCC d VSS rppd w=1u l=15.3u
XQv d d VSS VSS npn13G2 Nx=1
XRm d g VSS rppd w=1u l=34.76u
XMm g g VSS VSS sg13_lv_nmos w=20u l=1u
* Sink of stage 1
XMe1 tail1 g se1 VSS sg13_lv_nmos w=100u l=1u m=18
XRs1 se1 VSS VSS rppd w=40u l=1.73u
XCe1 tail1 VSS cap_cmim w=30u l=30u m=8
XRb1 VCC b1 VSS rppd w=1u l=19.19u
* Sink of stage 2
XMe2 tail2 g se2 VSS sg13_lv_nmos w=100u l=1u m=6
XRs2 se2 VSS VSS rppd w=40u l=5.75u
XCe2 tail2 VSS cap_cmim w=30u l=30u m=8
XRb2 VCC b2 VSS rppd w=1u l=19.19u
* Sink of stage 3
XMe3 tail3 g se3 VSS sg13_lv_nmos w=100u l=1u m=21
XRs3 se3 VSS VSS rppd w=40u l=1.33u
XCe3 tail3 VSS cap_cmim w=30u l=30u m=8
XRb3 VCC b3 VSS rppd w=1u l=19.19u
.ends lna
