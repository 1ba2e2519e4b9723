# xfmr1: the stage-1 transformer

xfmr1 is the nested transformer of the stage-1 Z11 load. A one-turn primary of 8 um TopMetal2 encloses a two-turn secondary of 3.36 um TopMetal2. `amires size` chooses its inductances, coupling and geometry (doc/sizing.md), and xfmr2, the stage-2 transformer, is drawn by the same generator from its own block. Both coils share one end, LC, which goes to VCC. The primary's hot end LA takes the collector of stage 1, and the secondary's hot end LB takes the secondary tank. The kit's LVS deck reads the drawing as one `inductor3` device, and the project's models/inductors.lib gives that device its inductances, coupling, loss and capacitance to substrate.

## Geometry

All values are the sized record's (designs/lna28.sized.tcl, block xfmr1), as `amires size` wrote them at commit 7e676be.

| coil | metal | turns | width | spacing | inner diameter (flat to flat) |
|---|---|---|---|---|---|
| primary | TopMetal2 | 1 | 8 um | | 106.96 um |
| secondary | TopMetal2 | 2 | 3.36 um | 2.5 um | 48.28 um |
| underpass | TopMetal1 | | 3 um | | |

The coils are octagons with their flat sides on the axes. Every lead leaves on the bottom side. The secondary's inner end drops to TopMetal1 and runs under its own outer ring and out through the primary's gap. A TopMetal2 bar joins the secondary's outer end to the primary's LC lead, and the LB lead passes under the LC lead on TopMetal1. Both windings run clockwise from their hot ends, so M is positive. At the edge of the IND area the ports lie in the x order LA, LC, LB, with LA and LB on TopMetal1 and LC on TopMetal2, as the deck expects. The cell's own ports P, VCC and S are labelled on the leads outside the IND area, and a substrate tie carries VSS.

The primary is the outer coil, unlike the specification's text, which places it inside the secondary. With the primary inside, two 2.5 um rings outside it need a 40 um gap for k = 0.19, which makes L2 about 2 nH. C2 for xi = 1 is then 14 fF, under a quarter of the 95 fF that the rings themselves put on the substrate (test coil-primary-inside). With the single turn outside, L2 is 1.7 times L1 (the design record's ratio), as in the nested layout of "A Millimeter-Wave Receiver Using a Wideband Low-Noise Amplifier With One-Port Coupled Resonator Loads" (Section III-C), and C2 is set to keep xi = 1. Three attempts at the primary inside are recorded below.

## Model of the drawn coils

`tclsh bin/amires coil` computes the model from the drawn centre-line paths, leads included. L and M come from Greenhouse's method (self inductance of each straight segment and the mutual inductance of every pair). Loss is the sheet resistance with the skin depth taken on both faces of the strip, and capacitance is the kit's area and fringe values of Magic's extraction rules.

| quantity | value | record |
|---|---|---|
| L1 | 243.3 pH | 243.349p |
| L2 | 413.7 pH | 413.68p |
| k | 0.235 | 0.235017 |
| R1, R2 at 27.88 GHz | 1.59 ohm, 5.08 ohm | |
| coil Q1, Q2 at 27.88 GHz | 26.9, 14.3 | tank Q1 = 2.50, Q2 = 2.50 |
| capacitance to substrate | 34.9 fF, 37.9 fF | |

`amires netlist` refuses a record whose L1 or L2 is more than 3% from the drawn coils, or whose k is more than 5% off. The record's Q1 and Q2 are the Qs of the tanks in the LNA, which `amires check-loads` holds there (doc/sizing.md). The coils' own Qs are higher, so the rest of the loss must be drawn in the tanks (design review S1). In the LNA the secondary's Q2 = 2.50 takes an rppd of 221 ohm, and the primary's Q1 = 2.50 an rppd of 307 ohm beside the devices' conductance (doc/lna.md). The primary's inner diameter is near the least that the nested form draws, because in the LNA stage 1's collector and stage 2's base put about 73 fF on the primary's hot end.

The Greenhouse sums are checked against the current-sheet formula on a 5-turn spiral (within 10%) and against a circular loop of equal area for one turn (within 5%). The closed forms for parallel filaments and for filaments meeting at a corner are checked against Neumann's integral.

## Netlist and LVS

cells/xfmr1.spice is written by `amires netlist` and committed. Its instance carries two kinds of values:

