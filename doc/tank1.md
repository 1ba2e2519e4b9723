# tank1: the stage-1 tank

tank1 is the Z11 load of stage 1. It is xfmr1 with a cap_cmim and an rppd across each coil. The primary tank (P to VCC) is tuned by C1 and loaded to Q1 = 10 by R1. The secondary tank (S to VCC) is tuned by C2 and loaded to Q2 = 5 by R2, so the secondary's Q is set by a drawn resistor and not by the metal (design review S1 and S4). Both MIMs have their bottom plate (Metal5) on VCC, so the plate's capacitance to substrate sits on AC ground.

| port | use |
|---|---|
| P | hot end of the primary, the collector of stage 1 |
| VCC | common end of both coils, the supply |
| S | hot end of the secondary; the secondary tank has no other connection |
| VSS | substrate |

## Sizing

`amires netlist tank1` and `amires layout tank1` size the four devices from the record's xfmr1 block (f0, C1, C2, Q1 and Q2) and the model of the drawn coils. Only the rppd width (2 um) and the wiring capacitance at each hot end are stated in the tank1 block.

- Each MIM is the tank's capacitance less the coil's own capacitance at its hot end and the wiring there. The side of the square MIM comes from the kit model's 1.5 fF/um2 and 0.04 fF/um of perimeter.
- Each rppd is the parallel resistance that brings the coil's own Q down to the tank's Q at f0. The coil's series loss is taken to its parallel form, w0 L (Qc + 1/Qc). The length comes from the kit model's 260 ohm/sq, 6 nm of width gain per side and 35 ohm um of head resistance at each end.
- Sizes are whole steps of 10 nm, because the devices are drawn centred on the 5 nm grid.

| | primary | secondary |
|---|---|---|
| tank capacitance (record) | 125 fF | 90 fF |
| coil's own capacitance at the hot end | 16.4 fF | 15.3 fF |
| wiring at the hot end (record) | 8.0 fF | 8.4 fF |
| cap_cmim | 8.13 um square, 100.4 fF | 6.60 um square, 66.4 fF |
| coil's own Q at 30 GHz | 27.5 | 10.8 |
| tank Q (record) | 10 | 5 |
| rppd, 2 um wide | 4.90 um, 668 ohm | 4.01 um, 553 ohm |

The wiring figures are those of the own extraction of tank1 (rails, straps and leads at P and S, to VSS and to VCC). Test tank-wiring-extracted fails when the record is more than 10% from the extraction, so a change of the drawing that moves the wiring must be carried into the record. The device formulas are checked against the kit's ngspice models within 0.2% (tests tank-rppd-kit and tank-cmim-kit), and the shunt formula against the -3 dB band of a coil with its shunt in ngspice (test tank-q-of-shunt).

## Layout

layout/tank.tcl draws tank1 in Magic. The coil and its leads are drawn as in xfmr1. Below them the leads go on as rails, P and S on TopMetal1 and VCC on TopMetal2. The first row holds the MIMs from Magic's cap_cmim generator. C1 sits between the P and VCC rails and C2 to the right of the S rail. Their top plates are strapped to P and S on TopMetal1 above the row's centre line, and their bottom plates are joined on Metal5 below it and taken up to the VCC rail by one via stack. The second row holds the rppds from Magic's rppd generator (no guard ring, no bar), upright under the P and S rails. Their upper ends are stacked up to the rails and their lower ends to a TopMetal2 bar from the VCC rail. A substrate tie sits beside the rppds. The rppd length sets the height of the cell, so a record that asks for a long rppd (Q2 = Q1 gives 62.5 um) still draws.

Magic draws no EXTBlock over an rppd, so the layout step adds it to the GDS with the coil's marks. The cell's ports are labelled on the leads outside the IND area, as in xfmr1.

## Own extraction

`amires extract tank1` reads the GDS into Magic with the MIM and rppd cells flattened, cuts the coil down to its pin stubs as a black box, and extracts the rest. The inductor3 instance and the coil's capacitance to substrate take the box's place, as for xfmr1. The MIMs and rppds stay as the kit's subcircuits. Magic gives each rppd body a node of its own that reaches no device, only capacitance. Such a node would leave ngspice's DC solution singular, and the kit's rppd model already holds the body's capacitance to substrate, so these capacitances (six in tank1, 3.1 fF in all) are left out, and the netlist says how many.

## Tank bench

benches/tank.sp drives 1 A AC into P with VCC at the corner's supply and at AC ground, and writes |Z11| from 10 to 60 GHz at 10 MHz steps. Its post step, `amires measure z11`, takes the peak, the outer -3 dB edges (linear between points), their distance and the ripple. The ripple is the larger of two neighbouring peaks over the least value between them, in dB, taken over the peaks above the -3 dB level; a curve with one peak has none. A curve whose edges lie outside the sweep, or a line that is not two finite numbers, is an error, and the run fails.

The project's rows tank1_ripple (at most 4 dB) and tank1_band (at least 6 GHz) hold tank1 at all four corners. The tank is passive and carries no DC current, so the corners' supply bears only on the rppd's bias to the substrate, and the rows say so in their reason.

The figures below are those of the sign-off run in .ci/run on a clean clone of commit d942385 (2026-12-20), read from each corner's post step.

| corner | Z11 peak | at | -3 dB edges | band | ripple |
|---|---|---|---|---|---|
| typ | 204.5 ohm | 27.68 GHz | 25.53 to 35.38 GHz | 9.85 GHz | 2.33 dB |
| slow_hot | 187.2 ohm | 26.97 GHz | 24.57 to 33.85 GHz | 9.28 GHz | 1.40 dB |
| fast_cold | 218.5 ohm | 28.62 GHz | 26.57 to 37.02 GHz | 10.45 GHz | 3.30 dB |
| fast_hot | 206.2 ohm | 28.75 GHz | 26.47 to 37.11 GHz | 10.64 GHz | 2.23 dB |

The ripple is largest at fast_cold, where the metal loss of both coils is about half of typical, and the band is narrowest at slow_hot. fast_cold leaves 0.7 dB to the 4 dB row. The MIM corners move the whole band by about 5% each way, which the rows do not judge and the trim bank of a later issue must take.

With the record's Q2 set to Q1 (10), the secondary's rppd becomes 8.1 kohm and the ripple at typ rises from 2.33 dB to 7.66 dB (reports/tank1_q2.md, written by `tclsh benches/tank_q2.tcl`). This is the first look at what the q2_restored_to_q1 fault will do to the LNA's ripple rows.

Without the secondary's rppd, the secondary tank has only the coil's own loss, which follows the metal. The ripple is then 9.08 dB at typ and 16.20 dB at fast_cold, against 2.33 dB and 3.30 dB with the rppd (reports/tank1_own_loss.md, written by `tclsh benches/tank_own_loss.tcl` at commit 380b59e).
