* Trim register read back at 1.2 V after reset and after three serial loads

* The Verilator model of rtl/trim_register.v, built by make. The path is
* relative to the project's root, which the control block makes the
* working folder before the run.
.model trim_register d_cosim simulation="build/trim_register/trim_register.so"
.model to_digital adc_bridge(in_low=0.4 in_high=0.8)
.model to_analog dac_bridge(out_low=0 out_high=1.2)

* STIMULUS
* Rising clock edges at 5 ns + 10 ns * m. Every input changes 4 ns before
* the edge that samples it.
Vclk clk 0 PULSE(0 1.2 4.95n 0.1n 0.1n 4.9n 10n)
Vrst rst_n 0 PWL(0 0 51n 0 51.1n 1.2)
Vle le 0 PWL(0 0 181n 0 181.1n 1.2 191n 1.2 191.1n 0
+ 321n 0 321.1n 1.2 331n 1.2 331.1n 0
+ 461n 0 461.1n 1.2 471n 1.2 471.1n 0)
* One line a bank, MSB first
Vdin din 0 PWL(0 0 61n 0
* load 1: T3 = 11, T2 = 3, T1 = 1
+ 61.1n 1.2 71n 1.2  71.1n 0 81n 0  81.1n 1.2 91n 1.2  91.1n 1.2 101n 1.2
+ 101.1n 0 111n 0  111.1n 0 121n 0  121.1n 1.2 131n 1.2  131.1n 1.2 141n 1.2
+ 141.1n 0 151n 0  151.1n 0 161n 0  161.1n 0 171n 0  171.1n 1.2 181n 1.2  181.1n 0
* load 2: T3 = 1, T2 = 11, T1 = 3
+ 201n 0  201.1n 0 211n 0  211.1n 0 221n 0  221.1n 0 231n 0  231.1n 1.2 241n 1.2
+ 241.1n 1.2 251n 1.2  251.1n 0 261n 0  261.1n 1.2 271n 1.2  271.1n 1.2 281n 1.2
+ 281.1n 0 291n 0  291.1n 0 301n 0  301.1n 1.2 311n 1.2  311.1n 1.2 321n 1.2  321.1n 0
* load 3: T3 = 3, T2 = 1, T1 = 11
+ 341n 0  341.1n 0 351n 0  351.1n 0 361n 0  361.1n 1.2 371n 1.2  371.1n 1.2 381n 1.2
+ 381.1n 0 391n 0  391.1n 0 401n 0  401.1n 0 411n 0  411.1n 1.2 421n 1.2
+ 421.1n 1.2 431n 1.2  431.1n 0 441n 0  441.1n 1.2 451n 1.2  451.1n 1.2 461n 1.2  461.1n 0)

* REGISTER
Ain [clk rst_n din le] [clk_d rst_n_d din_d le_d] to_digital
Adut [clk_d rst_n_d din_d le_d]
+ [t1_3_d t1_2_d t1_1_d t1_0_d t2_3_d t2_2_d t2_1_d t2_0_d t3_3_d t3_2_d t3_1_d t3_0_d] trim_register
Aout [t1_3_d t1_2_d t1_1_d t1_0_d t2_3_d t2_2_d t2_1_d t2_0_d t3_3_d t3_2_d t3_1_d t3_0_d]
+ [t1_3 t1_2 t1_1 t1_0 t2_3 t2_2 t2_1 t2_0 t3_3 t3_2 t3_1 t3_0] to_analog

* Codes from the output levels
Bcode1 code1 0 V = 8*u(v(t1_3)-0.6) + 4*u(v(t1_2)-0.6) + 2*u(v(t1_1)-0.6) + u(v(t1_0)-0.6)
Bcode2 code2 0 V = 8*u(v(t2_3)-0.6) + 4*u(v(t2_2)-0.6) + 2*u(v(t2_1)-0.6) + u(v(t2_0)-0.6)
Bcode3 code3 0 V = 8*u(v(t3_3)-0.6) + 4*u(v(t3_2)-0.6) + 2*u(v(t3_1)-0.6) + u(v(t3_0)-0.6)

.control
set num_threads=1

* signoff writes the project's path in place of $ROOT. A plain run starts
* in the root and finds ROOT set to "." here.
setcs ROOT = .
cd $ROOT
tran 0.5n 500n

* Latch edges at 185, 325 and 465 ns. Each load is read just before the
* next latch edge, which also checks that the outputs held while twelve
* more bits passed through the chain.
meas tran reset_t1 find v(code1) at=48n
meas tran reset_t2 find v(code2) at=48n
meas tran reset_t3 find v(code3) at=48n
meas tran load1_t1 find v(code1) at=323n
meas tran load1_t2 find v(code2) at=323n
meas tran load1_t3 find v(code3) at=323n
meas tran load2_t1 find v(code1) at=463n
meas tran load2_t2 find v(code2) at=463n
meas tran load2_t3 find v(code3) at=463n
meas tran load3_t1 find v(code1) at=495n
meas tran load3_t2 find v(code2) at=495n
meas tran load3_t3 find v(code3) at=495n
.endc
.end
