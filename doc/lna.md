# The LNA schematic

The LNA is three common-emitter npn13G2 stages on one 1.2 V supply, with no cascode. Stage 1 drives the Z11 load xfmr1 and has emitter degeneration Le and a pi input match. Stage 2 drives xfmr2, stagger-tuned against xfmr1. Stage 3 drives the inductor ind3, whose tank feeds RFOUT through a series MIM. The stages are AC-coupled by MIMs and biased from a PTAT core through one reference npn13G2 per stage.

`amires netlist lna` writes cells/lna.spice from the sized record designs/lna28.sized.tcl. The loads are the cells xfmr1, xfmr2 and ind3, so the LNA's netlist needs no layout. The LNA itself is not laid out yet.

| port | use |
|---|---|
| RFIN | 50 ohm input, DC-blocked |
| RFOUT | 50 ohm output, DC-blocked |
| VCC | supply, 1.08 to 1.32 V |
| VSS | ground and substrate |

The trim ports T1 to T3 are not on the cell, because the banks are not built. Each tank MIM holds its bank's capacitance at code 8 until they are.

## Devices

Values are those of cells/lna.spice at commit d7949e6. Every MIM is a square cap_cmim, every resistor an rppd and every coil an inductor2 with our model (models/inductors.lib).

| device | type | nodes | size | role |
|---|---|---|---|---|
| XCblock | cap_cmim | RFIN, in | 25.77 um, 1 pF | DC block |
| XCin | cap_cmim | in, VSS | 6.78 um, 70 fF | shunt C of the pi match |
| XLg | inductor2 | in, b1 | one turn of 5 um, 83.46 um inside, 189.5 pH, Q 17.7 | series L of the pi match |
| XQ1 | npn13G2 | c1, b1, e1 | Nx = 8, 3.6 mA | stage 1 |
| XLe | inductor2 | e1, VSS | one turn of 5 um, 36.17 um inside, 70.4 pH, Q 13.7 | emitter degeneration |
| Xload1 | xfmr1 | c1, VCC, s1 | cell | Z11 load of stage 1 |
| XC1p, XC1s | cap_cmim | c1 or s1 to VCC | 44.9 fF, 48.6 fF | tank MIMs (fixed MIM and bank at code 8) |
| XR1p, XR1s | rppd | c1 or s1 to VCC | 2 um wide, 327 ohm, 526 ohm | tank loss for Q1 = 6 and Q2 = 4.16 |
| XCc2 | cap_cmim | c1, b2 | 25.77 um, 1 pF | coupling |
| XQ2 | npn13G2 | c2, b2, VSS | Nx = 2, 2.5 mA | stage 2 |
| Xload2 | xfmr2 | c2, VCC, s2 | cell | Z11 load of stage 2 |
| XC2p, XC2s | cap_cmim | c2 or s2 to VCC | 38.7 fF each | tank MIMs |
| XR2p, XR2s | rppd | c2 or s2 to VCC | 2 um wide, 400 ohm, 547 ohm | tank loss |
| XCc3 | cap_cmim | c2, b3 | 25.77 um, 1 pF | coupling |
| XQ3 | npn13G2 | c3, b3, VSS | Nx = 2, 2.9 mA | stage 3 |
| Xload3 | ind3 | c3, VCC | cell, 167.7 pH | stage-3 inductor |
| XC3p | cap_cmim | c3, VCC | 61.1 fF | tank MIM |
| XR3p | rppd | c3, VCC | 2 um wide, 198 ohm | tank loss for rtank = 65 ohm |
| XCout | cap_cmim | c3, RFOUT | 7.26 um, 80.3 fF | output L-match and DC block |
| XCd1 to XCd3 | cap_cmim | VCC, VSS | 30 um, m = 2, 2.7 pF each | decoupling at each load's common end |
| XQa, XQb | npn13G2 | a, a or b, a, ep | Nx = 1 and 8 | PTAT pair |
| XRp | rppd | ep, VSS | 1 um wide, 1076 ohm | sets the core current, Vt ln 8 / 50 uA |
| XMa, XMb | sg13_lv_pmos | a or b, gate b | 120/2 um, m = 2 each | core mirror, 25 uA per unit |
| XMd, XRd, XRs, XMk, XMs | pmos, rppd, nmos | d, s, b | 5/1 um, 150 kohm, 200 kohm, 1/0.5 um, 0.5/1 um | start-up |
| XMr1 to XMr3 | sg13_lv_pmos | x1 to x3, gate b | 120/2 um, m = 6 each | 150 uA into each reference |
| XQr1 to XQr3 | npn13G2 | x, br, er | Nx = 1 | stage references |
| XRe1 to XRe3 | rppd | er, VSS | 1 um wide, 281, 617 and 707 ohm | reference emitter, sets each stage's current |
| XRn1 to XRn3 | rppd | x, br | 1 um wide, 120, 83 and 97 kohm | N x Rb in the reference's base lead |
| XCx1 to XCx3 | cap_cmim | x, VSS | 19.95 um, 600 fF | reference node decoupling |
| XRb1 to XRb3 | rppd | x, b | 1 um wide, 5 kohm | base feed |