- w, s, d and nr_r, measured from the GDS by layout/measure.py with the region operations of the kit's inductor extractor, so that the deck's values are met (2.26 um, 2.475 um, 127 um and 1);
- l1, l2, k, q1, q2, f0, csub1, csub2, tc1a and tc1b of the model above.

The model's series resistors scale with the corner parameter `metal_resistance` and with temperature through tc1, weighted by the resistance of each metal in the winding. Each coil's capacitance to substrate is split half to each of its ends.

`amires check-layout xfmr1` measures the coils in the GDS (turns, width, spacing and inner diameter along the top, left and right axes) and compares them with the record to one 5 nm grid step. It then recomputes the model of the measured coils and fails when the netlist's instance differs by more than 1%, and it compares the instance's w, s, d and nr_r with the deck's measure.

## Own extraction

Magic does not extract the kit's inductors, so `amires extract` reads the GDS into Magic, cuts the coil cell down to its pin stubs, keeps it as a black box, and extracts the wiring around it. The netlist in build/extracted/xfmr1.spice holds the inductor3 instance with csub1 = csub2 = 0, and the coils' capacitance to substrate as C elements at LA, LC and LB, so that it is counted once. Signoff's pex compares it with the schematic and with Magic's flat extraction of the cell.

## A primary inside the secondary

The attempts below were run against xfmr1 as it was drawn before `amires size` (L1 = 225 pH, k = 0.182, f0 = 30 GHz), so their figures are those of that design. We took three geometries with the primary inside through the tank bench at typ (`tclsh benches/primary_inside.tcl`, run at commit 380b59e on 2026-12-20, report in reports/primary_inside.md). They are modelled with the coil model and are not drawn. The primary is an octagon open at its top, with TopMetal1 leads under the secondary. The secondary is the two-turn spiral of `amires coil`, with its inner end on TopMetal1. The gap between the coils is set for xfmr1's k of 0.182. Each tank is sized as tank1 is (f0 = 30 GHz, xi = 1, Q1 = 10, Q2 = 5, tank1's wiring of 8.0 and 8.4 fF). A side whose coil and wiring already exceed the C of xi = 1 gets no MIM. xfmr1 runs the same way for comparison, and it gives the figures of its extraction within 0.3 ohm and 0.01 GHz.

| | primary (width, inner diameter) | secondary (width, spacing) | gap | L1 | L2 | coil Q1, Q2 |
|---|---|---|---|---|---|---|
| xfmr1 | outside | | | 225.2 pH | 312.1 pH | 27.5, 10.8 |
| A | 8 um, 100 um | 2.5 um, 2.5 um | 38.54 um | 271.2 pH | 1970.4 pH | 17.4, 20.9 |
| B | 8 um, 44 um | 2 um, 2 um | 18.89 um | 114.5 pH | 882.1 pH | 13.3, 14.4 |
| C | 10 um, 20 um | 2 um, 2 um | 9.02 um | 58.8 pH | 464.0 pH | 11.1, 12.2 |

The room for the trim bank is the share of the tank's C left after the coil's own capacitance at its hot end and the wiring. A bank that raises f by 8% from code 8 needs at least 14.3% of it, with ideal switches.

| | C2 for xi = 1 | secondary to substrate | C2 MIM | room, secondary | Z11 peak | -3 dB band | ripple |
|---|---|---|---|---|---|---|---|
| xfmr1 | 90.2 fF | 30.6 fF | 66.4 fF | 74% | 204.2 ohm | 25.52 to 35.38 GHz | 2.32 dB |
| A | 14.3 fF | 94.4 fF | none | -289% | 478.2 ohm | 29.03 to 32.16 GHz | 0.00 dB |
| B | 31.9 fF | 48.1 fF | none | -2% | 103.2 ohm | 25.47 to 35.44 GHz | 2.42 dB |
| C | 60.7 fF | 30.0 fF | 37.2 fF | 61% | 53.3 ohm | 25.46 to 35.30 GHz | 2.38 dB |

A keeps the record's primary. Its secondary's own capacitance is 6.6 times the C2 of xi = 1, so the secondary resonates far below the primary, Z11 has one narrow peak, and the band of 3.14 GHz misses tank1_band. B is tuned by the coil's own capacitance alone, 2% past xi = 1, and meets tank1's rows, but it leaves nothing for a bank. C meets tank1_ripple and tank1_band at typ with 61% of C2 left for the bank and 97% of C1. It does so with a primary of 58.8 pH, so its Z11 peak is 53.3 ohm against 204.2 ohm, 11.7 dB less gain in stage 1 at the same current. C is not drawn, so amires:primary_inside stays open.
