# tank1: the stage-1 tank

tank1 is the Z11 load of stage 1 on its own. It is xfmr1 with a cap_cmim and an rppd across each coil, where the MIM stands for the whole tank capacitance of the sized record (in the LNA, the devices and the bank take most of it). The primary tank (P to VCC) is tuned by C1 and loaded to the record's Q1 by R1. The secondary tank (S to VCC) is tuned by C2 and loaded to the record's Q2 by R2, so the secondary's Q is set by a drawn resistor and not by the metal (design review S1 and S4). Both MIMs have their bottom plate (Metal5) on VCC, so the plate's capacitance to substrate sits on AC ground.

| port | use |
|---|---|
| P | hot end of the primary, the collector of stage 1 |
| VCC | common end of both coils, the supply |
| S | hot end of the secondary; the secondary tank has no other connection |
| VSS | substrate |

## Sizing

`amires netlist tank1` and `amires layout tank1` size the four devices from the sized record's xfmr1 block (f0, C1, C2, Q1 and Q2) and the model of the drawn coils. Only the rppd width (2 um) and the wiring capacitance at each hot end are stated in the tank1 block.

- Each MIM is the tank's capacitance less the coil's own capacitance at its hot end and the wiring there. The side of the square MIM comes from the kit model's 1.5 fF/um2 and 0.04 fF/um of perimeter.
- Each rppd is the parallel resistance that brings the coil's own Q down to the tank's Q at f0. The coil's series loss is taken to its parallel form, w0 L (Qc + 1/Qc). The length comes from the kit model's 260 ohm/sq, 6 nm of width gain per side and 35 ohm um of head resistance at each end.
- Sizes are whole steps of 10 nm, because the devices are drawn centred on the 5 nm grid.

| | primary | secondary |
|---|---|---|
| tank capacitance (sized record) | 133.7 fF | 78.4 fF |
| coil's own capacitance at the hot end | 17.4 fF | 19.0 fF |
| wiring at the hot end (record) | 8.0 fF | 8.4 fF |
| cap_cmim | 8.44 um square, 108.2 fF | 5.78 um square, 51.0 fF |
| coil's own Q at 27.88 GHz | 26.9 | 14.3 |
| tank Q (sized record) | 2.50 | 2.50 |
| rppd, 2 um wide | 0.64 um, 118 ohm | 1.44 um, 221 ohm |

The primary's rppd differs from the 307 ohm that load 1 has in the LNA, because here no device loads the primary, while in the LNA the rest of the circuit adds about 7.5 mS at its hot end. The secondary's is the same as load 1's (test tank-q2-shunt). The figures are those of the sized record at commit 7e676be.

The wiring figures are those of the own extraction of tank1 (rails, straps and leads at P and S, to VSS and to VCC). Test tank-wiring-extracted fails when the record is more than 10% from the extraction, so a change of the drawing that moves the wiring must be carried into the record. The device formulas are checked against the kit's ngspice models within 0.2% (tests tank-rppd-kit and tank-cmim-kit), and the shunt formula against the -3 dB band of a coil with its shunt in ngspice (test tank-q-of-shunt).

## Layout

layout/tank.tcl draws tank1 in Magic. The coil and its leads are drawn as in xfmr1. Below them the leads go on as rails, P and S on TopMetal1 and VCC on TopMetal2. The first row holds the MIMs from Magic's cap_cmim generator. C1 sits between the P and VCC rails and C2 to the right of the S rail. Their top plates are strapped to P and S on TopMetal1 above the row's centre line, and their bottom plates are joined on Metal5 below it and taken up to the VCC rail by one via stack. The second row holds the rppds from Magic's rppd generator (no guard ring, no bar), upright under the P and S rails. Their upper ends are stacked up to the rails and their lower ends to a TopMetal2 bar from the VCC rail. A substrate tie sits beside the rppds. The rppd length sets the height of the cell, so a record that asks for a long rppd (Q2 = Q1) still draws.

Magic draws no EXTBlock over an rppd, so the layout step adds it to the GDS with the coil's marks. The cell's ports are labelled on the leads outside the IND area, as in xfmr1.

## Own extraction

`amires extract tank1` reads the GDS into Magic with the MIM and rppd cells flattened, cuts the coil down to its pin stubs as a black box, and extracts the rest. The inductor3 instance and the coil's capacitance to substrate take the box's place, as for xfmr1. The MIMs and rppds stay as the kit's subcircuits. Magic gives each rppd body a node of its own that reaches no device, only capacitance. Such a node would leave ngspice's DC solution singular, and the kit's rppd model already holds the body's capacitance to substrate, so these capacitances (six in tank1, 3.1 fF in all) are left out, and the netlist says how many.

## Tank bench

benches/tank.sp drives 1 A AC into P with VCC at the corner's supply and at AC ground, and writes |Z11| from 10 to 60 GHz at 10 MHz steps. Its post step, `amires measure z11`, takes the peak, the outer -3 dB edges (linear between points), their distance and the ripple. The ripple is the larger of two neighbouring peaks over the least value between them, in dB, taken over the peaks above the -3 dB level; a curve with one peak has none. A curve whose edges lie outside the sweep, or a line that is not two finite numbers, is an error, and the run fails.

The project's rows tank1_ripple (at most 4 dB) and tank1_band (at least 6 GHz) hold tank1 at all four corners. The tank is passive and carries no DC current, so the corners' supply bears only on the rppd's bias to the substrate, and the rows say so in their reason.

The figures below are those of `signoff sim signoff/lna.toml tank` at each corner on commit 7e676be, the same deck and post step as the sign-off run.

| corner | Z11 peak | at | -3 dB edges | band | ripple |
|---|---|---|---|---|---|
| typ | 80.0 ohm | 31.68 GHz | 20.43 to 39.33 GHz | 18.90 GHz | 0.25 dB |
| slow_hot | 78.7 ohm | 25.13 GHz | 19.81 to 37.58 GHz | 17.76 GHz | 0.21 dB |
| fast_cold | 82.2 ohm | 33.02 GHz | 21.33 to 40.97 GHz | 19.64 GHz | 0 |
| fast_hot | 79.0 ohm | 32.84 GHz | 21.16 to 41.39 GHz | 20.22 GHz | 0 |

Load 1 has Q1 = Q2 = 2.5 in the LNA (doc/sizing.md), so tank1 is one broad peak with a band of 18 to 20 GHz, and a ripple under 0.3 dB where a second, shallow peak rises above the -3 dB level. Its figures no longer say much about the Z11 premise, which load 2 carries now. The sign-off run of e37b41b, with Q1 = 6 and Q2 = 4.16, gave 1.37 to 2.19 dB of ripple and 10.5 to 12.6 GHz of band over the four corners.

The studies below were run on the first tank1 (L1 = 225 pH, f0 = 30 GHz, Q1 = 10, Q2 = 5), before `amires size`, and their figures are those of that design.

With the record's Q2 set to Q1 (10), the secondary's rppd becomes 8.1 kohm and the ripple at typ rises from 2.33 dB to 7.66 dB (reports/tank1_q2.md, written by `tclsh benches/tank_q2.tcl`). This is the first look at what the q2_restored_to_q1 fault will do to the LNA's ripple rows.

Without the secondary's rppd, the secondary tank has only the coil's own loss, which follows the metal. The ripple is then 9.08 dB at typ and 16.20 dB at fast_cold, against 2.33 dB and 3.30 dB with the rppd (reports/tank1_own_loss.md, written by `tclsh benches/tank_own_loss.tcl` at commit 380b59e).
