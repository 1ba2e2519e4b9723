# The LNA schematic

The LNA is three common-emitter npn13G2 stages on one 1.2 V supply, with no cascode. Stage 1 drives the Z11 load xfmr1 and has emitter degeneration Le and an L input match (Lg with no shunt MIM on this record). Stage 2 drives xfmr2, stagger-tuned against xfmr1. Stage 3 drives the inductor ind3, whose tank feeds RFOUT through a series MIM. The stages are AC-coupled by MIMs. Each stage's emitter current is forced by an NMOS sink, a mirror of one master diode, and each emitter is held at AC ground by a MIM (stage 1's below Le).

`amires netlist lna` writes cells/lna.spice from the sized record designs/lna28.sized.tcl. The loads are the cells xfmr1, xfmr2 and ind3, so the LNA's netlist needs no layout. The LNA itself is not laid out yet.

| port | use |
|---|---|
| RFIN | 50 ohm input, DC-blocked |
| RFOUT | 50 ohm output, DC-blocked |
| VCC | supply, 1.08 to 1.32 V |
| VSS | ground and substrate |

The LNA has no trim ports yet, because the bank cells are drawn and signed off on their own but not placed in it (doc/bank.md). Each tank MIM holds its bank's capacitance at code 8 until they are.

## Devices

Values are those of cells/lna.spice written from the sized record of f82d51f. Every MIM is a square cap_cmim, every resistor an rppd and every coil an inductor2 with our model (models/inductors.lib).

