# Sizing the loads

`amires size` sizes the three loads of the LNA from the design record designs/lna28.tcl and writes the sized record designs/lna28.sized.tcl, which the layout, netlist and extraction steps read. The sized record holds the design record's text, the blocks xfmr1, xfmr2 and ind3 in the form that the generators draw, one block per load with the capacitance and conductance at each hot end, the coils Le and Lg and the shunt MIMs of the input match, and the bias resistors. reports/sizing.md gives the figures of a run. The LNA that is built from it is described in doc/lna.md.

Each load is sized on what it sees in the LNA. The first sizing takes the devices from their two-ports, and then the loads and the input match are sized again in turn on the whole LNA at typ, with its match, bias, supply leads, 50 ohm ports and the record's wiring, until every side of every load sits at its f0. Each step below has its own file in lib/amires/size/.

## Inputs

| key | meaning |
|---|---|
| lna.band | the -3 dB band that the three stages together must hold at typ (25.5 to 33.5 GHz) |
| lna.ripple | the ripple limit (4 dB), the typical target (2.5 dB) and the band it is judged on (26.5 to 32.5 GHz) |
| lna.bank | the bank's range in frequency either way from code 8 (8%), the share of each tank kept as a fixed MIM, the cap on each load's bank share, each load's bank Q with every bit on, the switch's length and fingers, and the hold rhigh |
| stageN.ic, stageN.nx, stageN.units | each stage's collector current, its emitters in all, and the npn13G2 units that they are drawn as |
| stage1.Q1, stage2.Q1 | the Q of each Z11 load's primary tank in the LNA, at most what the coil and the devices give with no rppd |
| stage3.rtank, stage3.Q, stage3.output | the stage-3 tank's resistance at resonance, its Q (the stagger picks it when it is not given) and the share of its conductance that the output match is to take |
| stage3.re | an rppd in stage 3's emitter, in ohm, drawn as parallel units 10 um wide; none when it is not given (the record has none; attempt G of reports/ip1db_attempts.md tried 4 ohm). The first sizing's two-ports leave it out, and the passes in the circuit hold it |
| stageN.wiring | the capacitance of rails and straps at each hot end |
| lna.coupling, lna.decoupling | the MIM between stages and the decoupling MIM at each load's common end |
| input | the range of Le to try, the S11 that the match must reach, the DC block, the loss at the base below the band, and the coil form of Le and Lg |
| bias | the clamp's feed rppd, the master rppd and diode, the sink unit and its current, the emitter bypass MIM, the base feed Rb and the width of the bias rppds |
| geometry | the coil forms that the geometry search varies |
| stage1.form, stage2.form | the transformer form of the stage's load, when it is not the form named transformer |

The record is checked whole before the first ngspice run (size.tcl): besides each key's range, the supply must lie within the least and largest supply of the specification's corners (1.08 to 1.32 V), the ripple target must not lie above the limit, the ripple band must lie inside the band, the range of Le must run upwards, and each stage's units must share its emitters evenly, at most ten to a unit.

## Steps

