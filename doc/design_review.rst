Design review table
===================

A first round of review of the plan and the locked specification found R1 to R12 before design work began, a second reading added five cases (S1 to S5), a fourth reading, after the load sizing and the LNA schematic, brought T1 to T10, of which T1, T2, T3, T4, T6, T7 and T9 are taken here, and a fifth reading, with a fresh Monte Carlo draw, brought U1 to U5, of which U5 and the draw's finding are taken here. Each row gives the failing case, its severity, the fix, and the test or run that covers it. Where that test or run is not built yet, the row says so, and the item is open in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - ngspice ``.pz`` gives up on the proof networks in physical units and returns only the lower pole pair at B1, so a correct engine would print PROVE FAIL.
     - high
     - ``.pz`` runs on a copy with L and C scaled by 1e9, roots scaled back; the proof fails unless 4 poles and 3 zeros return.
     - ``amires prove`` at every case, in ``make test`` and ``make prove`` (reports/release1.md). Test prove-pz-physical runs B1 unscaled and sees ngspice give up; test prove-peak-count fails a case whose pole or peak count differs. Built.
   * - R2
     - The first tolerances fail a correct engine: equation (3) is 7% off at X1, (6), (7) and the derived G2 are 5 to 11% off at B3, and |Z21| has one peak at A2, B1 and B3.
     - high
     - (3) and (6) to (8) are proved at xi = 1 only, with 8%, 12% and 15%; G3 of Z21 only at A1 and B2.
     - ``amires prove`` at every case, where the largest errors are G1 of Z21 at B3 (-11.4% against 15%) and the derived G2 at B3 (-8.1% against 12%). Tests prove-past-QUANTITY put a value 1% past each tolerance, on either side, and see it fail. Built.
   * - R3
     - k computed as M/(L1 L2) in SI units is near 9e8, so sqrt(1 - k^2) raises a Tcl domain error, a crash rather than PROVE FAIL.
     - high
     - Every Tcl error inside the proof is caught and printed as PROVE FAIL.
     - The fault k_without_sqrt through ``make prove`` in signoff's faults check. Tests prove-k-without-sqrt (k = 9e8) and prove-missing-parameter see a Tcl error end in PROVE FAIL, and prove-ngspice-missing and prove-ngspice-garbled see the same for a missing ngspice and a garbled output. Built.
   * - R4
     - The kit's LVS deck makes no inductor without the TEXT label ``inductor3``, numbers its ports by x position (LA, LC, LB and substrate), wants LA and LB on TopMetal1 and LC on TopMetal2, and measures one w, s, d and nr_r per IND area.
     - high
     - xfmr1 is drawn with the TEXT label, IND, IND:pin and IND:text, the ports in that x order on those metals, and an instance whose w, s, d and nr_r are measured by the deck's own region operations.
     - signoff's drc, lvs and pex of xfmr1 in .ci/run; tests layout-deck-order and layout-deck-d. Built.
   * - R5
     - Rows with samples are judged at the typical corner only, so RF rows with samples alone never see slow_hot or fast_cold.
     - high
     - Each RF row is in the specification twice: at three corners without samples, and over 20 samples at typ.
     - The locked specification. The rf bench runs at typ, slow_hot and fast_cold and over the 20 samples at typ, on the schematic at the nominal tuning (doc/lna.md). The trim and the layout are not built yet (lna:spec rows).
   * - R6
     - Re{Zin} is not wT Le. rb, re and the Miller feedback give 15 to 25 ohm before Le, so Le of 20 to 30 pH reaches only about -9 dB, and halving it leaves S11 near -11 dB.
     - high
     - Le (60 to 80 pH) and the pi match are sized from the simulated input impedance with the real stage-1 load; the netlist with Le halved must miss S11 by 1 dB before the fault is committed.
     - ``amires size`` sizes Le (85 pH) and the pi match on the simulated impedance at the base of stage 1 in the whole LNA at typ, with the loads sized in the circuit (doc/sizing.md). With Le halved the rf bench gives S11 of -10.10 dB at typ, short of R6's 1 dB (test lna-le-halved-r6, a listed miss in signoff/pending), and signoff's half_degeneration fault is caught by the s11 row at slow_hot only, -9.82 dB (doc/lna.md).
   * - R7
     - A plain rppd feed moves the stage current by x1.63 at fast_cold, and a fully PTAT current at fast_hot is x1.31, which would pass 15 mA from 11.8 mA.
     - high
     - Typical total of 10.8 mA, a supply-independent reference, and the fast_hot corner for the dc and startup rows.
     - The dc bench at every corner on the schematic, with its row supply_current, at most 11.08 mA at fast_hot (doc/lna.md). The NMOS sinks copy a master current that follows VCC only through the logarithm of its clamp's current, the stage currents rise by 1.21 from typ to fast_hot, and the typical total is 9.16 mA. At slow_hot stage 3's sink works in its linear region and the stage currents follow VCC there (tests:miss:lna-sinks-hold-slow-hot). The LNA is not laid out (lna:spec:supply_current), and the crossings run is not built yet (study:crossings).
   * - R8
     - S21 at slow_hot falls by about 5.8 dB against a 4 dB margin.
     - high
     - Typical target of 26.5 dB, N x Rb in the reference base lead, and a gain budget from simulated gm.
     - The rf bench at slow_hot, where S21 peaks at 23.29 dB against 30.68 dB at typ, a fall of 7.4 dB (doc/lna.md). The NMOS sinks force the stage currents, so the base current's drop in Rb no longer moves them, and no N x Rb is drawn. The trim and the layout are not built yet (lna:spec:s21_peak).
   * - R9
     - CI would run over 60 minutes with 2 s per rf point, faults that re-run 20-sample rows, and a full rebuild per fault.
     - high
     - Faults at corners only, at most 8 search analyses in one ngspice session, one final ``.sp`` with noise, ``make views`` by dependency, and phase times printed by .ci/run.
     - The phase times of .ci/run. Built for the phases that exist; the rf and fault phases are not built yet.
   * - R10
     - The coil series R ignored the TopMetal temperature coefficient and the sheet spread, so Q at slow_hot (x0.62) and fast_cold (x1.97) went unseen.
     - medium
     - The inductor models scale their series R by ``metal_resistance`` and by tc1 (3.8e-3 for TopMetal2, 3.7e-3 for TopMetal1, weighted per winding).
     - Tests model-hot-slow-metal (R at 85 C and 1.32) and model-cold-fast-metal (R at -40 C and 0.68), and the tank bench of tank1 at every corner. The rf bench at the corners is not built yet.
   * - R11
     - The trim range about code 8 is asymmetric (+9.1%, -6.3%), leaving one LSB at fast_cold.
     - medium
     - The banks are sized in frequency: at least 8% each way from code 8 at every corner.
     - ``amires size`` keeps 22.5% of each tank's capacitance for the bank at code 8, the share that moves f0 by 8% either way with ideal switches also with the MIM units at their smallest corner (tests size-bank-share and size-bank-share-corner), and reports/sizing.md gives each load's range at typ, slow_hot and fast_cold. The trim range test at each corner is not built yet (amires:trim).
   * - R12
     - Start-up was never simulated, the register had no power-up state, mu was checked only at the chosen codes, and codes 0, 6, 9 and 15 read the same bit-reversed.
     - medium
     - A startup row, an active-low reset to code 8, the stability_codes row at bank codes 0 and 15, and a register test with codes 1, 3 and 11.
     - The startup bench settles at every corner on the schematic, and its tests hold the master's gate at VSS to the end and release it at 2 us. The bias has no start-up device, because its clamp and master are fed by rppd from VCC and no node of it can rest without current (doc/lna.md). The stab bench kicks the schematic at the nominal tuning at typ, slow_hot and fast_cold, and every kick decays (doc/lna.md). It runs no end code until the banks exist, and the register test is not built yet (lna:spec:stability_codes, amires:register).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The low secondary Q existed only as a model value. The drawn secondary of xfmr1 has a Q of 10.8 at 30 GHz (``amires coil``), not the tank's Q2 = 5, and neither LVS nor the geometry check compared q2 with the metal.
     - high
     - The instance's l1, l2, k, q1, q2 and capacitances are those of the drawn coils, and ``amires check-layout`` fails when they differ by more than 1%. The rest of the loss must be a drawn rppd resistor in the secondary tank (about 550 ohm).
     - Tests layout-q2-of-tank, layout-q2-past and layout-q2-within. ``amires size`` sizes the rppd of every tank from the coil's own Q and the devices' conductance (reports/sizing.md). tank1 draws the rest of the secondary's loss as a 523 ohm rppd (test tank-q2-shunt), and its own rows tank1_ripple and tank1_band hold at every corner on its extraction. On the LNA's schematic at the nominal tuning the ripple row holds at typ, slow_hot and fast_cold, at most 2.62 dB (doc/lna.md). With the loads sized in the circuit, the fault q2_restored_to_q1 is caught by the ripple row at fast_cold, 5.31 dB (doc/lna.md).
   * - S2
     - VCC is an ideal RF ground in the plan: no decoupling and no lead inductance. With 50 pH of shared VCC lead, stages 2 and 3 close a loop through load 1 whose gain can exceed 1, which an ideal source hides from the gain, ripple and stability rows.
     - high
     - MIM decoupling to local ground at each load's common end, and rf, stab and transient benches with stated VCC and VSS lead inductances, the rail between stages included.
     - The schematic has 2.7 pF of MIM decoupling at each load's common end, and benches/supply.inc states 0.5 nH in each of the VCC and VSS leads with the pad. reports/supply_kick.md kicks the schematic at every corner with these leads. Kicks decay with the RF ports on the chip's VSS and do not decay with the ports on the board's ground (doc/lna.md). The rf bench holds the same leads and prints mu from 1 to 100 GHz. The stab bench kicks RFIN, RFOUT and each collector with the same leads and decoupling, and every kick decays at typ, slow_hot and fast_cold. Tests stab-lna-chip-ground and stab-lna-board-ground kick the LNA at typ with the ports on either ground and give 1 and 0.
   * - S3
     - mu of 1 or more proves stability only when the terminated amplifier has no growing natural mode. Three common-emitter stages without cascodes can oscillate at fast_cold with banks at 0 and 15 while ``.sp`` still reports mu above 1.
     - high
     - The stab bench kicks the amplifier at every corner and each of the eight codes, with a step that resolves 100 GHz, and reports mu_min = 0 when a kick does not decay.
     - The stab bench, at the nominal tuning only: every kick decays and mu_nominal is at least 1.0001 at the three corners (own row stability_nominal, doc/lna.md). Its tests give 0 for a tank with a negative resistor and 1 for a damped one. The eight end codes need the trim banks (lna:spec:stability_codes).
   * - S4
     - The plan had the coil Q rising by a third at fast_cold. The series R there is 0.68 x (1 - 0.0038 x 67) = 0.507 of typical, so a coil's Q rises x1.97. On the series-loss network with k = 0.2, Q1 = 12.7 and Q2 = 5.2, the ripple of Z11 is 4.3 dB with both Qs at typical and 4.7 dB with Q1 alone raised. With both x1.97 the larger peak is 12.5 dB over the dip, and the upper peak falls under the -3 dB level, so the band breaks to 1.6 GHz about the lower peak. A Q2 set by the coil's own loss follows the metal.
     - high
     - The factor is corrected in R10. Every tank sets its Q mainly with a drawn rppd (523 ohm across the secondary of xfmr1, whose coil alone has a Q of 10.8), and ``amires size`` chooses k and Q2 for the typical ripple target of 2.5 dB, which leaves room for the corners.
     - Test model-cold-fast-metal: R1 and R2 of the inductor model at -40 C and metal_resistance = 0.68 are 0.507 of typical within 1%. Test search-fast-cold-q: the exact network gives 4.27 dB, 4.69 dB and the broken band. The tank bench on the first tank1's extraction at fast_cold gave a ripple of 3.30 dB with the rppd and 16.20 dB with the secondary's own loss alone (reports/tank1_own_loss.md, written by benches/tank_own_loss.tcl at commit 380b59e). The rows tank1_ripple and tank1_band run at every corner, and reports/sizing.md gives each load's band and ripple at typ, slow_hot and fast_cold.
   * - S5
     - Noise figure is defined against a 290 K source, but ngspice gives the 50 ohm source resistor the circuit temperature. At slow_hot (85 C) a true 5.9 dB reads 5.2 dB and passes the 5.5 dB limit, and ``.noise``, the second computation, shares the hot source.
     - high
     - Noise figure is the amplifier's added noise against a 290 K source at every corner. The rule stands in the reason of lna:spec:nf in signoff/pending.
     - The rf bench scales F - 1 by T / 290. Tests bench-pad-nf-hot and bench-pad-nf-cold run a matched 6 dB pad through the bench's deck and correction at 85 C and -40 C and give the hand values 6.70 dB and 5.31 dB within 0.05 dB. Test bench-lna-noise-second holds ``.noise`` on the LNA at typ, corrected the same way, within 0.3 dB of the bench.

