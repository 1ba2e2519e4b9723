# ind3: the stage-3 inductor

ind3 is the load inductor of stage 3, a single spiral of TopMetal2 between the collector and the supply. The kit's LVS deck reads the drawing as one `inductor2` device, and models/inductors.lib gives that device its inductance, loss and capacitance to substrate. The record's Q (2) and C (156.0 fF) belong to the stage-3 tank, not to the coil.

| port | pin of the inductor2 | use |
|---|---|---|
| P | LA | collector of stage 3 |
| VCC | LB | supply |
| VSS | substrate | substrate tie |

## Geometry

All values are the sized record's (designs/lna28.sized.tcl, block ind3), as `amires size` wrote them at commit d7949e6.

| coil | metal | turns | width | inner diameter (flat to flat) | underpass |
|---|---|---|---|---|---|
| ind3 | TopMetal2 | 1 | 6 um | 76.73 um | TopMetal1, 3 um (used from two turns on) |

The coil is an octagon with its flat sides on the axes, as in xfmr1. Both leads leave on the bottom side, LA on the left and LB on the right, because the deck numbers the ports of an inductor2 by x. A single ring has its ends 3 um apart (the TopMetal2 space plus 1 um), and its leads run 5 um down to the edge of the IND area. A coil of two or more turns is drawn as the spiral of xfmr1's secondary. Its inner end drops to the underpass metal, runs under the rings and comes back up to TopMetal2 3 um below the outer ring, so that both leads reach the IND edge on TopMetal2. This is needed because the deck joins the pins of an inductor2 to the wiring through TopMetal2 only. The IND area is 10 um clear of the coil on three sides. The cell's ports are labelled on the leads outside the IND area, and a substrate tie carries VSS.

The room for the leads sets the smallest coil. One turn of 8 um needs an inner diameter of at least 46 um, two turns of 8 um at 2 um spacing at least 79 um, and two turns of 3 um at least 36 um. `amires layout` refuses a smaller coil, and the geometry search of `amires size` skips it.

## Model of the drawn coil

`amires::coil::inductor` computes the model from the centre-line path of the drawing, leads and underpass included, with the Greenhouse sums, loss and capacitance of xfmr1 (doc/xfmr1.md). The figures below are those that `tclsh bin/amires netlist ind3` wrote into cells/ind3.spice at commit d7949e6.

| quantity | value | record |
|---|---|---|
| L | 167.7 pH | 167.656p |
| coil Q at 31.08 GHz | 20.7 | tank Q = 2 |
| capacitance to substrate | 23.0 fF | |
| tc1 of the series R | 3.8e-3 /K | |

`amires netlist` refuses a record whose L is more than 3% from the drawn coil. Greenhouse's L of the drawn coil is checked against concentric circular loops of equal area, with Maxwell's mutual inductance between them, within 10% (test inductor-loops). The current-sheet formula reads 14.6% above Greenhouse for this coil, as it did (14%) for the larger single ring and the two-turn coil of earlier sizings, so its test (inductor-current-sheet) fails and is a listed miss in signoff/pending.

## Netlist and LVS

cells/ind3.spice is written by `amires netlist ind3`:

    XL1 P VCC VSS inductor2 w=6u s=3u d=76.73u nr_r=1 inductance=167.7p q=20.74 f0=31.08g csub=22.98f tc1a=0.0038

- w, s, d and nr_r are measured from the GDS by layout/measure.py with the region operations of the kit's inductor extractor. For one turn, s is the gap between the leads and d is the inner diameter. With two turns the deck counts the spiral and the lead that comes back up as two pieces of TopMetal2, so nr_r is 2, and on some widths it finds the width a few nm under the drawn one on the 45 degree sides.
- inductance, q, f0, csub and tc1a are those of the model above.

The inductance is given as `inductance=`, not as the model's `l=`. The sign-off's LVS reads an `l=` on a device as a drawn length, which the extracted inductor2 does not have, so the two would not match. models/inductors.lib takes either name, and `amires check-layout` fails a netlist that gives `l=`.

`amires check-layout ind3` measures the coil in the GDS (turns, width, spacing from two turns on, inner diameter) and compares it with the record to one 5 nm grid step. It then recomputes the model of the measured coil and fails when the instance's inductance, q, csub, tc1a or f0 differs by more than 1%, and it compares the instance's w, s, d and nr_r with the deck's measure.

## Own extraction

`amires extract ind3` works as for xfmr1. The coil cell is cut down to its pin stubs and kept as a black box, and Magic extracts the leads around it. build/extracted/ind3.spice holds the inductor2 with csub = 0 and the coil's capacitance to substrate as two C elements of 11.5 fF at P and VCC. The leads outside the IND area add 0.28 fF between P and VCC and 0.33 fF from each of them to VSS.

## Sign-off

A sign-off run (`signoff run signoff/lna.toml -v`) on commit d7949e6 gives for ind3:

| check | result |
|---|---|
| drc | no violation |
| lvs | 1 devices and 3 ports match (extracted by the kit's KLayout deck, for its inductor2) |
| pex | 23.91 fF and 0 resistors of wiring |

While the generator was built, on an uncommitted tree based on commit 94913b9, we also drew seven other coils from copies of the record, each with the L of its drawn coil, and took each through `amires layout`, `netlist`, `extract`, `check-layout` and `signoff run signoff/lna.toml --only drc,lvs,pex`. Every one passed check-layout, drc, lvs and pex.

| turns | width | spacing | inner diameter | L | coil Q at 30 GHz | deck w, s, d, nr_r |
|---|---|---|---|---|---|---|
| 1 | 2 um | | 50 um | 110.3 pH | 7.0 | 2 um, 3 um, 50 um, 1 |
| 1 | 8 um | | 50 um | 99.1 pH | 22.6 | 7.997 um, 3 um, 50.01 um, 1 |
| 1 | 8 um | | 200 um | 516.2 pH | 33.7 | 7.997 um, 3 um, 200 um, 1 |
| 2 | 3 um | 2 um | 50 um | 382.8 pH | 16.1 | 2.998 um, 2 um, 50.01 um, 2 |
| 2 | 8 um | 2 um | 80 um | 619.8 pH | 38.9 | 7.997 um, 2 um, 80.01 um, 2 |
| 2 | 8 um | 2 um | 100 um | 797.2 pH | 42.3 | 7.997 um, 2 um, 100 um, 2 |
| 2 | 8 um | 3 um | 200 um | 1.787 nH | 53.1 | 7.997 um, 2.832 um, 200.3 um, 2 |

With two turns the deck counts the spiral and the lead that comes back up as two pieces of TopMetal2, so nr_r is 2. In the last coil it finds its least space (2.832 um) between the jog to the inner ring and the via pad at the inner end, not between the rings, which moves its d to 200.3 um. Both come from the deck's own measure, so the netlist carries them as they are.
