* LNA operating point: supply current, largest VCE and each stage's current
.include benches/supply.inc
X1 rfin rfout vcc vss lna
Vsupply vcc_board 0 dc {vdd}
Rsource rfin vss 50
Rload rfout vss 50

.control
op
let icc_ma = -i(Vsupply) * 1e3
* Each stage and the core's XQa are arrays of units
let ic1_ma = (@q.x1.xq1_1.qnpn13g2[ic] + @q.x1.xq1_2.qnpn13g2[ic] + @q.x1.xq1_3.qnpn13g2[ic] + @q.x1.xq1_4.qnpn13g2[ic]) * 1e3
let ic2_ma = (@q.x1.xq2_1.qnpn13g2[ic] + @q.x1.xq2_2.qnpn13g2[ic]) * 1e3
let ic3_ma = (@q.x1.xq3_1.qnpn13g2[ic] + @q.x1.xq3_2.qnpn13g2[ic] + @q.x1.xq3_3.qnpn13g2[ic]) * 1e3
let core_ua = (@q.x1.xqa_1.qnpn13g2[ic] + @q.x1.xqa_2.qnpn13g2[ic] + @q.x1.xqa_3.qnpn13g2[ic] + @q.x1.xqa_4.qnpn13g2[ic] + @q.x1.xqa_5.qnpn13g2[ic] + @q.x1.xqa_6.qnpn13g2[ic] + @q.x1.xqa_7.qnpn13g2[ic] + @q.x1.xqa_8.qnpn13g2[ic]) * 1e6
let iref1_ua = @q.x1.xqr1.qnpn13g2[ic] * 1e6
let iref2_ua = @q.x1.xqr2.qnpn13g2[ic] * 1e6
let iref3_ua = @q.x1.xqr3.qnpn13g2[ic] * 1e6

* Every npn13G2 of the cell
let vce = vector(8)
let vce[0] = v(x1.c1) - v(x1.e1)
let vce[1] = v(x1.c2) - v(vss)
let vce[2] = v(x1.c3) - v(vss)
let vce[3] = v(x1.a) - v(vss)
let vce[4] = v(x1.b) - v(x1.ep)
let vce[5] = v(x1.x1) - v(x1.er1)
let vce[6] = v(x1.x2) - v(x1.er2)
let vce[7] = v(x1.x3) - v(x1.er3)
let vce_max_v = vecmax(vce)
print icc_ma vce_max_v ic1_ma ic2_ma ic3_ma core_ua iref1_ua iref2_ua iref3_ua
.endc
.end
