# Sizing the loads

`amires size` sizes the three loads of the LNA from the design record designs/lna28.tcl and writes the sized record designs/lna28.sized.tcl, which the layout, netlist and extraction steps read. The sized record holds the design record's text, the blocks xfmr1, xfmr2 and ind3 in the form that the generators draw, one block per load with the capacitance and conductance at each hot end, the coils Le and Lg and the shunt MIMs of the input match, and the bias resistors. reports/sizing.md gives the figures of a run. The LNA that is built from it is described in doc/lna.md.

## Inputs

| key | meaning |
|---|---|
| lna.band | the -3 dB band that the three stages together must hold at typ (25.5 to 33.5 GHz) |
| lna.ripple | the ripple limit (4 dB), the typical target (2.5 dB) and the band it is judged on (26.5 to 32.5 GHz) |
| lna.bank | the bank's range in frequency either way from code 8 (8%) and the share of each tank kept as a fixed MIM |
| stageN.ic, stageN.nx | each stage's collector current and emitter count |
| stage1.Q1, stage2.Q1 | the circuit Q of each Z11 load's primary tank |
| stage3.rtank, stage3.output | the stage-3 tank's resistance at resonance and the share of its conductance that the output match is to take |
| stageN.wiring | the capacitance of rails and straps at each hot end |
| lna.coupling, lna.decoupling | the MIM between stages and the decoupling MIM at each load's common end |
| input | the range of Le to try, the S11 that the match must reach, the DC block, the loss at the base below the band, and the coil form of Le and Lg |
| bias | the PTAT core's current, each stage reference's current, the base feed Rb and the width of the bias rppds |
| geometry | the coil forms that the geometry search varies |

## Steps

1. **Devices.** One ngspice run per stage finds the base voltage that sets the record's collector current at typ and takes the Y-parameters of the npn13G2 from 20 to 40 GHz.
2. **Engine.** `amires search` over k from 0.10 to 0.30 and Q2 from 1 to Q1 gives the k and Q2 of the largest GBW of Z11 with the ripple within the typical target, at xi = 1. The target and not the limit is used, because the coil loss falls to half at fast_cold and deepens the notch.
3. **Stagger.** A grid over the resonances of the three loads and the stage-3 Q, refined once, picks the largest least gain over the band, with the ripple of the product of the three |Z| within the target and the band inside its -3 dB edges. Both band edges are points of the grid. The stage-3 tank is held at its stated resistance, so its Q costs no gain in this product, and the grid stops at Q = 5 so that the output match stays broad.
4. **Hot ends.** Without a cascode, Cbc ties each collector to the next base, so neither side is the transistor alone. The base side of stage n is Y11 - Y12 Y21 / Yn, where Yn is the complex admittance of its collector node at the frequency in question, that is Y22 and its own load. This holds the Miller part of Cbc, and its conductance turns negative where that load is inductive. The collector side of stage n is Y22 - Y12 Y21 / (Y11 + Ys), where Ys is the node of load n - 1 without stage n's base. Stage 1's base is taken at AC ground, because its input match is sized after the loads.
5. **Loads from the output back.** Stage 3 comes first, because its base side on load 2 depends on its own load, and so on. Each tank's capacitance tunes the coil's parallel inductance L (1 + 1/Qc^2) to f0, and is the devices, the wiring and the coil's own capacitance at the hot end over what the bank and the fixed MIM leave, with room for the geometry's tolerance. The secondary's inductance follows from the record's ratio L2 / L1. The coil's capacitance depends on the drawing, so each load is sized again until it moves by less than 0.05 fF, at most eight times. Each collector side depends on the load before it, so the three loads are sized three times over, each time with the sources of the last.
6. **Geometry search.** For a transformer, Newton steps on the logarithms of L1, L2 and k vary the primary's inner diameter, the secondary's inner diameter and the secondary's width, with the Jacobian from finite differences taken over the step that is left after the geometry is snapped to its grid, at most 12 steps. For the inductor, secant steps vary the inner diameter. A geometry that the generator can't draw halves the step. The search fails, naming the closest it reached, unless the coil model meets L1, L2 and k within 3%, 3% and 5%.
7. **rppd.** The rppd across each tank brings the coil's own Q and the devices' conductance to the tank's Q (design review S4). A tank that the coil and the devices alone already load below its Q is an error.
8. **Bank.** A binary 4-bit bank of MIM units holds the share of the tank at code 8 that moves f0 by the record's range at codes 0 and 15, also with the units at the MIM corner of least capacitance (an ngspice run of a cap_cmim at each cap corner). What is left after the bank and the fixed share is the tank's MIM. A side with less is an error.
9. **Output match.** The output match is a series MIM into the 50 ohm port. It must present the stage-3 collector with the share of the tank's conductance that the record gives (stage3.output), so its Q is sqrt(R / 50 - 1) and the MIM is 1 / (w0 50 Q). The collector sees the MIM's parallel part, C Q^2 / (1 + Q^2), which is taken from the stage-3 tank's MIM.
10. **Chain correction.** The hot ends are linearised at each load's f0, while the Miller parts change across the band. The three stages are therefore run in a chain in ngspice at typ, with the real npn13G2 devices, ideal coupling capacitors of 1 nF and bias chokes of 10 uH, and the sized loads as drawn. The f0 of every load is scaled so that the centre of the chain's -3 dB band (the geometric mean of its edges) lands on the record's, and the loads are sized again, at most twice.