Cases of the fourth reading
---------------------------

The fourth reading came after the load sizing, the LNA schematic and the rf bench. T1, T4, T6 and T7 are taken here with the loads in the circuit, T3 and T9 with the last stage's load line, and T2 with the bias's spread over mismatch. The others stand with the issues that take them up.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - Load 1 was not the load of its record. Its collector side was sized with the base of stage 1 at AC ground, so in the LNA its primary sat near 24.6 GHz with a Q of about 3 against the record's 27.4 GHz and 6, and a chain correction of every f0 hid it.
     - high
     - ``amires size`` sizes every side of every load on what the rest of the LNA presents at its hot end, with the match, Le, the damping and the 50 ohm ports in place, and sizes the match and the loads again in turn until every side's f0 and the band's centre move by less than 0.5% (doc/sizing.md).
     - ``amires check-loads`` in ``make test`` (CI) holds every side within 2% in f0 and 15% in Q of the record. Tests circuit-rlc, circuit-tolerance-*, circuit-sides-both-orders and circuit-check-off hold its measure and its tolerances, and size-hand-against-check-* hold the check against the resonance of the record's own figures. The fault q2_restored_to_q1 was run again on the new loads (doc/lna.md).
   * - T2
     - Over 120 samples at typ, S11 missed -10 dB in 5 (worst -8.46 dB) while the 20 samples of CI met it by 0.12 dB, and stage 1's current spread by 12.2%, because the kit draws each npn13G2's area with 10% whatever its Nx.
     - high
     - Own rows over 60 samples at typ for S21, the band edges, ripple, noise figure, S11, mu and the supply current; a study of each device's share of the stage currents' spread; and a bias whose stage currents do not rest on an npn13G2's area: each emitter current forced by an NMOS sink, a mirror of one master diode, with a MIM holding the emitter at AC ground, and each stage drawn as units of equal npn13G2, which average the devices' capacitance.
     - The rows s21_peak_mc60 to supply_current_mc60 in signoff/lna.toml, run by signoff in CI on the schematic (worst S11 over the 60 samples -15.00 dB at sample 30, with the LNA not laid out yet). reports/bias_mismatch.md (benches/bias_mismatch.tcl) for each device's share at the head and at d77979c: the stage currents spread by 0.67%, 0.71% and 0.69% against 11.0%, 15.7% and 10.5% there, and at d77979c the PTAT core's pair carried 72% of stage 1's variance. reports/bias_nmos.md (benches/bias_nmos.tcl) for the three attempts at an NMOS-mirror bias. Tests mismatch-* hold the study's variance of one device against a finite difference and refuse a missing or garbled values file.
   * - T3
     - iP1dB is -40.4 dBm at typ (-36.1 dBm at slow_hot, -43.2 dBm at fast_cold) against the stretch row's -25 dBm, and stage 3 compresses first, its collector seeing about 57 ohm.
     - medium
     - The stage currents, Q1 per stage and the stage-3 device and tank chosen for the row: load 2's Q1 raised to 7, load 1's set to 2.2, stage 2 at 1.2 mA and stage 3 at 4.25 mA with three emitters and a tank Q of 2.5, within the supply row at fast_hot. iP1dB is -37.98 dBm at typ (-34.32 at slow_hot, -41.03 at fast_cold), 1.4 to 1.8 dB above the record before. The row stays a printed stretch row: stage 3 runs out of current at its 1 dB point with its collector swinging 0.19 V, so the input P1dB is its base's swing over the gain ahead of it, which the slow_hot S21 row does not let fall by the 13 dB that the row needs (doc/lna.md, section The last stage's load line).
     - The comp bench at every corner in CI (row ip1db, printed as a missed stretch row). The attempts, each sized and run at four corners, in reports/ip1db_attempts.md (benches/ip1db_attempts.tcl, run named there), and the compression of each stage in reports/comp_stages.md (benches/comp_stages.tcl).
   * - T4
     - ``amires size`` on a copy of the design record under another name stopped after two minutes on "generated.from: must be one of lna28.tcl", and a ripple target above the limit was not refused before the runs.
     - medium
     - The sized record names any design record of a plain file name, and the design record is checked whole before the first ngspice run.
     - Tests size-check-before-runs (with no ngspice on PATH), size-check-just-within, size-check-ripple-band, size-record-any-name and size-record-name-path.
   * - T6
     - The schematic has no wiring while the record sizes with 8 to 8.4 fF at each hot end, so a check against the record would read each f0 3 to 7% high on a correct design.
     - high
     - The in-circuit check, the sizing's passes and the match's impedance run add the record's wiring at each hot end until the LNA is extracted.
     - Test circuit-deck-wiring reads the wiring in the check's deck. The extraction of the LNA is not built yet (handover:lef).
   * - T7
     - A record Q1 "as the coil gives" against an in-circuit Q of 9.2 fails the check, and the fault then asks a secondary whose coil has a Q of 11.5 for Q2 = 28, which no rppd reaches.
     - high
     - The record's Q1 and Q2 are the tank Qs that ``amires size`` computes for the circuit, from the coil, the rest of the LNA and the rppd, also where a side has no rppd. The fault's patch sizes each secondary rppd for the record's Q1 and states the Q2 that it reaches.
     - ``amires check-loads``; tests size-tune-rlc, size-tune-past and size-tune-within; the patch tests/faults/q2_restored_to_q1.patch.
   * - T9
     - The plan counted 0.8 V of headroom for stage 3, but an inductively loaded collector swings as far above VCC as below it: the swing already peaks near 1.49 V at fast_cold, and the 1.4 V row is a DC figure that no swing reaches.
     - medium
     - The comp bench prints the peak VCE of any stage at the 1 dB point, and doc/lna.md states it at fast_cold against the npn13G2's BVCEO and BVCBO of the kit's process specification, with the impedance that each base sees at 28 GHz.
     - The comp bench's vce_peak_v at every corner in CI. reports/base_source.md (benches/base_source.tcl) for the base's impedance; doc/lna.md, section Peak VCE against breakdown.