| device | type | nodes | size | role |
|---|---|---|---|---|
| XCblock | cap_cmim | RFIN, in | 25.77 um, 1 pF | DC block |
| XLg | inductor2 | in, b1 | one turn of 5 um, 94.33 um inside, 220 pH, Q 18.3 | series L of the match (the match's sizing chose no shunt MIM) |
| XRdamp, XCdamp | rppd, cap_cmim | b1 to VSS | 2 um wide, 1 kohm, and 1 pF | loss below the band |
| XQ1_1 to XQ1_4 | npn13G2 | c1, b1, e1 | Nx = 2 each, 3.6 mA in all | stage 1 |
| XLe | inductor2 | e1, tail1 | one turn of 5 um, 59.13 um inside, 125.0 pH, Q 15.9 | emitter degeneration |
| Xload1 | xfmr1 | c1, VCC, s1 | cell | Z11 load of stage 1 |
| XC1p, XC1s | cap_cmim | c1 or s1 to VCC | see cells/lna.spice | tank MIMs (fixed MIM and bank at code 8) |
| XR1p, XR1s | rppd | c1 or s1 to VCC | 2 um wide | tank loss for Q1 = 2.2 and Q2 = 2.2 in the LNA |
| XCc2 | cap_cmim | c1, b2 | 25.77 um, 1 pF | coupling |
| XQ2_1, XQ2_2 | npn13G2 | c2, b2, tail2 | Nx = 1 each, 1.2 mA in all | stage 2 |
| Xload2 | xfmr2 | c2, VCC, s2 | cell | Z11 load of stage 2 |
| XC2p, XC2s, XR2p, XR2s | cap_cmim, rppd | c2 or s2 to VCC | 2 um wide rppd | tank MIMs and loss for Q1 = 7 and Q2 = 4.10 in the LNA |
| XCc3 | cap_cmim | c2, b3 | 25.77 um, 1 pF | coupling |
| XQ3_1 to XQ3_3 | npn13G2 | c3, b3, tail3 | Nx = 1 each, 4.25 mA in all | stage 3 |
| Xload3 | ind3 | c3, VCC | cell | stage-3 inductor |
| XC3p, XR3p | cap_cmim, rppd | c3, VCC | 2 um wide rppd | tank MIM and loss for rtank = 65 ohm and Q = 2.5 |
| XCout | cap_cmim | c3, RFOUT | 7.18 um, 78.5 fF | output L-match and DC block |
| XCd1 to XCd3 | cap_cmim | VCC, VSS | 30 um, m = 2, 2.7 pF each | decoupling at each load's common end |
| XRv | rppd | VCC, d | 1 um wide, 4 kohm | feeds the clamp |
| XQv | npn13G2 | d, d, VSS | Nx = 1 | clamp, holds d one VBE above VSS |
| XRm | rppd | d, g | 1 um wide, 9 kohm | sets the master current, about 51 uA at typ |
| XMm | sg13_lv_nmos | g, g, VSS | 20/1 um | master diode |
| XMe1 to XMe3 | sg13_lv_nmos | tail, g, se | 100/1 um, m = 18, 6 and 21 | emitter sinks |
| XRs1 to XRs3 | rppd | se, VSS | 40 um wide, about 13, 39 and 10 ohm | each sink's source rppd, set by `amires size` for the stage's current |
| XCe1 to XCe3 | cap_cmim | tail, VSS | 30 um, m = 8, 10.8 pF each | emitter bypass |
| XRb1 to XRb3 | rppd | VCC, b | 1 um wide, 5 kohm | base feed |

## Input match

### First look from the device alone

The first values came from formulas on the two-port of stage 1's npn13G2 at its bias, with no circuit simulation, and not from wT Le. Tests lna-input-without-le, lna-input-with-le and lna-input-l-match recompute the figures below. The Y-parameters are those of one ngspice run of the device (`amires::device::run`, Nx = 8, 3.6 mA, VCE = 1.2 V, typ) at 29 GHz:

| | value |
|---|---|
| Y11 | 1.04 + j9.88 mS |
| Y12 | -0.13 - j2.60 mS |
| Y21 | 80.6 - j13.2 mS |
| Y22 | 0.31 + j4.22 mS |
| \|h21\| = \|Y21 / Y11\| | 8.2, so fT is about 237 GHz |

With Le in the emitter, every entry of the device's Z matrix gains jwLe, and the input impedance with a load ZL at the collector is Zin = Z11 - Z12 Z21 / (Z22 + ZL). With ZL = 200 ohm, about load 1 near its peak:

| Le | Zin at 29 GHz |
|---|---|
| 0 | 16.5 - j19.5 ohm |
| 50 pH | 30.0 - j13.1 ohm |
| 70 pH | 35.5 - j10.8 ohm |
| 90 pH | 41.1 - j8.7 ohm |

Without Le the real part is already 16.5 ohm, from rb, re and the Miller feedback through Cbc, so Re{Zin} is not wT Le (about 100 ohm here). The load moves it a lot. With Le = 70 pH and ZL = 150 + j100 ohm the input is 24.0 - j18.3 ohm, and with 150 - j100 ohm it is 47.3 - j2.9 ohm. An L-match from 35.5 ohm gave the first values Lg = 190 pH and a shunt MIM of 70 fF.

### Sized on the simulated impedance

`amires size` sizes the match on the impedance Zb at the base of stage 1 in the whole LNA at typ, with its real loads, its bias, the supply leads, the record's wiring and the damping below (doc/sizing.md, step 11), and sizes the loads and the match again in turn until they settle (step 12). The table in reports/sizing.md gives Zb and the best pi match for each Le from 65 to 125 pH on the loads of the kept draft. Some of its rows at the band's centre, 29.23 GHz, from the sizing of f82d51f:

| Le | Zb at 29.23 GHz | Lg | cin | cbase | worst S11, estimated |
|---|---|---|---|---|---|
| 65.4 pH | 28.2 - j24.9 ohm | 260 pH | 62.5 fF | 0 | -15.03 dB |
| 85.0 pH | 34.6 - j25.2 ohm | 255 pH | 45 fF | 0 | -16.57 dB |
| 100.0 pH | 39.4 - j25.7 ohm | 245 pH | 27.5 fF | 0 | -17.51 dB |
| 125.0 pH (kept) | 47.3 - j26.9 ohm | 220 pH | 7.5 fF | 0 | -18.90 dB |

- **Le.** Re{Zb} rises by 0.32 ohm per pH. Carried on linearly to Le = 0, it would be about 7 ohm, so Le = 125 pH carries about 85% of the 47.3 ohm. Le returns to the sink's node tail1, which 10.8 pF holds at AC ground; at 29 GHz that MIM takes about 3 pH off Le's reactance. One turn of 5 um draws no coil under about 62 pH, so Le = 0 was not run.
- **Choice.** S11 falls as Le rises and so does the gain. The record asks for -15 dB over the ripple band at typ, the budget's -12 dB with 3 dB held for the corners and mismatch. In the second pass no Le under 125 pH reached it (reports/sizing.md), and the passes keep an Le while its match still reaches the target, so that they do not swap Le back and forth. On the loads of the kept draft 70.4 pH would reach -15.44 dB as well, for more gain; the gain that Le = 125 pH gives up is not wanted here, because gain ahead of stage 3 lowers the input P1dB. On the record of 7e676be the kept Le was 85 pH. A run of the passes that took the least Le at every pass, on that record, swapped between 65, 85 and 70 pH and put load 1's primary 3 to 4% off its f0 at each swap.
- **Second computation.** The sizing's own estimate of the worst S11, from Zb and the models of the parts, is -18.90 dB, and the rf bench gives -18.84 dB at typ in the sign-off run at f82d51f (test match-estimate-against-bench, within 1 dB).

### Le halved

The fault half_degeneration halves Le in the sized record, from 125.0 to 62.5 pH on this record (tests/faults/half_degeneration.patch, written by tests/faults/write_patches.tcl), with its coil left as drawn. In the sign-off run at f82d51f it gave S11 of -10.37 dB at typ, -9.00 dB at slow_hot and -12.99 dB at fast_cold, and mu fell to -0.94 at typ and -0.95 at fast_cold. Design review R6 asks for S11 at least 1 dB above -10 dB at typ, and it is 0.37 dB under it, so the fault is caught only at slow_hot, by 1.00 dB. Test lna-le-halved-r6 holds R6 and is a listed miss in signoff/pending. The design is not made weaker to catch it.

On the record of 57b41c6 (the PTAT core and PMOS legs with unit arrays), the same change gave -10.92 dB at typ, -10.18 dB at slow_hot and -12.81 dB at fast_cold in a copy run before that record's last sizing (not kept), so the fault was not caught there. On the record of 97876a4 it gave -10.19, -9.68 and -12.16 dB, on the record of 7e676be (Le = 85 pH) -10.10 dB at typ, and on the loads of b613662, whose Le was 80 pH and whose load 1's primary sat 5% below its record's f0 in the LNA, -8.81 dB.

### Loss below the band

Below the band load 1 is inductive, and the Miller feedback through Cbc turns the base's conductance negative (doc/sizing.md, step 4). The figures of this section come from the schematics before 7e676be and were not run again on the new loads. In a run of the first schematic (Le = 70 pH) with its match taken out and no loss at the base, Zb had a negative real part from about 13 to 21 GHz, down to -9.3 - j154 ohm at 16 GHz. With the match of b613662 and Le = 80 pH but without the loss, the rf bench gave mu under 1 from 16.4 to 21.0 GHz at typ, down to -0.19, with S11 just above 0 dB from 17.2 to 18.5 GHz, and mu of -0.87 at fast_cold.

A shunt at the base cancels it cheaply. In parallel form that base was about -2.6 kohm at 16 GHz, because its reactance is large, while in the band the base is about 60 ohm in parallel form. So an rppd of 1 kohm with a 1 pF MIM to VSS (XRdamp and XCdamp) makes the conductance positive below the band and adds about 6% to the base's conductance in the band. With them mu stayed at least 1.0001 at every corner, and it does on the loads and the sinks of this record too. They cost 0.28 dB of noise figure at typ and 0.24 dB of S21 on the schematic of b613662. The plan would put such loss in stages 2 and 3. The negative resistance appears at the base of stage 1, so the loss is placed there, and loss in stages 2 and 3 was not tried.

Load 1's primary rppd held stage 1 below the band as well, on the records before this one. On the schematic of b613662, raising it from 327 ohm to 500 ohm brought mu to 0.97 at fast_cold, and to 1 kohm brought it to -0.30. On the record of db7bded, with stage 2 at 1.2 mA, mu held at every corner with no primary rppd at all (reports/q1.md, not run again on this record), and here the rppd of 693 ohm sets Q1 = 2.2 for S11 and the sizing (doc/sizing.md).

## Output match

The stage-3 tank is held at 65 ohm at resonance with a Q of 2.5, and the output match takes half its conductance, so it must present 130.3 ohm at the collector. A series MIM into 50 ohm does this with Q = sqrt(130.3 / 50 - 1) = 1.27, that is 78.5 fF at 31.97 GHz. The collector sees its parallel part, 78.5 fF x Q^2 / (1 + Q^2) = 48.4 fF at f0, and the sizing takes the match's admittance as it is at each frequency when it tunes the stage-3 tank (doc/sizing.md, step 7).

The 65 ohm hold for the Q by the check's measure, not at f0. The conductance of the record's own figures at f0 is 21.5 mS: the rppd 9.82 mS, the devices 2.06 mS, the coil 1.94 mS and the match 7.67 mS. So the tank is 47 ohm at f0, where a Q of 2.5 with its 191 fF would be 15.3 mS. The devices' conductance at the collector rises across the band with the rest of the tank, so the check's -3 dB width, from 24.0 to 37.0 GHz, is lopsided and gives 2.47. Test size-hand-against-check-3-1, which holds the two within 25% in Q, misses by 28% and is listed in signoff/pending; on the record of 7e676be, with two emitters in stage 3, it held.

## Loads in the circuit

Each load is sized on what the whole LNA presents at its hot ends (doc/sizing.md), and `amires check-loads` holds every side in the LNA to its record in CI: the LNA at typ with 50 ohm ports, the supply leads and the record's wiring, an AC current into the side's hot end with the load's coupling at 0, f0 where the phase crosses zero and Q over the -3 dB width, within 2% and 15%. Before this sizing, stage 1's collector was sized with its base at AC ground, where the LNA drives it through Le, the match and the damping.

| load | side | record of b613662 | in the LNA of b613662 | record of d9ee37e | in the LNA of d9ee37e | record of f82d51f | in its LNA |
|---|---|---|---|---|---|---|---|
| xfmr1 | primary | 27.38 GHz, Q 6 | 25.97 GHz (-5.2%), Q 2.66 | 27.46 GHz, Q 2.20 | 27.33 GHz (-0.46%), Q 2.21 | 27.53 GHz, Q 2.20 | 27.42 GHz (-0.40%), Q 2.23 |
| xfmr1 | secondary | 27.38 GHz, Q 4.16 | 27.27 GHz (-0.4%), Q 4.16 | 27.46 GHz, Q 2.20 | 27.45 GHz (-0.02%), Q 2.20 | 27.53 GHz, Q 2.20 | 27.53 GHz (+0.00%), Q 2.20 |
| xfmr2 | primary | 28.81 GHz, Q 6 | 29.62 GHz (+2.8%), Q 4.85 | 28.31 GHz, Q 7.01 | 28.34 GHz (+0.11%), Q 7.13 | 28.38 GHz, Q 7.01 | 28.40 GHz (+0.05%), Q 7.00 |
| xfmr2 | secondary | 28.81 GHz, Q 4.16 | 28.71 GHz (-0.4%), Q 4.16 | 28.31 GHz, Q 4.10 | 28.30 GHz (-0.05%), Q 4.10 | 28.38 GHz, Q 4.10 | 28.38 GHz (+0.00%), Q 4.10 |
| ind3 | coil | 31.08 GHz, Q 2 | 31.69 GHz (+1.9%), Q 2.48 | 31.97 GHz, Q 2.50 | 31.98 GHz (+0.01%), Q 2.50 | 32.05 GHz, Q 2.50 | 32.10 GHz (+0.14%), Q 2.47 |

The columns of the LNA come from `amires check-loads` at d9ee37e and on the record of f82d51f (in `make test`). On b613662's record the check fails five figures: load 1's primary in f0 and Q, load 2's primary in f0 and Q, and ind3's Q. The review run that found the fault gave load 1's primary at 24.60 GHz with Q 3.21 on the same record; the check's f0 is the phase's zero rather than a point of |Z|, because load 1's primary has a broad, lopsided top.

- **What stage 1's collector sees.** With Le, the match and the damping on its base, the rest of the LNA presents 58.3 fF and 7.38 mS at load 1's primary at its f0, stage 2's base included (reports/sizing.md, the sizing of f82d51f). On the record of d9ee37e, with one device of eight emitters, it was 54.6 fF and 6.90 mS, and on the record of 7e676be, with stage 2 at 2.5 mA, 72.8 fF and 7.69 mS. That conductance holds the primary under a Q of about 2.6 with no rppd, so Q1 of stage 1 is 2.2 (doc/sizing.md). The engine then gives Q2 = Q1 and one peak for load 1, so its secondary adds capacitance and no notch.
- **The passes.** Eight passes ran. The first draft had Le = 65 pH, the match of the second pass took 125 pH, and in the eighth pass every side was within 0.5% of its f0 and 3% of its Q. From the third pass on, each pass sized the loads on the mean of the last two passes' rests (doc/sizing.md, step 12).
- **Chain correction.** Every f0 is scaled by 0.9787, from the LNA's own S21 with its match and wiring in the passes. The stagger places the loads on the product of their |Z| alone, while S21 also holds the input match and each stage's gain, whose slope across the band moves the centre of S21's band above the stagger's. The correction does not hide a load: each side is checked at its own f0.
- **xi over the corners.** The devices are about half of each primary's tank and none of its secondary, so the corners move the primaries alone. In the circuit load 1's primary sits at 26.26 GHz at slow_hot and 25.61 GHz at fast_cold, against 26.74 and 28.33 GHz for its secondary, and load 2's primary at 28.12 and 28.52 GHz against 27.49 and 29.25 GHz (reports/sizing.md). On the record of d9ee37e load 1's primary sat at 30.06 GHz at fast_cold; with the sinks the stages run at 1.18 times their typical currents there, and its Q in the circuit is 5.44 against 2.23 at typ. The stage-3 tank's Q runs from 1.31 at slow_hot to 3.21 at fast_cold, with the devices' conductance at the collector.

## Bias

Each stage's emitter current is forced by an NMOS sink. The master diode XMm (20/1 um) carries about 51 uA at typ, fed through XRm (9 kohm) from the node d, which the diode-connected clamp XQv holds one VBE above VSS. Each sink XMe is a copy of the master with its own source rppd XRs, so that it is a Widlar mirror, and `amires size` finds each XRs by ngspice at typ, with the whole bias and the three stages, until every stage is within 0.5% of the record's current (reports/sizing.md). A sink has one 100/1 um unit for every 200 uA of its stage (18, 6 and 21 units). Each emitter node, below Le for stage 1, is held at AC ground by 10.8 pF of MIM (XCe), and each base is fed from VCC through Rb = 5 kohm.

- **Supply.** The master current is (VBE - VGS) / Rm, which follows VCC only through the logarithm of the clamp's current. The corners move it: 50.9 uA at typ, 39.8 uA at slow_hot, 65.2 uA at fast_cold and 56.7 uA at fast_hot in the run below.
- **Start-up.** No node of the bias can rest without current, because the clamp and the master are fed by rppd from VCC, so the bias needs no start-up device. A test holds the master's gate at VSS until 2 us and releases it, and the bias settles (lna-startup-recovers).
- **Headroom.** Each sink takes its drain voltage from its stage's VCE, because the base sits near VCC. The dc bench prints the least drain-source voltage of any sink (vds_min_v) and the least collector-base voltage of any stage (vcb_min_v).
- **Units.** The stages are drawn as units of equal npn13G2 (four of two emitters, two of one and three of one). With the sinks the units no longer set the currents, but the kit's area mismatch also moves each device's capacitance, which is about half of each primary's tank. A sizing of the same bias with one device per stage, run in a scratch copy and not kept, gave the band's low edge up to 26.16 GHz and S11 up to -13.08 dB over the 60 samples, against 25.56 GHz and -15.00 dB with the units (section RF figures).

The specification names a bias of rppd references and sg13_lv_nmos mirrors, which this is. It forces each stage's current at the emitter rather than mirroring a reference npn13G2 into the stage, and so departs from the plan's form (README).

### Figures at each corner

From `signoff sim signoff/lna.toml dc --schematic` and `startup` on the tree committed as f82d51f, on the schematic; the sign-off run of CI at f82d51f gave the same figures:

| corner | Icc | stage 1 | stage 2 | stage 3 | largest VCE | least sink VDS | least VCB | settled |
|---|---|---|---|---|---|---|---|---|
| typ | 9.155 mA | 3.602 mA | 1.202 mA | 4.231 mA | 0.931 V | 0.216 V | 6.3 mV | 1 |
| slow_hot | 7.343 mA | 2.960 mA | 0.992 mA | 3.281 mA | 0.924 V | 0.109 V | 16.3 mV | 1 |
| fast_cold | 10.848 mA | 4.248 mA | 1.425 mA | 5.037 mA | 0.948 V | 0.316 V | 1.3 mV | 1 |
| fast_hot | 11.082 mA | 4.342 mA | 1.449 mA | 5.115 mA | 0.877 V | 0.384 V | 5.2 mV | 1 |

The rows supply_current (at most 15 mA), vce_max (at most 1.4 V) and startup are met at every corner. Icc at fast_hot is 1.21 times that at typ, against 1.46 with the PTAT core before. The largest VCE is stage 3's, whose emitter sits about 0.27 V above VSS at typ.

- **Gain at slow_hot.** The master current is not PTAT, so the stage currents at slow_hot fall to 0.82, 0.83 and 0.78 of typical (0.94, 0.97 and 0.82 with the PTAT core at d77979c), and S21 at slow_hot is 23.29 dB against 24.64 dB before (section RF figures).
- **Sink headroom at slow_hot.** Stage 3 runs at 1.1 mA per emitter there, and its VBE, the drop of its base current in Rb and that of its current in the source rppd leave its sink 0.109 V, under the 0.172 V at which the kit's model puts the sink's saturation. The sink works in its linear region, so the stage currents follow VCC at that corner. Test lna-sinks-hold-slow-hot lowers VCC by 50 mV at slow_hot and holds each stage current within 2%; stage 3 moves by about 10% and the test is a listed miss (tests:miss:lna-sinks-hold-slow-hot in signoff/pending). At typ and the fast corners every sink has 0.21 V or more.
- **Collector-base voltage.** Each base sits Ib Rb below VCC, so the collector junctions are reversed by only 1 to 16 mV. A collector swinging down at large signal then forward-biases its junction sooner. The input P1dB is lower than with the PTAT core (section Compression); how much of that this makes was not run apart.

### Spread over mismatch

Over the 60 samples at typ (seeds 1 to 60) the stage currents spread by 0.67%, 0.71% and 0.69% (one standard deviation over the mean) and Icc by 0.66%, from 8.97 to 9.27 mA, in the same run. reports/bias_mismatch.md (benches/bias_mismatch.tcl) gives each device's share of that variance, with every device varied alone over the same seeds, and the same study of the netlist of d77979c, whose PMOS legs fed a reference npn13G2 per stage:

| netlist | stage 1 | stage 2 | stage 3 | Icc |
|---|---|---|---|---|
| d77979c, PTAT core and PMOS legs, one device each | 11.0% | 15.7% | 10.5% | 9.9% |
| 57b41c6, the same bias with unit arrays | 6.3% | 6.7% | 4.9% | 4.1% |
| f82d51f, NMOS sinks | 0.67% | 0.71% | 0.69% | 0.66% |

At d77979c the PTAT core's pair XQa and XQb carried 72% of stage 1's variance and 71% of stage 3's: the core current is Vt ln(8 Ab / Aa) / Rp, and the kit draws each instance's area with 10% whatever its Nx, so the pair's mismatch moved the core current by 6.4%, and every stage with it. Each stage device and its reference carried most of the rest (reports/bias_mismatch.md).

At 57b41c6 the core's pair was drawn as eight units of one and of eight emitters, each stage as units, and stage 2's base fed through 15 kohm, whose base current's drop degenerates its current against its device's area. The stage devices and their references then carried most of the variance. A reference of two to four units did not lower stage 2's spread in scratch decks over 200 seeds (not kept); such a reference runs at a lower density and needs a larger emitter rppd. On that record the half_degeneration fault was no longer caught (section Faults).

With the sinks a stage's current no longer rests on the area of its npn13G2 against a reference's. Of what is left, the master diode XMm carries 64 to 72% in each stage and the clamp XQv 14 to 16%, through the master current that every sink copies (reports/bias_mismatch.md).

### Attempts at a bias of NMOS mirrors

benches/bias_nmos.tcl replaces the PMOS legs of 57b41c6 with three biases of sg13_lv_nmos mirrors and rppd, tunes each at typ and runs the dc and startup benches at the four corners and over the 60 samples, and the rf, stab and comp benches on each attempt that meets those rows with no more spread (reports/bias_nmos.md, which names its run).

| attempt | circuit | Icc typ, slow_hot, fast_cold, fast_hot | spread of the stages | rows |
|---|---|---|---|---|
| PMOS legs (57b41c6) | PTAT core, PMOS leg into a reference per stage | 9.55, 8.52, 10.56, 13.91 mA | 6.3%, 6.7%, 4.9% | every dc, startup and RF row met |
| A | each reference fed by an rppd from VCC | 11.52, 7.45, 16.82, 18.88 mA | 5.5%, 5.9%, 7.0% | supply_current missed at fast_cold and fast_hot |
| B | NMOS constant-gm core; each reference's drop held to the core's by an NMOS pair and an npn13G2 shunt | 9.99, 7.75, 14.32, 14.32 mA | 3.8%, 5.0%, 4.4% | every row met; S11 at fast_cold -10.09 dB |
| C | NMOS sinks in the emitters | 9.18, 7.34, 10.88, 11.11 mA | 0.6%, 0.7%, 0.7% | every row met; S11 at fast_cold -11.37 dB |

C meets every row with the least spread, and is built here. The figures in the table are those of the attempts' copies, whose loads were sized for the PMOS legs; the built bias was sized with the loads in `amires size`, and its own figures are those of the section above. In A and B a stage's current still rests on its npn13G2 against its reference.

## Supply network of the benches

benches/supply.inc is included by every LNA bench. The bench drives vcc_board, and the cell sits on vcc and vss.

| part | value |
|---|---|
| VCC lead (bond wire) | 0.5 nH with 0.2 ohm |
| VCC pad to VSS | 60 fF |
| VSS lead (bond wire) | 0.5 nH with 0.2 ohm, to the board's ground |
| decoupling on chip | 2.7 pF at each load's common end (in the cell) |

The RF ports return to the chip's VSS, as GSG probes that land on the chip's ground pads do. With the ports on the board's ground, so that the VSS lead is common to the input, the output and the supply, a kick from the operating point does not decay at any corner, with a VSS lead of 0.5 nH or of 50 pH (reports/supply_kick.md, run at dadaaed, and the test stab-lna-board-ground at typ). So the ground between RFIN, RFOUT and the supply must be the chip's, and a package must return the RF grounds to the chip's VSS pads, not through the supply's bond wire.

## Stability

mu of the terminated two-port does not see a mode that grows inside the amplifier, for instance through the supply leads (design review S2 and S3). The stab bench (README) therefore kicks the LNA from its operating point before it runs the rf bench's `.sp`. The kicks are 100 uA for 2 ps into RFIN, RFOUT and each collector in turn, 2 ns apart, in one transient with steps of 0.5 ps. The bench watches the ports, the collectors, the secondaries and VCC, each against its own return. A kick decays when its largest swing in the last 0.5 ns before the next kick is under a tenth of its largest swing in the first 0.5 ns, and is either still falling from the 0.5 ns before or under 1e-4 of the first swing. The second condition catches a mode that grows slowly from a small start, which the first alone would pass.

| corner | kicks_decay | largest late over early swing | mu_nominal |
|---|---|---|---|
| typ | 1 | 1.5e-5 | 1.0002 |
| slow_hot | 1 | 7.7e-5 | 1.0002 |
| fast_cold | 1 | 1.4e-5 | 1.0002 |

These are the stab bench's figures in the sign-off run at f82d51f; on the record of 97876a4, with the PTAT core and the emitters on VSS, they were 4.0e-6, 4.8e-5 and 3.0e-6. Every kick falls by more than 80 dB in 1.5 ns. A capacitive emitter gives its base a negative resistance of about -gm / (w^2 C Cpi), -8.3 ohm at stage 2's base and -10.4 ohm at stage 3's at 28 GHz with the 10.8 pF bypass (reports/bias_nmos.md, attempt C), and more below the band; mu and the kicks hold with it at the three corners. The own row stability_nominal holds mu_nominal to 1 or more, and it is 0 when a kick does not decay. The specification's stability_codes row needs the eight end codes of the banks, which are not in the LNA yet, so the bench prints no mu_min and the row stays open.

## RF figures

The rf bench (`tclsh bin/amires bench rf --wiring designs/lna28.sized.tcl`, README) puts the LNA between two 50 ohm ports on the supply leads, adds the sized record's wiring from each hot end to VCC, and runs one `.sp` with noise from 1 to 100 GHz. The figures below are those of the sign-off run at f82d51f (spec/values.csv), on the schematic at the nominal tuning, every bank's capacitance at code 8, beside those of 97876a4 with the PTAT core:

| figure | row | budget at typ | typ | slow_hot | fast_cold | 97876a4 at typ, slow_hot, fast_cold |
|---|---|---|---|---|---|---|
| peak S21 | at least 20 dB | 26.5 dB | 30.68 dB | 23.29 dB | 37.71 dB | 31.10, 24.64, 37.49 dB |
| lower -3 dB edge | at most 26.5 GHz | 25.5 GHz | 24.47 GHz | 23.95 GHz | 24.89 GHz | 24.57, 23.82, 25.33 GHz |
| upper -3 dB edge | at least 32.5 GHz | 33.5 GHz | 34.98 GHz | 34.75 GHz | 35.53 GHz | 34.92, 34.69, 35.35 GHz |
| ripple, 26.5 to 32.5 GHz | at most 4 dB | 2.5 dB | 1.32 dB | 0.68 dB | 2.41 dB | 1.37, 0.72, 2.36 dB |
| noise figure at 28 GHz, 290 K source | at most 5.5 dB | 3.5 dB | 2.86 dB | 4.16 dB | 1.81 dB | 2.87, 4.06, 1.86 dB |
| largest S11, 26.5 to 32.5 GHz | at most -10 dB | -12 dB | -18.84 dB | -15.02 dB | -12.31 dB | -18.25, -16.24, -14.64 dB |
| least mu, 1 to 100 GHz | at least 1 | 1.2 | 1.0002 | 1.0002 | 1.0002 | 1.0002, 1.0002, 1.0001 |

Every row is met on the schematic at the three corners, and every budget target at typ except mu.

- **Gain.** S21 is 2.6 dB below that of 7e676be at typ (33.71 dB), because stage 2 runs at 1.2 mA where it ran at 2.5 mA, and load 1's Q1 is 2.2 where it was 2.5; load 2's Q1 of 7 gives some of it back. The gain is spent for the input P1dB (section The last stage's load line). S21 falls by 7.4 dB from typ to slow_hot, where design review R8 foresaw 5.8 dB, and stays 3.3 dB above its row there. With the PTAT core it fell by 6.5 dB; the sinks' currents fall to about 0.8 of typical at slow_hot (section Bias).
- **S11 at fast_cold.** S11 at fast_cold is -12.31 dB against -14.64 dB with the PTAT core, where the stage currents at fast_cold were 1.07, 1.00 and 1.19 of typical; with the sinks they are 1.18, 1.19 and 1.19, and load 1's primary sits at 25.61 GHz with a Q of 5.44 in the circuit there (section Loads in the circuit). Stage 1's input depends on load 1 through Cbc; how much of the 2.3 dB each change makes was not run apart.
- **Band.** The band's centre, the geometric mean of the edges, is 29.23 GHz at typ, the record's, because the passes of the sizing put it there with the same wiring.
- **Noise.** At slow_hot the noise figure is 4.16 dB. ngspice's own figure there is lower, because it refers the noise to a source at 85 C. The bench scales F - 1 by T / 290 at every corner (design review S5). At typ it is 2.86 dB, against 3.01 dB on the record of 7e676be; which of the changes (Le of 125 pH, the match, the stage currents, the units) gives the 0.15 dB was not run apart.
- **Stability.** mu is least at 1 GHz, the sweep's low end. There the output's 78 fF series MIM leaves S22 near 1, and as S22 tends to 1, so does mu. Above 5 GHz its least value is 1.0006 to 1.0018, at 5 to 6 GHz (reports/q1.md). The budget's 1.2 would need loss at the output below the band. mu of the terminated two-port does not show a mode inside the amplifier, so the stab bench kicks it (section Stability).
- **Without the wiring.** On the record of 7e676be, the schematic without the record's wiring gave S21 34.48 dB, edges 25.30 and 35.66 GHz and S11 -13.01 dB at typ, and over the 20 samples S11 missed -10 dB in two (-8.61 dB at sample 4). Stage 1's input depends on load 1 through Cbc, so an error of 8 fF at its hot end costs 4 dB of S11. The layout must hold the record's wiring, and the extraction will show whether it does. This was not run again on this record. Returned to VSS instead, the band's dip at fast_cold passes 3 dB, and with fast transistors and slow passives at -40 C and 1.32 V the low edge misses 26.5 GHz, so the layout must return the hot ends' wiring to VCC, or the rows be run again on its extraction.

Over the mismatch samples at typ every RF row is met too, in the same run, over the specification's 20 samples and over the own rows' 60 (seeds 1 to 60):

| figure | worst of 20 | worst of 60 | worst of 20 at 97876a4 |
|---|---|---|---|
| peak S21 | 30.27 dB (sample 13) | 30.27 dB (sample 13) | 29.52 dB (sample 13) |
| lower -3 dB edge | 25.33 GHz (sample 12) | 25.56 GHz (sample 60) | 26.33 GHz (sample 2) |
| upper -3 dB edge | 34.70 GHz (sample 11) | 34.37 GHz (sample 22) | 33.80 GHz (sample 20) |
| ripple | 2.16 dB (sample 12) | 2.25 dB (sample 60) | 2.90 dB (sample 2) |
| noise figure | 2.95 dB (sample 18) | 2.95 dB (sample 30) | 3.14 dB (sample 16) |
| largest S11 | -15.88 dB (sample 18) | -15.00 dB (sample 30) | -11.57 dB (sample 2) |
| least mu | 1.0002 | 1.0002 | 1.0002 |

With the stage currents held by the sinks, what spreads the RF figures is the devices' capacitance, which the units average (section Bias).

### The band's low edge

The review's draw of 60 samples at typ with seed 1221 (reports/review_draw.md, benches/review_draw.tcl, run at b7752ce) meets every row at the nominal tuning. Its worst low edge is 25.39 GHz and its worst ripple 2.16 dB, both at sample 12210022, and its supply current spans 9.03 to 9.31 mA. On the schematic of d77979c the same draw spanned 7.57 to 12.20 mA, and its two samples of the lowest current missed band_low_mc (29.44 and 29.29 GHz) and one of them ripple_mc (4.11 dB).

reports/band_edges.md (benches/band_edges.tcl, run at b7752ce) moves each stage's current, and load 1's and load 2's f0, alone at typ. It runs the rf bench's `.sp` on the sizing's own deck of the LNA, and its nominal run gives the figures of the rf bench at typ in the draw's run to the last digit printed (S21 30.73 dB, edges 24.44 and 34.94 GHz, ripple 1.33 dB, S11 -18.59 dB, NF 2.83 dB). The study finds:

- The low edge follows load 2. Load 2's f0 moved by +3% raises it by 0.42 GHz, and by -3% lowers it by 0.43 GHz, while load 1's f0 moved by 3% either way moves it by 0.02 GHz.
- Stage 3's input capacitance hangs on load 2's primary through the coupling MIM. With stage 3's current 20% low, load 2's primary rises from 28.33 to 28.55 GHz and the low edge by 0.25 GHz. Stage 2's current 20% low raises the low edge by 0.19 GHz, and load 1's primary by 0.7%. Stage 1's current moves the low edge by 0.02 GHz at most.
- With every stage's current 20% low, as in the tail of the draw at d77979c, the low edge lies at 24.87 GHz with a ripple of 1.61 dB. With every current 40% low it lies at 25.52 GHz, with 2.07 dB of ripple and S11 at -10.66 dB.
- Load 1's largest |Z| with the load coupled, as the LNA presents it, lies at 23.53 GHz, 15% below its primary's resonance of 27.58 GHz, and moves by less than 1 GHz in every run.

The design therefore needs no further change to hold the low edge below 26.5 GHz over the draw's current tail without trim. The sinks hold the draw's supply current within 1.7% of typical (9.16 mA), and the loads hold the low edge with every current 40% low. The study was not run on the schematic of d77979c, because there the bias search did not settle on stage 2's current 10% low.

## Compression

The comp bench (README) steps a 28 GHz tone from -60 dBm to -50 dBm and on in steps of 1 dB to -31 dBm, and takes S21 from the fundamentals by the trapezoid rule over 14 whole periods of each level. The figures below are those of the sign-off run at f82d51f, beside those of 97876a4 with the PTAT core and the emitters on VSS.

| corner | small-signal S21 at 28 GHz | input P1dB | peak VCE at the 1 dB point | input P1dB and peak VCE at 97876a4 |
|---|---|---|---|---|
| typ | 29.38 dB | -38.99 dBm | 1.11 V | -37.98 dBm, 1.41 V |
| slow_hot | 22.62 dB | -34.45 dBm | 1.05 V | -34.32 dBm, 1.22 V |
| fast_cold | 35.41 dB | -43.56 dBm | 1.17 V | -41.03 dBm, 1.61 V |
| fast_hot | 31.63 dB | -40.58 dBm | 1.08 V | -39.02 dBm, 1.60 V |

The stretch row ip1db (-25 dBm) is missed by 9.4 to 18.6 dB, and stays a printed stretch row. With the sinks the input P1dB is 1.0 dB lower at typ and 2.5 dB lower at fast_cold than with the PTAT core. Each emitter sits about 0.27 V above VSS and each base near VCC, so a collector has about 0.93 V of VCE and its junction with the base is reversed by only a few mV (section Bias); which of the stages compresses first on this record was not run again (reports/comp_stages.md is of 454d5fa's loads). On the record of 454d5fa the figures were -39.77, -36.08, -42.44 and -40.70 dBm.

The base's DC level follows the mean current of stage 1 with a time constant near 1.5 ns (the base feed and the damping MIM), so each level settles for 3 ns before it is measured. Runs at typ with 1, 2 and 4 ns of settling, on the record of 454d5fa, gave -39.24, -39.60 and -39.87 dBm, so the 3 ns of the bench read about 0.2 dB above the settled figure. Integration by Gear's method was tried at fast_cold, where the trapezoid rule first stopped on a time step too small deep in compression. At 2 ps steps Gear's damping took 0.74 dB off the small-signal S21 at typ and moved the 1 dB point by 0.95 dB, so the bench keeps the trapezoid rule and stops its sweep short of the levels where stage 2 swings into avalanche.

### Which stage compresses

benches/comp_stages.tcl runs the comp bench's deck again with each stage's nodes saved (reports/comp_stages.md, run on this record). At typ, at -39 dBm, the gain from the source to stage 3's collector has fallen 1.05 dB, while the gain to its base has fallen 0.07 dB and the gain to stage 1's base has risen 0.40 dB, as stage 1 expands. Stage 3's base then swings 85 mV and its collector 164 mV. slow_hot and fast_cold read the same way: stage 3 compresses first at each corner.

At fast_cold stage 1's base expands far more than it did with the PTAT core: the gain to it has risen 8.97 dB at -43 dBm, where stage 3 reaches its 1 dB point, against 2.40 dB on the record of db7bded, and the gain to RFIN has fallen 1.90 dB there, so stage 1's input moves with the drive. Its mean current is held by the sink, so its fundamental transconductance falls with the swing, where the base feed let it rise before; how much of the expansion that makes was not run apart. It comes after the 1 dB point of the whole LNA at typ and slow_hot, and it costs input P1dB at fast_cold (section Compression).

### The last stage's load line

At the 1 dB point stage 3's collector swings 0.16 V at typ and 0.22 V at fast_cold (reports/comp_stages.md). With the sinks its VCE is about 0.93 V and its base sits near VCC, so its collector junction is forward-biased by about the swing at the bottom of each cycle; with the PTAT core it swung 0.19 and 0.29 V with 0.8 V below VCC before saturation began. Its collector sees about 48 ohm at f0 (section Output match), so the fundamental of its collector current is about 4.0 mA against its DC current of 4.25 mA: stage 3 runs out of current, not out of swing, as a class-A stage does where its current reaches zero on each cycle.

A current limit of this kind makes the input P1dB a property of what comes before stage 3's junction. At the limit the collector's fundamental is about Ic3, and the junction's swing is about Ic3 / gm3, the thermal voltage, whatever Ic3 is. So:

- the collector's impedance |Zc| (the load line) and the output match move the output's power at compression and S21 by the same amount, and leave the input P1dB where it is;
- Ic3 moves the output's power at compression with Ic3 squared and S21 with gm3 squared, which is the same again;
- what sets the input P1dB is the swing at stage 3's base at its 1 dB point (96 mV at typ, with its base network and rbb) against the voltage gain from RFIN to that base. Emitter degeneration multiplies the first by (1 + gm3 Re), and stage 3's gain falls by the same factor.

The attempts below bear this out. Between attempts C and F, stage 3's current differs by 0.15 mA and stage 2 is the same: the input P1dB differs by 0.13 dB. Against the record of 98b3d9b, F has 3.1 dB less gain from the source to stage 3's base (24.0 mV there at -50 dBm, against 34.4 mV in a run of benches/comp_stages.tcl on 98b3d9b, not kept), and its base's swing at the 1 dB point is 1.2 dB smaller (96 mV against 110 mV, with three emitters for two): the input P1dB rises by the difference, 1.8 dB.

So the row needs 13 dB less gain from RFIN to stage 3's base at typ, and 16 dB at fast_cold, with S21 kept at 20 dB at slow_hot, where it is now 24.6 dB. From stage 3's base to RFOUT the gain at 28 GHz would have to rise by about 9 dB to hold that: stage 3's voltage gain from base to collector is 2.25 at typ (24 mV at the base and 54 mV at the collector at -50 dBm), and raising it 9 dB needs |Zc| or gm3 about 2.8 times larger. |Zc| is held under about 50 ohm by the coil's loss and the device's output conductance (doc/sizing.md, Stage-3 tank), and 2.8 times gm3 is about 12 mA in stage 3 alone, beyond the supply row's 15 mA at fast_hot (1.46 times the typical current). Degeneration takes from stage 3's gain about what it gives to its swing: 4 ohm in its emitter (attempt G) gave 1.4 dB more input P1dB at typ for 0.8 dB less S21 at 28 GHz, so 0.6 dB net, and a stage 2 of more current to win back the gain. So the stretch row is out of reach for three common-emitter stages on this supply and current, by analysis and by the attempts below; the best figure is -37.98 dBm at typ (-41.03 dBm at fast_cold), from attempt F with the PTAT core. With the NMOS sinks the record gives -38.99 dBm at typ and -43.56 dBm at fast_cold (section Compression). A larger input P1dB would need a different last stage (a cascode with a higher load line, or a stage of its own current), not the sizing of this one.

### Attempts at the input P1dB

Seven attempts were run. benches/ip1db_attempts.tcl sizes each with `amires size` in a copy of the project and runs the rf, dc, comp and stab benches at typ, slow_hot and fast_cold, and dc and comp at fast_hot (reports/ip1db_attempts.md, which names its run; the load cells there are the coil models, because the copies draw no layout). The record before these attempts had stage currents of 3.6, 2.5 and 2.9 mA (Nx 8, 2 and 2), Q1 of 2.5 and 6, and the stage-3 tank at 65 ohm with its Q from the stagger.

| attempt | stage currents, Nx | Q1 of loads 1, 2 | stage 3 | ip1db typ, slow_hot, fast_cold, fast_hot | S21 peak typ, slow_hot | worst NF, S11 | Icc typ, fast_hot |
|---|---|---|---|---|---|---|---|
| A | 3.60, 2.50, 2.90 mA; 8, 2, 2 | 2.5, 7.0 | Q 2.00, output 130 ohm | -40.08, -36.29, -42.79, -40.95 dBm | 34.26, 27.56 dB | 4.36 dB, -15.28 dB | 9.59, 14.16 mA |
| B | 3.60, 1.60, 4.00 mA; 8, 2, 3 | 2.0, 7.0 | Q 2.50, output 130 ohm | -38.43, -34.66, -41.27, -39.26 dBm | 31.52, 25.14 dB | 4.19 dB, -13.42 dB | 9.71, 14.21 mA |
| C | 3.60, 1.20, 4.40 mA; 8, 2, 3 | 2.2, 7.0 | Q 2.50, output 130 ohm | -37.85, -34.23, -40.89, -38.90 dBm | 31.06, 24.59 dB | 4.06 dB, -14.47 dB | 9.71, 14.17 mA |
| D | 3.60, 1.20, 4.40 mA; 8, 1, 3 | 2.0, 7.0 | Q 2.50, output 130 ohm | -37.19, -33.09, -40.71, -38.81 dBm | 28.63, 22.30 dB | 4.49 dB, -12.55 dB | 9.71, 14.25 mA |
| E | 3.60, 0.80, 5.00 mA; 8, 1, 3 | 2.0, 7.0 | Q 2.50, output 130 ohm | -35.05, -31.30, -38.80, -36.73 dBm | 26.94, 20.56 dB | 4.69 dB, -12.36 dB | 9.91, 14.46 mA |
| F | 3.60, 1.20, 4.25 mA; 8, 2, 3 | 2.2, 7.0 | Q 2.50, output 130 ohm | -37.98, -34.33, -41.03, -39.02 dBm | 31.10, 24.64 dB | 4.06 dB, -14.64 dB | 9.57, 13.96 mA |
| G | 3.60, 1.60, 4.25 mA; 8, 2, 3 | 2.0, 7.0 | Q 2.50, output 163 ohm, re 4.0 ohm | -36.56, -33.00, -40.04, -37.46 dBm | 30.48, 24.20 dB | 4.40 dB, -15.48 dB | 10.02, 14.60 mA |

Every attempt meets every binding row at the corners that it ran (S21, band, ripple, noise figure, S11 and mu at typ, slow_hot and fast_cold, Icc at fast_hot, the stab bench's kicks). The figures are those of reports/ip1db_attempts.md, run at 6e6d5d0.

- **A** keeps the old currents and raises load 2's Q1 from 6 to 7. S21 rises by 0.55 dB at typ and the input P1dB falls by 0.3 dB, as the gain ahead of stage 3 rises.
- **B to F** spend that gain on stage 2's current and give the current to stage 3 with three emitters, whose tank then needs a Q of 2.5 (at 2 the parts at the collector left no room for the bank). The input P1dB rises by the gain that they take out ahead of stage 3. E reaches -35.05 dBm at typ but holds S21 at slow_hot 0.56 dB above its row and puts Icc at fast_hot at 14.46 mA; D reaches -37.19 dBm with S21 at slow_hot 2.3 dB above its row and S11 at -12.55 dB there. F keeps 4.6 dB of S21 at slow_hot, S11 under -14.6 dB and Icc within the budget's 9.6 mA at typ, and is the record.
- **G** puts 4 ohm of rppd in stage 3's emitter (gm3 Re about 0.6), gives stage 2 1.6 mA to win back the gain, and needs load 1's Q1 at 2.0 (at 2.2 its first sizing stopped, the primary reaching 2.13 with no rppd). It reaches -36.56 dBm at typ with S21 of 30.48 dB, but Icc is 10.02 mA at typ, over the budget's 9.6 mA, and 14.60 mA at fast_hot. So F, 1.4 dB lower in the input P1dB, stays the record.

### Peak VCE against breakdown

With the sinks each stage's emitter sits about 0.27 V above VSS, so the comp bench gives a peak VCE of 1.17 V at the 1 dB point at fast_cold and 1.08 V at fast_hot. With the PTAT core and the emitters on VSS it gave 1.61 V and 1.60 V: stage 3's collector, at VCC 1.32 V plus a swing of about 0.29 V (reports/comp_stages.md). The SG13G2 Process Specification (Rev. 1.2, section 3.1 "npn13g2", with the conditions of section 4, A.p and A.q) gives for the npn13G2:

| figure | minimum | target | condition |
|---|---|---|---|
| BVCEO | 1.4 V | 1.6 V | extrapolated from the VCE(IC) characteristic at JC = 0.3 to 0.75 mA/um2 |
| BVCBO | 3.8 V | 4.8 V | IE = 0, ICB = 0.1 uA |

The peak now lies 0.23 V under BVCEO's minimum and 2.6 V under BVCBO's; with the PTAT core it lay 0.21 V above BVCEO's minimum, at its target. BVCEO is the breakdown with the base open, where the collector junction's avalanche current flows into the base and is multiplied by beta; a base held at a low impedance carries that current away, and the breakdown moves toward BVCBO. Stage 3's base sees 93 + j94 ohm (133 ohm) at 28 GHz at fast_cold, and 88 + j80 ohm at typ (reports/base_source.md): load 2's primary through the 1 pF coupling MIM. At DC it is fed from VCC through Rb = 5 kohm, so for the mean of any avalanche current the base is nearer open. The specification gives no breakdown figure with a resistance at the base (no BVCER), so where between 1.4 and 3.8 V this base breaks down is not stated by the kit. The kit's VBIC models carry avalanche, and the comp bench runs with them: far past the 1 dB point at fast_cold stage 2 swings into avalanche and the transient stops, while up to the 1 dB point it runs through. The DC row vce_max (1.4 V, the minimum BVCEO) is met at 0.948 V at fast_cold, and the swing at the 1 dB point stays under that minimum at every corner. A higher load line would swing further above VCC.

## Faults

| fault | patch | result in the sign-off run at f82d51f |
|---|---|---|
| half_degeneration | Le in the sized record halved, from 125.0 to 62.5 pH, the coil left as drawn | caught by the s11 row on the schematic at slow_hot only, -9.00 dB; -10.37 dB at typ and -12.99 dB at fast_cold |
| q2_restored_to_q1 | Q2 set to Q1 in both Z11 loads, each secondary rppd sized again in the LNA (211.9 ohm, unchanged, and 1441.9 ohm) | caught by the ripple row at typ, 4.67 dB, and at fast_cold, 7.30 dB; 2.51 dB at slow_hot |

Both patches are written from the sized record by tests/faults/write_patches.tcl, so that they follow each sizing. q2_restored_to_q1 is caught at two corners now. Load 1 has Q1 = Q2 = 2.2, so the fault leaves it as it is, while load 2's secondary goes from Q2 = 4.10 to 7.01 beside a primary of Q1 = 7.01 in the LNA, and the notch between its two peaks deepens past the row. On the record of 7e676be (load 2's Q1 = 6) it was caught at fast_cold alone, by 5.31 dB.

half_degeneration is caught by 1.00 dB at one corner, and design review R6's 1 dB at typ is not met (section Le halved and tests:miss:lna-le-halved-r6 in signoff/pending). On the unit arrays' record before the sinks it was not caught (section Le halved); with the PTAT core at 97876a4 it was caught by 0.32 dB.

## Second computations

- **Master current.** Ohm's law on XRm, with its resistance from its drawn size at the kit's sheet and head resistance and the voltages of d and g that the dc bench prints, gives the master current that the bench reads off the diode XMm at typ within 2% (test lna-master-current-hand).
- **Start-up.** A copy of the startup bench whose master gate is held at VSS through the whole transient prints settled = 0 (lna-startup-master-held). Held until 2 us and let go, the bias starts again and settles with no start-up device (lna-startup-recovers). An extra draw of 4.5% of the supply current in the transient still counts as settled, 5.5% more or less does not (lna-startup-just-within, lna-startup-just-past, lna-startup-just-past-below).
- **Noise figure against 290 K.** A matched 6 dB pad (16.61, 66.93 and 16.61 ohm) runs through the rf bench's own deck and correction. It gives 6.70 dB at 85 C and 5.31 dB at -40 C, the values of 10 log10(1 + 2.981 T / 290), within 0.05 dB (tests bench-pad-nf-hot and bench-pad-nf-cold). Uncorrected, ngspice reads 6.00 dB at 85 C (bench-pad-nf-raw).
- **Noise figure by .noise.** `.noise` of the LNA at 28 GHz at typ with the record's wiring and a 50 ohm source resistor, corrected to 290 K in the same way, gives 2.86 dB, as the rf bench does (test bench-lna-noise-second, within 0.3 dB).
- **Loads in the circuit.** The check's measure on a parallel RLC of 300 ohm, 200 pH and 150 fF gives its closed-form f0 and Q within 0.1% and 0.5% (test circuit-rlc). Each side's f0 and Q from the record's own figures (the coil's parallel inductance with the whole tank capacitance, and the whole conductance at f0) agree with the check within 2% and 25%; load 1's primary is the one near the Q bound, because its devices' conductance rises from about 5 to 9 mS across its -3 dB width (tests size-hand-against-check-*).
- **Band edges, ripple and S11.** A shunt parallel RLC (300 ohm, 50 pH, 600 fF) between the ports is run through the bench. Its S21 is the tank loaded by 25 ohm, so its edges are those of 23.1 ohm with the same L and C, 23.87 and 35.37 GHz from the closed form. The bench's edges agree within 0.02 GHz, and its peak, ripple and largest S11 within 0.01 dB (bench-rlc-figures).
- **mu.** On the same pad S11 = S22 = 0 and S21 = S12 = 0.501, so mu = 1 / 0.501^2 = 3.98, Rollett's K = 2.12 and |Delta| = 0.251. The bench's mu and K agree within 0.5% (bench-pad-mu).
- **mu and K of an amplifier stage.** A stage of 100 ohm in, 200 ohm out, 40 mS and a feedback capacitor runs through the rf bench's deck. Its S-parameters agree with those converted from its Y-parameters within 1e-4. Rollett's K from the Y-parameters, (2 Re y11 Re y22 - Re y12 y21) / |y12 y21|, is 1.464 with 10 fF and 0.600 with 30 fF, and the bench's K from S agrees. mu is checked against its meaning, the least |gamma_L| of a load that makes |S11'| reach 1, found by a scan of 720 directions: 1.165 and 0.760 both ways (stab-stage-stable, stab-stage-unstable). The same scan tells mu from its source-side twin, which gives 1.309 and 0.691 here.
- **Kicks.** A 28 GHz tank of 300 pH and 107.7 fF with 500 ohm across it decays, and with -450 ohm beside the 500 ohm it grows, and the judgement gives 1 and 0 (stab-kick-damped, stab-kick-growing). On the LNA at typ every kick decays with the ports on the chip's VSS, and one does not with the ports on the board's ground (stab-lna-chip-ground, stab-lna-board-ground).
- **S21 of the comp bench.** Its small-signal S21 at typ, twice the output's fundamental over the source's, is 29.37 dB, against 29.47 dB for the rf bench at 28 GHz on this record (comp-lna-second, within 0.3 dB; 29.72 and 29.79 dB on the record of 97876a4).
- **Compression of stage 1.** The comp bench at typ, run from -30 to -5 dBm, finds stage 1's transconductance from its base to its collector current 1 dB down at -9.41 dBm on this record, with 119.5 mV at the base. The hand calculation takes the npn13G2's transport law (the exponential with VBIC's high-injection knee, IKF and NF from the kit's model, the four units taken as one device of their summed current, re over four and IKF times four) in series with re and Le, so that Le di/dt = vb - vbe(i) - re i, driven by a tone at the base. Its DC level is the one at which the mean current is the quiescent current, because the sink holds stage 1's mean current (a bare junction held so carries 2 Ic I1(x) / I0(x) at the fundamental, test comp-hand-held-bessel). It steps that one equation through four periods and reads the fundamental. It gives 107.7 mV, 0.90 dB from the bench (comp-lna-second, within 2 dB). With the PTAT core the base's DC level was the one that the 5 kohm feed lowers by Rb / beta times the rise of the mean current, the point lay at -5.86 dBm on the record of 97876a4, and the two were 183.6 and 149.6 mV, 1.78 dB apart. The hand calculation leaves out the AC action of the base feed and of the damping at the base; how much of the 0.90 dB they make was not run. A first form of the calculation, not kept, took the junction voltage as a pure sine and so left out Le's action on the harmonics. It compressed by only 0.14 dB at the swing of 454d5fa, so the harmonics that Le puts on the emitter carry most of stage 1's compression.

- **Impedance at a base.** reports/base_source.md parts each device from its base by 1 H and drives the node with 1 A. With the device taken out of the netlist instead, the impedance at typ is the same within 0.05% at each stage's base (52.0 + j16.5 ohm at stage 1's, 88.3 + j79.6 ohm at stage 3's), so the 1 H neither loads the node at 28 GHz nor moves the bias (test circuit-base-parted-removed, within 0.5%).

## Not done yet

- The bank cells in the LNA, the code search (`amires trim`), and with them the rows at the codes that it picks. Every RF figure above is at the nominal tuning.
- The layout of the LNA with the rail between the stages.
- The stab bench's end codes, which come with the bank cells in the LNA.
- A bank that moves each primary by 8% either way (doc/bank.md).
- The schematic has no wiring capacitance. The sized record counts 8 and 8.4 fF at each hot end, which the in-circuit check and the rf bench add from the hot end to VCC until the LNA is extracted.
- Sinks that stay in saturation at slow_hot, so that the stage currents there do not follow VCC (tests:miss:lna-sinks-hold-slow-hot).
- A master current that rises with temperature, for the gain at slow_hot.
- A last stage that reaches the input P1dB stretch row (section The last stage's load line).