## Input match

The first values of Le and the pi match come from a hand calculation, that is formulas on the two-port of stage 1's npn13G2 at its bias and no circuit simulation, and not from wT Le. Tests lna-input-without-le, lna-input-with-le and lna-input-l-match recompute the figures below. The Y-parameters are those of one ngspice run of the device (`amires::device::run`, Nx = 8, 3.6 mA, VCE = 1.2 V, typ) at 29 GHz:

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

Without Le the real part is already 16.5 ohm, from rb, re and the Miller feedback through Cbc, so Re{Zin} is not wT Le (about 100 ohm here). The load moves it a lot. With Le = 70 pH and ZL = 150 + j100 ohm the input is 24.0 - j18.3 ohm, and with 150 - j100 ohm it is 47.3 - j2.9 ohm. We take Le = 70 pH, the middle of the 60 to 80 pH that the plan gives for Nx = 8, so that Le carries most of the real part.

An L-match brings 35.5 ohm to 50 ohm with Q = sqrt(50 / 35.5 - 1) = 0.64. Its series reactance on the device side is 22.7 ohm, and 10.8 ohm more cancels the device's own, so Lg = 33.5 ohm / w = 182 pH at 29.2 GHz. Its shunt susceptance on the 50 ohm side is 12.8 mS, a MIM of 70 fF (cin). We take Lg = 190 pH, 8 pH more, which leans toward the 1 pF DC block's -j5.4 ohm in series with the source. The shunt MIM at the base (cbase) is 0 in these first values. The match is sized from the simulated input impedance of stage 1 with its load in the next step of the design, and until then the S11 row has no figure.

## Output match

The stage-3 tank is held at 65 ohm at resonance, and the output match takes half its conductance, so it must present 131.3 ohm at the collector. A series MIM into 50 ohm does this with Q = sqrt(131.3 / 50 - 1) = 1.28, that is 80.3 fF at 31.08 GHz. The collector sees its parallel part, 80.3 fF x Q^2 / (1 + Q^2) = 49.8 fF, which `amires size` takes from the stage-3 tank's MIM (doc/sizing.md).

## Bias

The core is a PTAT cell: XQa (Nx = 1, diode) and XQb (Nx = 8, with XRp in its emitter) under the PMOS mirror XMa and XMb, so I0 = Vt ln 8 / Rp, 50 uA at 27 C. Each stage has a PMOS leg of six units (150 uA) into its reference XQr, a diode-connected npn13G2 of one emitter. The stage's base is fed from the reference node x through Rb = 5 kohm.

- **Current ratio.** The reference runs at a lower current density than its stage (150 uA in one emitter against 450 uA to 1.45 mA per emitter). Its emitter rppd XRe raises the reference node by the VBE difference. `amires size` finds each XRe by ngspice at typ, with the whole bias network and the three stages, until every stage is within 0.5% of the record's current (reports/sizing.md). Because the core current is PTAT and XRe and XRp are both rppd, Iref Re / Vt stays about constant over temperature and the rppd corner.
- **Base current.** XRn, N x Rb with N = Ic / Iref, in the reference's base lead drops as much as the stage's base current does in Rb. At slow_hot beta falls to about 300 (from the reference leg's current less the reference's own), so the drop of stage 1's base current in Rb is about 57 mV, and it cancels.
- **Supply.** The core current does not follow VCC. The PMOS units are 120/2 um, so that the reference legs stay saturated with 0.2 V across them at 1.08 V and 85 C (test lna-reference-legs-slow-hot).
- **Start-up.** XMd senses the core current into XRd. While it is off, XRs pulls s up and XMs pulls the mirror's gate b down, so the core starts. Once XRd carries current, XMk pulls s to ground and XMs is off.

The plan fed the references from NMOS mirrors. A reference that sits one VBE above ground needs a device that sources current from VCC, and at 1.08 V neither an NMOS nor a second VBE fits under VCC, so the legs are PMOS. NMOS devices are used in the start-up.