Cases of the fifth reading
--------------------------

The fifth reading ran the schematic of d77979c with a draw of 60 samples at typ and a fresh seed (1221), and read the changed plan. The draw's finding and U5 are taken here. U1 to U4 stand with the issues of the nested transformer and the LNA's layout.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - draw
     - The draw with seed 1221 missed two rows that CI's 20 samples met: band_low_mc in 2 of 60 samples (29.44 GHz at sample 12210026 and 29.29 GHz at sample 12210030) and ripple_mc in 1 (4.11 dB at sample 12210026). Both samples had the lowest supply currents of the draw (7.90 and 7.57 mA against 9.57 mA at typ). A low edge at 29.4 GHz means that S21 lay more than 3 dB under its peak over the lower part of the band.
     - high
     - The bias of NMOS sinks (doc/lna.md, section Bias) holds each stage's current to 0.7% over mismatch, against 10.5 to 15.7% at d77979c. On the loads sized with it the low edge moves most with load 2's primary and with the currents of stages 2 and 3, and stays below 26.5 GHz with every stage's current 40% low (doc/lna.md, section The band's low edge).
     - reports/review_draw.md (benches/review_draw.tcl) runs the same draw again: every row is met, the worst low edge 25.39 GHz and the worst ripple 2.16 dB, both at sample 12210022, and the draw's current spans 9.03 to 9.31 mA. reports/band_edges.md (benches/band_edges.tcl) moves each stage's current and load 1's and load 2's f0 alone. The rows band_low_mc60 and ripple_mc60 over seeds 1 to 60 in CI.
   * - U5
     - The supply check of the design record was tested only above its range, so a check that refuses only values above 1.32 V passes, and ``vcc 0.12`` (the same slipped decimal point as ``vcc 12``) goes through. Before that, ``vcc 12`` passed the record check and failed only inside ngspice.
     - low
     - ``amires size`` refuses a supply outside the least and largest supply of the specification's corners (1.08 to 1.32 V), naming lna.vcc, before any run.
     - Tests size-check-supply-low and size-check-supply-high (1.08 and 1.32 V pass), size-check-supply-below, -above, -tenth and -tenfold (1.07, 1.33, 0.12 and 12 V fail), size-check-supply-missing, and size-check-supply-slipped (12 V with no ngspice on PATH fails naming lna.vcc).
