# Sizing the loads

`amires size` sizes the three loads of the LNA from the design record designs/lna28.tcl and writes the sized record designs/lna28.sized.tcl, which the layout, netlist and extraction steps read. The sized record holds the design record's text, the blocks xfmr1, xfmr2 and ind3 in the form that the generators draw, and one block per load with the capacitance and conductance at each hot end. reports/sizing.md gives the figures of a run, and every figure quoted below is from the run it names.

## Inputs

| key | meaning |
|---|---|
| lna.band | the -3 dB band that the three loads together must hold at typ (25.5 to 33.5 GHz) |
| lna.ripple | the ripple limit (4 dB), the typical target (2.5 dB) and the band it is judged on (26.5 to 32.5 GHz) |
| lna.bank | the bank's range in frequency either way from code 8 (8%) and the share of each tank kept as a fixed MIM |
| stageN.ic, stageN.nx | each stage's collector current and emitter count |
| stage1.Q1, stage2.Q1 | the circuit Q of each Z11 load's primary tank |
| stage3.rtank, stage3.output | the stage-3 tank's resistance at resonance and the share of its conductance that the output match is to take |
| stageN.wiring | the capacitance of rails and straps at each hot end |
| geometry | the coil forms that the geometry search varies |

## Steps

1. **Devices.** One ngspice run per stage finds the base voltage that sets the record's collector current at typ and takes the Y-parameters of the npn13G2 from 20 to 40 GHz. The collector side of a load is Y22 of its own stage. The base side is Y11 - Y12 Y21 / (Y22 + G) of the next stage, where G is the conductance of that stage's own load at this load's f0. This holds the Miller capacitance of Cbc at the next stage's gain, which is several times Cbe in a stage with no cascode.
2. **Engine.** `amires search` over k from 0.10 to 0.30 and Q2 from 1 to Q1 gives the k and Q2 of the largest GBW of Z11 with the ripple within the typical target, at xi = 1. The target and not the limit is used, because the coil loss falls to half at fast_cold and deepens the notch.
3. **Stagger.** A grid over the resonances of the three loads and the stage-3 Q, refined once, picks the largest least gain over the band, with the ripple of the product of the three |Z| within the target and the band inside its -3 dB edges. The stage-3 tank is held at its stated resistance, so its Q costs no gain in this product, and the grid stops at Q = 5 so that the output match stays broad.
4. **Loads from the output back.** Stage 3 comes first, because the Miller capacitance that stage 3 puts on load 2 depends on stage 3's load, and so on. Each tank's capacitance is the devices, the wiring and the coil's own capacitance at the hot end, divided by what the bank and the fixed MIM leave. Its inductance follows from f0, the secondary's from the record's ratio L2 / L1, and both are drawn by the geometry search. The coil's capacitance depends on the drawing, so this is repeated six times, by count.
5. **Geometry search.** For a transformer, Newton steps on the logarithms of L1, L2 and k vary the primary's inner diameter, the secondary's inner diameter and the secondary's width, with the Jacobian from finite differences, at most 12 steps. For the inductor, secant steps vary the inner diameter. A geometry that the generator can't draw halves the step. The search fails, naming the closest it reached, unless the coil model meets L1, L2 and k within 3%, 3% and 5%.
6. **rppd.** The rppd across each tank brings the coil's own Q and the devices' conductance down to the tank's Q (design review S4). A tank that the coil and the devices alone already load below its Q is an error, because the Q could then only be restored by gain that is not there.
7. **Bank.** A binary 4-bit bank holds 20.7% of the tank at code 8, so that code 15 lowers and code 0 raises f0 by 8% with ideal switches. What is left after the bank and the fixed MIM share is the tank's MIM. A side with less is an error.

## Choices in the design record

The nested form draws no primary with an inner diameter much under 100 um, because the primary's gap must pass both leads of the secondary and its own two leads. This sets a least L1 for each Z11 load, and with it a largest tank capacitance at its f0. With four emitters in stage 2, the base side of stage 2 with its Miller part took nearly all of that, and the geometry search found no primary small enough. Stage 2 therefore has two emitters and stage 3 three, which at 2.8 mA and 3.6 mA also run closer to their peak fT. The stage-3 tank is held at a low resistance (rtank), which keeps stage 3's gain, and so its Miller capacitance on load 2, small.

The primary tanks' Q1 is 6. The next stage's input conductance, which comes from Y12 and the phase of Y21, loads each primary so far that a Q1 of 10 could not be reached even with no rppd.

## What is not sized here

- The output match. Stage 3's tank reserves the share of its conductance that the match is to take, and the report gives the resistance that it must present at the collector.
- The bias network. The stage currents are the record's at every corner of the report.
- The bank's switches, units and layout. The report gives the capacitance that each tank keeps for the bank at code 8.
