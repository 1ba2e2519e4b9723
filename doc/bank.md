# The trim banks and the trim register

Each tank side of the LNA has a 4-bit bank that trims its resonance: bank1p and bank1s on load 1's primary and secondary, bank2p and bank2s on load 2's, and bank3 on the stage-3 tank. Bit k holds 2^k unit cap_cmim, each in series with a unit sg13_lv_nmos switch to VSS, and one hold rhigh from the bit's switched node to VSS. A bit that is set puts its MIMs across the tank, and a bit that is clear leaves them in series with the off switches' capacitance. The hold keeps the switched node at VSS while the switch is off, so the node has a defined DC level and the off switch sees no forward bias.

| port | use |
|---|---|
| TOP | the tank's hot end (c1, s1, c2, s2 or c3 in the LNA) |
| B0 to B3 | the code's bits, active high at VCC, B0 the LSB |
| VSS | the switches' sources and body, and the hold's return |

The LNA's netlist (cells/lna.spice) does not place the bank cells yet, because the loads are not sized with the cells in the circuit (below). Each tank MIM holds its bank's capacitance at code 8, and the LNA has no trim ports. With the cells placed (amires::circuit::ideal_banks at 0, as `amires size` sets it for its report), the LNA gains the ports T1_0 to T1_3, which drive both banks of load 1, T2_0 to T2_3 for load 2 and T3_0 to T3_3 for the stage-3 tank, and every bench holds them at code 8 from sources at the corner's supply unless it sets another code. On the chip the register (below) drives them. Code 8 is the nominal tuning.

## Sizing

`amires size` sizes the banks from each side's bank capacitance at code 8 (doc/sizing.md). The design record gives each load's bank Q at 28 GHz with every bit on (lna.bank.q), the switch's length and fingers, and the hold's size.

1. For each load, the unit switch's width per farad of unit MIM is found on a bank of 5 fF units alone, by a secant on its Q at code 15 at typ.
2. The same bank at codes 0, 8 and 15 at typ, slow_hot and fast_cold gives its capacitance at each code over its capacitance at code 8 at typ. The share of a tank that the bank must hold at code 8 is the least for which code 15 lowers and code 0 raises the tank's resonance by lna.bank.range at every corner, with the rest of the tank taken as not scaling.
3. The share kept is that one, capped by lna.bank.most. Each side's bank is then the share of its tank, or the bank of unit MIMs at the smallest side where that is larger. That side is 1.15 um, because 1.14 um (the kit's MIM.a) gives 1.2996 um2, under MIM.f's 1.30 um2.
4. Each bank's unit MIM follows from its capacitance at code 8, and its switch from the width per farad, on the 10 nm grid. One ngspice run of the bank alone at typ gives the C and Q at codes 0, 8 and 15 that the sized record states. These are the schematic bank's figures. The drawn cells hold more capacitance at every code, from their wiring at TOP and at the switched nodes, which neither the record nor the tank MIMs count.

The passes in the circuit run with ideal banks. With the bank cells in the circuit, every sizing of this change failed on load 1's primary: with lna.bank.most from 0.225 to 0.32, bank Qs from 3 to 12 and stage 1's Q1 from 1.75 to 2.2, it missed its Q with no rppd (2.03 to 2.13 against 2.1 or 2.2) or its tuning did not settle. The rest at its hot end changes steeply across the band (in the first pass with bank Qs of 12, its conductance at 27 GHz is 10.8 mS against 8.6 mS with ideal banks, and its capacitance falls from 93 to 65 fF from 24 to 28 GHz against 87 to 72 fF), because the banks' loss on load 2 lowers the Miller conductance that stage 2 puts on load 1's primary. With the tunings of a pass allowed to keep no rppd or their best step (tried in copies and not kept, because it eases the tuning's check), three such sizings reached the third or fourth pass, and one that first settled on ideal banks went on with the cells to the 14th. Each then stopped where load 1's primary tank fell to 99 to 103 fF and left no room for its bank. With the cells placed in the LNA of the sized record, the in-circuit check misses load 1's primary by +5.2% in f0 and -17.3% in Q and load 2's primary by -17.9% in Q, mostly from the banks' loss (Q about 10 at code 8).

## The range

A real switch keeps an off bit's MIM in series with its own capacitance, and at slow_hot a gate at 1.08 V leaves the on switch's resistance high. A bank alone at code 0 therefore keeps about 0.4 of its capacitance at code 8, and code 15 adds about 0.5 of it, where ideal switches give 0 and 0.875. An 8% shift either way at every corner needs a bank of at least 37% of each tank, at a bank Q of 3 with a hold of 5 um, and 54.7% at the record's Q of 8 and hold of 18 um (reports/bank_range.md). The primary's devices hold about half of its tank, so such a bank needs a larger tank, that is a smaller L1. The nested transformer of the record's form draws no L1 under 235.6 pH at load 1's k, which leaves at most 35.3% of load 1's primary tank to a bank. A share near the largest that fits did not settle in the sizing, because the rest at load 1's primary then varies steeply across the band. The design record keeps the share at 22.5%, the share of the plan's ideal bank (the needed share at its bank Qs is 54.7% on loads 1 and 2 and 44.7% on load 3). With the bank cells in the LNA of the sized record, the secondaries move by +7.1 to +8.6% at code 0 and -4.9 to -5.8% at code 15, the primaries by +3.2 to +5.0% and -2.5 to -3.7%, and the stage-3 tank by +5.5 to +7.1% and -3.8 to -5.0% (reports/sizing.md, at typ, slow_hot and fast_cold). The own rows trim_range_up and trim_range_down, which hold the least shift over the five sides to 8%, come with the bank cells in the LNA.

The devices sit on the primaries alone, so the corners and mismatch move each primary against its secondary, and one code per load moves both sides together. reports/xi.md gives how far xi moves over the corners and 20 samples, and the ripple of Z11 that this costs.

## The range bench

`tclsh bin/amires bench range --wiring designs/lna28.sized.tcl` is to run under signoff at typ, slow_hot and fast_cold once the bank cells are in the LNA. For each side it writes the sign-off's netlist with that load's k at 0, drives 1 A into the hot end with every bank at codes 0, 8 and 15 in one ngspice session (alterparam and reset between them), and takes f0 by the in-circuit check's measure. It prints each side's f0 at code 8, its rise at code 0 and its fall at code 15 in percent, and up_pct and down_pct, the least over the sides.

## The trim register

rtl/trim_register.v is a 12-bit serial-in, parallel-out shift register. `make views` builds it for ngspice's d_cosim with Verilator (ngspice's vlnggen) into build/trim_register/.

| port | use |
|---|---|
| clk | shifts the chain by one bit at its rising edge |
| din | serial data, MSB first: T3[3] first, T1[0] last |
| le | at a rising clk edge, copies the chain as it stood before that edge, so it is raised for an edge after the twelfth bit |
| rst_n | active low; loads code 8 into the chain and every output |
| t1[3:0], t2[3:0], t3[3:0] | the codes of loads 1, 2 and 3 |

benches/register.sp drives the register through adc bridges and reads its outputs through dac bridges at 1.2 V. It reads the reset state, then shifts in three sets of codes, in which each bank takes 1, 3 and 11 once (codes that differ from their bit reversal), and reads each set back before the next latch. tests/register.test runs it, and the planted fault trim_bits_reversed (tests/faults/trim_bits_reversed.patch) reverses the outputs' bit order, which that test catches. The specification's row for the fault, calibration, needs the code search, which is not built.
