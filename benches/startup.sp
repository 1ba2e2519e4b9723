* LNA start-up: VCC ramps from 0 in 1 us; settled is 1 when the supply
* current and each stage's current 5 us later lie within 5% of the
* operating point
.include benches/supply.inc
X1 rfin rfout vcc vss lna
Vsupply vcc_board 0 dc {vdd} pwl(0 0 1u {vdd})
Rsource rfin vss 50
Rload rfout vss 50

.control
* op takes the dc value, tran starts from the pwl at 0; each stage's
* current is the sum over its units
op
let ic1 = @q.x1.xq1_1.qnpn13g2[ic] + @q.x1.xq1_2.qnpn13g2[ic] + @q.x1.xq1_3.qnpn13g2[ic] + @q.x1.xq1_4.qnpn13g2[ic]
let ic2 = @q.x1.xq2_1.qnpn13g2[ic] + @q.x1.xq2_2.qnpn13g2[ic]
let ic3 = @q.x1.xq3_1.qnpn13g2[ic] + @q.x1.xq3_2.qnpn13g2[ic] + @q.x1.xq3_3.qnpn13g2[ic]
set icc_op = "$&i(vsupply)"
set ic1_op = "$&ic1"
set ic2_op = "$&ic2"
set ic3_op = "$&ic3"

save i(vsupply) @q.x1.xq1_1.qnpn13g2[ic] @q.x1.xq1_2.qnpn13g2[ic] @q.x1.xq1_3.qnpn13g2[ic] @q.x1.xq1_4.qnpn13g2[ic] @q.x1.xq2_1.qnpn13g2[ic] @q.x1.xq2_2.qnpn13g2[ic] @q.x1.xq3_1.qnpn13g2[ic] @q.x1.xq3_2.qnpn13g2[ic] @q.x1.xq3_3.qnpn13g2[ic]
tran 2n 6u
let ic1 = @q.x1.xq1_1.qnpn13g2[ic] + @q.x1.xq1_2.qnpn13g2[ic] + @q.x1.xq1_3.qnpn13g2[ic] + @q.x1.xq1_4.qnpn13g2[ic]
let ic2 = @q.x1.xq2_1.qnpn13g2[ic] + @q.x1.xq2_2.qnpn13g2[ic]
let ic3 = @q.x1.xq3_1.qnpn13g2[ic] + @q.x1.xq3_2.qnpn13g2[ic] + @q.x1.xq3_3.qnpn13g2[ic]
meas tran icc_end find i(vsupply) at=6u
meas tran ic1_end find ic1 at=6u
meas tran ic2_end find ic2 at=6u
meas tran ic3_end find ic3 at=6u

let within_icc = abs(icc_end / $icc_op - 1) <= 0.05
let within1 = abs(ic1_end / $ic1_op - 1) <= 0.05
let within2 = abs(ic2_end / $ic2_op - 1) <= 0.05
let within3 = abs(ic3_end / $ic3_op - 1) <= 0.05
let settled = within_icc * within1 * within2 * within3
let icc_end_ma = -icc_end * 1e3
let icc_op_ma = -$icc_op * 1e3
print settled icc_op_ma icc_end_ma
.endc
.end
