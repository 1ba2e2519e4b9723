* LNA operating point: supply current, largest VCE and each stage's current
.include benches/supply.inc
X1 rfin rfout vcc vss lna
Vsupply vcc_board 0 dc {vdd}
Rsource rfin vss 50
Rload rfout vss 50

.control
op
let icc_ma = -i(Vsupply) * 1e3
* Each stage's current is the sum over its units
let ic1_ma = (@q.x1.xq1_1.qnpn13g2[ic] + @q.x1.xq1_2.qnpn13g2[ic] + @q.x1.xq1_3.qnpn13g2[ic] + @q.x1.xq1_4.qnpn13g2[ic]) * 1e3
let ic2_ma = (@q.x1.xq2_1.qnpn13g2[ic] + @q.x1.xq2_2.qnpn13g2[ic]) * 1e3
let ic3_ma = (@q.x1.xq3_1.qnpn13g2[ic] + @q.x1.xq3_2.qnpn13g2[ic] + @q.x1.xq3_3.qnpn13g2[ic]) * 1e3
let master_ua = @n.x1.xmm.nsg13_lv_nmos[ids] * 1e6

* Every npn13G2 of the cell
let vce = vector(4)
let vce[0] = v(x1.c1) - v(x1.e1)
let vce[1] = v(x1.c2) - v(x1.tail2)
let vce[2] = v(x1.c3) - v(x1.tail3)
let vce[3] = v(x1.d) - v(vss)
let vce_max_v = vecmax(vce)

* Headroom of each sink, and the stages' collector-base voltage
let vds = vector(3)
let vds[0] = v(x1.tail1) - v(x1.se1)
let vds[1] = v(x1.tail2) - v(x1.se2)
let vds[2] = v(x1.tail3) - v(x1.se3)
let vds_min_v = vecmin(vds)
let vcb = vector(3)
let vcb[0] = v(x1.c1) - v(x1.b1)
let vcb[1] = v(x1.c2) - v(x1.b2)
let vcb[2] = v(x1.c3) - v(x1.b3)
let vcb_min_v = vecmin(vcb)
print icc_ma vce_max_v ic1_ma ic2_ma ic3_ma master_ua vds_min_v vcb_min_v
.endc
.end