1. **Devices** (devices.tcl). One ngspice run per stage finds the base voltage that sets the record's collector current at typ and takes the Y-parameters of the stage's npn13G2 units in parallel from 20 to 40 GHz.
2. **Engine** (engine.tcl). `amires search` over k from 0.10 to 0.30 and Q2 from 1 to Q1 gives the k and Q2 of the largest GBW of Z11 with the ripple within the typical target, at xi = 1. The target and not the limit is used, because the coil loss falls to half at fast_cold and deepens the notch.
3. **Stagger** (stagger.tcl). A grid over the resonances of the three loads and the stage-3 Q, refined once, picks the largest least gain over the band, with the ripple of the product of the three |Z| within the target and the band inside its -3 dB edges. Both band edges are points of the grid. The stage-3 tank is held at its stated resistance, so its Q costs no gain in this product, and the grid stops at Q = 5 so that the output match stays broad. Where the record gives stage3.Q, the grid holds it, because a tank of that resistance must hold the device, the coil, the wiring, the output match's parallel part and the bank, and the grid's least Q may leave no room for them.
4. **Hot ends** (hot_ends.tcl). Without a cascode, Cbc ties each collector to its own base's source and to the next base, so neither side is the transistor alone. The first sizing takes them from the two-ports of step 1: the base side of stage n + 1 is Y11 - Y12 Y21 / Yn, with Yn its own collector node, and the collector side of stage n is Y22 - Y12 Y21 / (Y11 + Ys), with Ys the node of load n - 1. Stage 1's base is taken at AC ground there, because its two-port has no Le. The passes of step 12 then take the rest of the LNA at each hot end as it is: the impedance that the in-circuit check measures there, less the admittance of the side's own parts. It is not measured with the load left out, because the load returns to VCC and the devices to VSS, and the decoupling between the two couples them (on the loads of b613662, about 0.7 mS at the stage-3 collector, 5% of its tank).
5. **Loads from the output back** (loads.tcl). In the first sizing stage 3 comes first, because its base side on load 2 depends on its own load, and so on, three times over, each time with the sources of the last. Each tank's capacitance at f0 tunes the coil's parallel inductance L (1 + 1/Qc^2), and is the devices, the wiring and the coil's own capacitance at the hot end over what the bank and the fixed MIM leave, with room for the geometry's tolerance. The secondary's inductance follows from the record's ratio L2 / L1. The coil's capacitance depends on the drawing, so each load is drawn again until it moves by less than 0.05 fF, at most eight times.
6. **Geometry search** (geometry.tcl). For a transformer, Newton steps on the logarithms of L1, L2 and k vary the primary's inner diameter, the secondary's inner diameter and the secondary's width, with the Jacobian from finite differences taken over the step that is left after the geometry is snapped to its grid, at most 12 steps. A form with `arrangement inside` puts the one-turn primary inside the secondary, and the same three sizes are varied (the secondary's inner diameter then sets the gap between the coils, which must keep 3 um). Its ratio L2 / L1 must be far above the drawn form's 1.7, because k near 0.2 needs the secondary well outside a small primary (about 6.5 at k = 0.235). Such a form also carries `margin`, the share of the primary's tank kept as a fixed MIM in place of lna.bank.margin, because the primary's L, and with it the level of Z11, is chosen by it. The primary inside is modelled and not drawn, so `amires layout`, `netlist`, `extract` and `check-layout` refuse a record that holds it (doc/xfmr1.md). For the inductor, secant steps vary the inner diameter. A geometry that the generator can't draw halves the step. The search fails, naming the closest it reached, unless the coil model meets L1, L2 and k within 3%, 3% and 5%.
7. **Tuning** (tuning.tcl). Each side is the coil model (L with the series R of its own Q), its own capacitance and the wiring, the MIM with the bank at code 8, the rppd, for the stage-3 coil the output match's series MIM into 50 ohm, and the rest of the LNA at its hot end, all over the check's sweep. The MIM and the rppd are stepped until the side's resonance lies within 0.05% of f0 and its Q within 0.2% of the target, by the measure of the in-circuit check below, at most 30 steps. A step scales the whole capacitance by the square of the frequency's error and the whole conductance by the Q's, and is halved when it leaves the side further off. A side that misses its Q with no rppd is an error that names the Q it reaches. Where the rest has a wiggle (a high-Q load 2 seen through stage 2's Cbc puts one on load 1's primary), the check's zero of the phase can jump between two crossings, and no MIM then reaches f0 within 0.05%: in a sizing with load 2's Q1 at 8, run in a copy while this change was made and not kept, load 1's primary jumped from 27.87 to 26.93 GHz between two steps. When the 30 steps run out, the best step seen is kept if it lies within the passes' own settling (0.5% and 3%), and otherwise the tuning fails (tests size-tune-jump-kept and size-tune-jump-refused). The record's Q1, Q2 and Q are the Qs that the tuning reaches, so they are always the tank Qs in the LNA (design review T7).
8. **Bank** (bank.tcl). Each side has a 4-bit bank of binary-weighted MIM units with sg13_lv_nmos switches (doc/bank.md). Its switch is sized on a bank alone for the record's Q with every bit on, and its share of the tank is the least that moves f0 by the record's range at codes 0 and 15 at typ, slow_hot and fast_cold by ngspice runs of that bank alone, capped by lna.bank.most. A side whose share would need units under the kit's smallest MIM takes the bank of smallest units. What is left after the bank and the fixed share is the tank's MIM, and a side with less is an error. After each sizing of the loads, each side's unit MIM and switch follow from its bank capacitance, and one run of each bank alone gives the C and Q at codes 0, 8 and 15 that the record states. The passes in the circuit run with ideal banks, a MIM of the bank's capacitance at code 8, because the loads did not settle with the bank cells in the circuit (doc/bank.md).
9. **Output match** (output.tcl). The output match is a series MIM into the 50 ohm port. It must present the stage-3 collector with the share of the tank's conductance that the record gives (stage3.output), so its Q is sqrt(R / 50 - 1) and the MIM is 1 / (w0 50 Q). The tuning takes its admittance as it is at each frequency.
10. **Bias** (bias.tcl). Each stage's sink has one unit for every bias.sink.current of its stage's current, rounded. The source rppd of each sink is found by a secant on log(Ic), with the whole bias network, the three stages (collectors at VCC, Le in stage 1's emitter) in one ngspice run at typ per step, at most eight runs. A stage already within 0.5% of the record's current keeps its rppd, and the search stops when every stage is. Le is the middle of the record's range here, and its DC resistance is under 0.5 ohm.
11. **Input match** (match.tcl). The whole LNA is built from a draft of the sized record with the base of stage 1 taken to a 50 ohm port through a large ideal DC block in place of the match. For each Le of the record's range (65 to 125 pH in steps of 5 pH, each drawn by the inductor's secant search), one `.sp` at typ on the supply leads and with the record's wiring gives the impedance at the base Zb from 25.5 to 33.5 GHz. On each Zb a grid search finds the pi match of least worst S11 over the ripple band: Lg from 60 to 400 pH as its coil model, the shunt MIM cin on the port's side and cbase at the base from 0 to 200 fF, then a finer grid about the best point. S11 falls as Le rises, and so does the gain, so the least Le whose match reaches the record's s11 is kept.
12. **Passes in the circuit** (passes.tcl). The first sizing, the bias and the match give the first draft. Each pass then runs the in-circuit check on the draft and takes the LNA's S21 with the same deck. When every side's f0 lies within 0.5% of the record's, every Q within 3%, and the centre of S21's -3 dB band (the geometric mean of its edges) within 0.5% of the record's band centre, the draft is the sized record. Otherwise every f0 is scaled by the centre's correction, the loads are sized again on what the pass measured at their hot ends (steps 5 to 9), and the match again on those loads (step 11), because the match depends on load 1 through Cbc. From the third pass on, the loads are sized on the mean of the rests of the last two passes: the loads reach each other through the devices' Cbc, and with load 2's primary at Q1 = 8 and the last rest alone the passes swung from one side of the fixed point to the other (in that sizing with Q1 = 8, the eighth pass left load 1's primary 1.6% off its f0 and the stage-3 tank 14% off its Q). At most twelve passes run, and a sizing that does not settle in twelve is an error.

The sized record is written by record.tcl and the report by report.tcl. The report gives each pass, and each side in the circuit at typ, slow_hot and fast_cold with every bank at codes 8, 0 and 15, and the LNA's S21 at those corners.

## The runs

Every ngspice run has its own folder under build/size and one thread. The runs of a step that do not depend on each other run side by side: the three devices, the swings of the three switches, the banks after each sizing of the loads, the base impedance at every Le, the six runs of each pass and the report's runs at its three corners. As many run at once as the machine has processors online (`getconf _NPROCESSORS_ONLN`), unless AMIRES_JOBS gives the count, which must be a whole number of 1 or more. Each step writes all its decks first and reads the results in its own order, whatever order the runs end in (tests runs-order and runs-pass). When a run fails, no further run of the step starts, and once the running ones have ended the first failure in that order is raised. The secants of the bias and of each switch run one step at a time, because each step needs the last.

## The in-circuit check

`amires check-loads` (lib/amires/circuit.tcl, run by `make test` in CI) builds the LNA of the sized record at typ, with 50 ohm at both ports, the supply leads and the record's wiring from each hot end to VCC, until the LNA is extracted (design review T6). For each side of each load it sets the coupling of that load to 0 and drives 1 A AC from VCC into the side's hot end, from 10 to 60 GHz every 25 MHz. f0 is where the phase of the impedance crosses zero from inductive to capacitive, nearest the largest |Z|, and Q is f0 over the distance between the nearest -3 dB crossings on either side of the largest |Z|. For a parallel RLC these are its resonance and its Q (test circuit-rlc). Each side's f0 must lie within 2% of the load's f0 in the record and its Q within 15% of Q1, Q2 or Q. The check fails naming the load, the side and the figure, and a check that can't run fails too.

The resonance is taken at the phase's zero and not at the largest |Z| because a low-Q side whose loss rises with frequency, as load 1's primary does, has a broad and lopsided top whose largest point moves by several GHz with a small change of the MIM.

## Choices in the design record

Each load's Q1 was chosen with benches/q1_study.tcl (reports/q1.md, run at db7bded on this record): on the sized record, the primary rppd of one load at a time is scaled or left out, Q1 is measured in the LNA at typ as the in-circuit check measures it, and the rf bench's `.sp` runs from 1 to 100 GHz at typ, slow_hot and fast_cold. mu is ranked from 1 to 100 GHz and above 5 GHz, because at 1 GHz the output's series MIM pins it near 1. On this record mu does not rank them: it is at least 1.0001 over the whole sweep and 1.0006 above 5 GHz (its least value there lies at 5 to 6 GHz) at every Q1 tried, up to no rppd on either load. What ranks them is S11, the sizing itself and the input P1dB.

- **Q1 of load 1: 2.2.** With no rppd the primary reaches 2.63 in the LNA at typ, and 2.1 to 2.3 on the first sizing's draft when stage 2 runs at 1.2 to 1.6 mA; a target above what a pass reaches stops the sizing. In sizings run in copies while this record was chosen (not kept), 2.5 stopped with stage 2 at 1.5 mA ("the coil and the circuit alone bring the tank to Q = 2.34"), and 2.2 with stage 2 at 1.6 mA (2.16 and 2.13), so attempts B and G of reports/ip1db_attempts.md take 2.0. Each step up also costs S11, through stage 1's Cbc: -18.25 dB at 2.21, -14.96 dB at 2.52 and -13.68 dB at 2.63 at typ. The 1.3 dB of gain that the rppd takes is not wanted, because gain ahead of stage 3 lowers the input P1dB (doc/lna.md). On the record before this one (stage 2 at 2.5 mA), the same study, run at 98b3d9b, gave mu 0.94 at fast_cold with Q1 = 2.93 and 0.95 at typ with no rppd (Q1 = 3.18): there load 1's rppd held stage 1's stability. Stage 2's device is smaller now, and the rppd is no longer needed for it. With Q1 this low the engine's best Z11 has Q2 = Q1 and one peak, so load 1 is a broad tank whose secondary adds capacitance and no notch.
- **Q1 of load 2: 7.** Here the premise of amires is used: Q1 = 7 beside Q2 = 4.10, with k = 0.205 from the engine for the ripple target. With no rppd the primary reaches 13.98 in the LNA, and every Q1 up to that holds mu; S21 rises by 2.1 dB from 7 to no rppd, but S11 at fast_cold rises from -14.64 dB to -10.44 dB, 0.44 dB inside its row (reports/q1.md). A sizing with Q1 = 8 did not settle in eight passes before the passes mixed two passes' rests (step 12), and its stage-1 primary jumped between two zeros of the phase (step 7). So Q1 is 7, and its gain goes into less current in stage 2 (below).
- **Emitters.** The nested form draws no primary with an inner diameter much under 100 um, because the primary's gap must pass both leads of the secondary and its own two leads. This sets a least L1 of about 220 pH, and with it a largest tank capacitance at each f0. With stage 2 at 2.5 mA, three or four emitters in stages 2 and 3 took nearly all of it with their base sides and the Miller part, and the geometry search found no primary small enough. With stage 2 at 1.2 mA (two emitters, 0.6 mA each) load 1's primary sees less and is 285 pH, and stage 3 has three emitters (1.42 mA each, near the 1.45 mA each of its two emitters before), whose base side load 2's primary of 293 pH holds.
- **Units.** Each stage is drawn as units of equal npn13G2 (four of two emitters, two of one and three of one), because the kit draws each instance's area with 10% whatever its Nx and the units average it. With the NMOS sinks the units no longer set the stage currents, but they still average each device's capacitance, which is about half of each primary's tank (doc/lna.md, section Bias). They add collector-substrate capacitance and lower rb by about 7%: on this sizing load 1's primary holds 58.3 fF of devices at its hot end against 54.6 fF with one device of eight emitters at d9ee37e, and its primary is 285 pH against 298 pH.
- **Fixed MIM.** 2% of each tank is kept as a fixed MIM beyond the bank. In the LNA, load 1's primary has about 80 fF of devices at its hot end, and with 10% or 5% kept the primary it asked for (218 and 217 pH) lay under the least that the nested form draws, about 222 pH with an inner diameter of 100 um.
- **Currents.** The stage currents are 3.6, 1.2 and 4.25 mA. Stage 1 keeps its current for the noise figure. The gain of load 2's higher Q1 is spent on a smaller stage 2 (from 2.5 to 1.2 mA), and the current saved goes to stage 3 (from 2.9 to 4.25 mA with three emitters), whose current swing sets the input P1dB (doc/lna.md). The currents were chosen under the PTAT core, which scaled every stage current by about 1.46 from typ to fast_hot, so that the 15 mA supply-current row at fast_hot left about 9.6 mA at typ. The NMOS sinks copy a master current that is not PTAT, so the stage currents rise by 1.21 from typ to fast_hot, Icc is 9.16 mA at typ and 11.08 mA at fast_hot, and they fall to about 0.8 of typical at slow_hot (doc/lna.md, section Bias).
- **Stage-3 tank.** The tank is held at 65 ohm (rtank) with a Q of 2.5 (stage3.Q). In sizings run in copies while this record was chosen (not kept), three emitters, the coil, the wiring and the output match's parallel part took 129 fF at the collector, and the 151 fF of a Q of 2 left -12 fF after the bank. A larger rtank buys little: the share of the tank's conductance that the output may take is what the coil's loss and the device's output conductance leave, and in those sizings a tank of 65 ohm and Q 2.5 with an output share of 0.7 reached only Q = 2.21 with no rppd, and one of 120 ohm and Q 3 with 0.8 only 2.94. So the output takes 0.5, as before. Its coil is one turn of 6 um, because two turns of 3 um draw no coil under about 300 pH.
- **Input match.** The match must reach -15 dB of S11 over the ripple band at typ, which is the budget's -12 dB with 3 dB held for the corners and mismatch. A larger Le reaches less but costs gain, so the least Le that reaches -15 dB is kept (doc/lna.md).
- **Damping.** Below the band the base of stage 1 has a negative resistance, from the Miller feedback through Cbc while load 1 is inductive. An rppd of 1 kohm with a 1 pF MIM from the base to VSS cancels it (doc/lna.md).

## What is not sized here

- The loads at the corners are not sized; the report gives each side in the circuit at slow_hot and fast_cold.
- A bank that reaches the record's range on the primaries (doc/bank.md, reports/bank_range.md).