Why PTAT and not a flat current: the stage currents rise by about 1.48 from typ to fast_hot, of which the PTAT core gives 1.34 (358 K against 300 K, rppd bcs). The rest comes from the mirror ratio, which grows at hbt bcs and with self-heating of the stages. A flatter core (half the core rppd as rsil, whose tc1 is 3100 ppm/K) was tried in a scratch deck before this netlist, with smaller PMOS units. There the PTAT core gave 1.54 at fast_hot and 0.90 at slow_hot, and the flatter one 1.41 and 0.79. slow_hot is the corner of least gain, so we kept the PTAT core. So the stage currents are set lower instead, 3.6, 2.5 and 2.9 mA, which keeps fast_hot under 15 mA.

### Figures at each corner

From the sign-off run `signoff run signoff/lna.toml -v` at commit d7949e6, on the schematic (the dc and startup benches):

| corner | Icc | largest VCE | Ic1 | Ic2 | Ic3 | core | references | settled |
|---|---|---|---|---|---|---|---|---|
| typ | 9.554 mA | 1.192 V | 3.587 mA | 2.495 mA | 2.899 mA | 51.2 uA | 146 to 148 uA | 1 |
| slow_hot | 8.662 mA | 1.070 V | 3.365 mA | 2.206 mA | 2.482 mA | 55.4 uA | 149 to 152 uA | 1 |
| fast_cold | 10.389 mA | 1.313 V | 3.810 mA | 2.769 mA | 3.314 mA | 43.8 uA | 128 to 129 uA | 1 |
| fast_hot | 14.097 mA | 1.309 V | 5.204 mA | 3.761 mA | 4.362 mA | 68.8 uA | 197 to 200 uA | 1 |

The rows supply_current (at most 15 mA), vce_max (at most 1.4 V) and startup are met on the schematic at every corner. The largest VCE is the stage collectors' at the top supply, because every collector sits on VCC through its coil.

Over the 20 mismatch samples at typ (supply_current_mc), Icc runs from 7.02 to 13.21 mA (sample 12), with a mean of 9.57 mA and a standard deviation of 1.33 mA. The stage currents spread by 14 to 17% (one standard deviation), mostly because the kit gives each npn13G2 instance an area mismatch of 10%, so each stage and its reference differ by about 14%. The RF rows over mismatch will see this spread.

## Supply network of the benches

benches/supply.inc is included by every LNA bench. The bench drives vcc_board, and the cell sits on vcc and vss.

| part | value |
|---|---|
| VCC lead (bond wire) | 0.5 nH with 0.2 ohm |
| VCC pad to VSS | 60 fF |
| VSS lead (bond wire) | 0.5 nH with 0.2 ohm, to the board's ground |
| decoupling on chip | 2.7 pF at each load's common end (in the cell) |

The RF ports return to the chip's VSS, as GSG probes that land on the chip's ground pads do. reports/supply_kick.md (run at d7949e6) kicks the bases of stages 1 and 3 from the operating point at every corner. With the ports on the chip's VSS every kick decays. With the ports on the board's ground, so that the VSS lead is common to the input, the output and the supply, the kick does not decay at any corner with a 0.5 nH lead, nor at typ, fast_cold and fast_hot with 50 pH. So the ground between RFIN, RFOUT and the supply must be the chip's, and the stability row stays open until the stab bench kicks the amplifier at every corner and code.

## Second computations

- **Reference current.** From the formula, I0 = Vt ln 8 / R with R = 260 ohm/sq x 3.91 um / 1.012 um + 2 x 35 ohm = 1075 ohm, so 50.0 uA, and each reference leg carries 150 uA. The dc bench at typ gives 51.2 uA in the core and 146 to 148 uA in the references, whose leg also carries the stage's base current (test lna-reference-current-hand, within 10%).
- **Start-up.** A copy of the startup bench whose mirror gate is held at VCC through the whole transient prints settled = 0 (lna-startup-reference-held). Held until 2 us and let go, the bias starts again and settles (lna-startup-recovers), and the same release without XMs stays off (lna-startup-needs-kick). An extra draw of 4.5% of the supply current in the transient still counts as settled, 5.5% more or less does not (lna-startup-just-within, lna-startup-just-past, lna-startup-just-past-below).

## Not done yet

- The input match is sized from the simulated input impedance, with the rf bench, S21, S11 and noise figure, in the next step.
- The schematic has no wiring capacitance. The sized record counts 8 and 8.4 fF at each hot end, which the LNA's extraction will add, so the schematic's resonances sit about 3% high.
- The trim banks, the layout of the LNA with the rail between the stages, and the stab and comp benches.
