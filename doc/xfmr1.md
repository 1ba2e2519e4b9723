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

The primary is the outer coil, unlike the specification's text, which places it inside the secondary. With the primary inside, two 2.5 um rings outside it need a 40 um gap for k = 0.19, which makes L2 about 2 nH. C2 for xi = 1 is then 14 fF, under a quarter of the 95 fF that the rings themselves put on the substrate (test coil-primary-inside). With the single turn outside, L2 is 1.7 times L1 (the design record's ratio), as in the nested layout of "A Millimeter-Wave Receiver Using a Wideband Low-Noise Amplifier With One-Port Coupled Resonator Loads" (Section III-C), and C2 is set to keep xi = 1. A primary inside works only when it is much smaller than the record's, and the LNA sized that way is described below.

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

The specification places the one-turn primary inside the two-turn secondary. amires models and sizes that form, but the generator does not draw it. A transformer form with `arrangement inside` in the design record (doc/sizing.md) is modelled by amires::coil from centre-line paths. The primary is an octagon open at its top side, with TopMetal1 leads that run out under the secondary. The secondary is the two-turn spiral of the drawn form, with its inner end on TopMetal1 under its outer ring. The coils keep 3 um apart, and the join of the two LC ends runs in the VCC rail and is not modelled. `amires layout`, `netlist`, `extract` and `check-layout` refuse a record that holds the form, so its load cells are written from the coil model.

With the primary inside, a k near 0.2 needs the secondary well outside a small primary, and L2 / L1 is about 6.5 against 1.7 for the drawn form. The secondary's C for xi = 1 is then C1 / 6.5, and it must still hold the secondary's own capacitance, its wiring and the bank (22.5% of each tank at code 8). So the primary needs a large tank C, which the form's margin keeps as a fixed MIM at the primary. That choice sets L1, and with Q1 fixed it sets the level of Z11.

An older study, at commit 380b59e and since replaced by the one below, took three geometries of this form through the tank bench alone, against xfmr1 as it was first drawn. Its best (a 10 um primary of 20 um, L1 = 58.8 pH) met tank1's rows at a Z11 peak of 53 ohm against 204 ohm. amires::coil now models the same windings (test inside-attempt-c).

### Three attempts in the LNA

We sized the LNA three times with the primary of load 1 inside, each from designs/lna28.tcl with the changes below, and ran each through the rf and dc benches at typ on the schematic with the record's wiring. The run is `tclsh benches/primary_inside_lna.tcl` at commit d859bb0 on 2026-12-21, and its report is reports/primary_inside_lna.md. Every inside form has an 8 um primary and two turns of about 2.5 um at 2.5 um spacing, with the widths and diameters chosen by `amires size`.

- A gives stage 1 the inside form with ratio 6.5 and a margin of 0.5, which leaves the secondary about twice the room that the bank needs. By the coil model alone, a margin of about 0.42 (L1 near 120 pH) would leave just enough, for about 2 dB more Z11. That edge was not run.
- B is A with Q1 of stage 1 raised from 2.5 to 3.5, to win back gain without a larger L1. In the circuit the primary reaches a Q of only about 3.8 with no rppd, so a Q1 of 4 could not be sized.
- C also gives stage 2 an inside form of its own (ratio 7 for its k of 0.205, and a margin of 0.6 for its smaller device capacitance). Stage 1's margin is 0.55 here, because stage 2's lower Z11 takes Miller capacitance off stage 1's collector, and at 0.5 the first sizing left the secondary of load 1 no room.

| attempt | load | primary (width, inner diameter) | secondary (width, inner diameter) | gap | L1 | L2 | k | C1 | C2 | secondary to substrate | room |
|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 1 | 8 um, 36.34 um | 2.45 um, 73.55 um | 10.61 um | 92.8 pH | 603.2 pH | 0.235 | 355.9 fF | 54.9 fF | 38.5 fF | 49% |
| B | 1 | 8 um, 36.08 um | 2.62 um, 73.74 um | 10.83 um | 92.6 pH | 601.8 pH | 0.230 | 364.0 fF | 56.1 fF | 39.0 fF | 50% |
| C | 1 | 8 um, 29.81 um | 2.31 um, 63.01 um | 8.60 um | 77.3 pH | 501.7 pH | 0.235 | 423.5 fF | 65.3 fF | 33.2 fF | 61% |
| C | 2 | 8 um, 37.24 um | 2.31 um, 80.36 um | 13.56 um | 96.5 pH | 675.6 pH | 0.205 | 327.9 fF | 46.9 fF | 41.3 fF | 37% |
| today's xfmr1 | 1 | 8 um, 106.96 um, outside | 3.36 um, 48.28 um | | 243.3 pH | 413.7 pH | 0.235 | 133.7 fF | 78.4 fF | 37.9 fF | 65% |

C1 and C2 are the whole tank capacitances at f0. The room is the share of C2 left for the bank and the fixed MIM once the devices, the coil's own capacitance at its hot end (half of its capacitance to substrate) and the wiring are taken off. It must hold at least 24.5% (the bank and the 2% fixed MIM).

| attempt | S21 peak | -3 dB band | ripple | NF at 28 GHz | S11 | mu | Icc typ | Icc fast_hot |
|---|---|---|---|---|---|---|---|---|
| A | 29.68 dB | 24.62 to 34.76 GHz | 1.62 dB | 3.81 dB | -16.34 dB | 1.0002 | 9.62 mA | 14.20 mA |
| B | 30.19 dB | 24.34 to 35.05 GHz | 1.55 dB | 3.56 dB | -16.10 dB | 1.0002 | 9.62 mA | 14.20 mA |
| C | 17.71 dB | 24.72 to 34.63 GHz | 1.56 dB | 5.18 dB | -15.31 dB | 1.0002 | 9.62 mA | 14.20 mA |
| today's design (CI run at 7e676be) | 33.71 dB | 24.28 to 35.20 GHz | 1.51 dB | 3.01 dB | -17.36 dB | 1.0002 | 9.58 mA | |

A and B meet every RF row at typ, and B is the better of the two. L1 falls from 243 pH to about 93 pH, and the Z11 level of load 1 with it, which costs about 4 dB of S21 and adds 0.5 to 0.8 dB of NF from stage 2. mu stays at 1.0002, its least value lying at 1 GHz as in today's design. The stage currents are those of today's design, and the dc bench gives 9.62 mA at typ and 14.20 mA at fast_hot for all three. C misses s21_peak by 2.3 dB, because stage 2's Z11 falls as well, and its NF of 5.18 dB leaves little room under 5.5 dB. So only the stage-1 transformer is worth putting inside.

The sizing's own S21 at the corners (each copy's sizing report, the LNA of the sized record at code 8, not the rf bench) gives a peak of 22.0 dB for A and 22.4 dB for B at slow_hot, against 27.1 dB for today's design in reports/sizing.md, so the slow_hot margin of the s21_peak row shrinks to about 2 dB. Neither the corners nor mismatch have been run on the rf bench, and the stab bench's kicks have not been run on these loads. None of the attempts is drawn, so the primary-inside arrangement stays open in signoff/pending (amires:primary_inside) until it is.