11. **Bias.** The PTAT core's rppd is Vt ln 8 over the core current at 27 C. The emitter rppd of each stage's reference is found by a secant on log(Ic), with the whole bias network, the three stages (collectors at VCC, Le in stage 1's emitter) in one ngspice run at typ per step, at most eight runs. It stops when every stage is within 0.5% of the record's current. Le is the middle of the record's range here, and its DC resistance is under 0.5 ohm.
12. **Input match.** A first sized record is written, and the whole LNA is built from it with the base of stage 1 taken to a 50 ohm port through a large ideal DC block in place of the match. For each Le of the record's range (65 to 125 pH in steps of 5 pH, each drawn by the inductor's secant search), one `.sp` at typ on the supply leads gives the impedance at the base Zb from 25.5 to 33.5 GHz. On each Zb a grid search finds the pi match of least worst S11 over the ripple band: Lg from 60 to 400 pH as its coil model, the shunt MIM cin on the port's side and cbase at the base from 0 to 200 fF, then a finer grid about the best point. S11 falls as Le rises, and so does the gain, so the least Le whose match reaches the record's s11 is kept. The match's worst S11 is estimated from Zb and the parts' models, and test match-estimate-against-bench holds it within 1 dB of the rf bench at typ.

The report runs each load on its own and the chain at typ, slow_hot and fast_cold, and gives the bank's range at each of them.

## Choices in the design record

- **Emitters.** The nested form draws no primary with an inner diameter much under 100 um, because the primary's gap must pass both leads of the secondary and its own two leads. This sets a least L1, and with it a largest tank capacitance at each f0. With three or four emitters in stages 2 and 3, their base sides with the Miller part took nearly all of it, and the geometry search found no primary small enough. Stages 2 and 3 have two emitters each, which also run closer to their peak fT.
- **Currents.** The stage currents are 3.6, 2.5 and 2.9 mA, below the 3.8, 2.8 and 3.6 mA of the first plan. The bias scales every stage current by about 1.5 from typ to fast_hot (doc/lna.md), so the 15 mA supply-current row at fast_hot leaves about 9.6 mA at typ, bias included.
- **Stage-3 tank.** The tank is held at 65 ohm (rtank). At 100 ohm its capacitance was 104 fF, and the output match's parallel part of about 46 fF did not fit in what the devices, the coil, the wiring and the bank left. Its coil is one turn of 6 um, because two turns of 3 um draw no coil under about 300 pH.
- **Input match.** The match must reach -15 dB of S11 over the ripple band at typ, which is the budget's -12 dB with 3 dB held for the corners and mismatch. A larger Le reaches less (-17.6 dB estimated at 125 pH) but costs gain, so the least Le that reaches -15 dB is kept (doc/lna.md).
- **Damping.** Below the band the base of stage 1 has a negative resistance of up to about 9 ohm in series with -j150 ohm, from the Miller feedback through Cbc while load 1 is inductive. An rppd of 1 kohm with a 1 pF MIM from the base to VSS cancels it (doc/lna.md).
- **Q1.** The primary tanks' Q1 is 6, which gives each Z11 load on its own a band of more than 10 GHz at every corner (reports/sizing.md), so that the stagger has room.

## What is not sized here

- Stage 1's collector side is taken with its base at AC ground when the loads are sized, not with the input match that is sized after them. reports/sizing.md also gives it with a 50 ohm source on the base.
- The loads at the corners use the record's stage currents, not those that the bias sets there.
- The bank's switches, units and layout. The sized record gives the capacitance that each tank keeps for the bank at code 8.
