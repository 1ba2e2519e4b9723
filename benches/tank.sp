* Z11 of the stage-1 tank: 1 A AC into the primary, VCC at AC ground

X1 p vcc s 0 tank1
Vcc vcc 0 dc {vdd} ac 0
I1 0 p dc 0 ac 1

.control
ac lin 5001 10g 60g
let z11 = mag(v(p))
wrdata z11.data z11
.endc
.end
