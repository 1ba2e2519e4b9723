# amires

amires sizes transformer-coupled resonator loads for mm-wave amplifiers and proves them on a 28 GHz LNA in IHP SG13G2. It is a Tcl package and command for plain tclsh 8.6. It reads design records, draws the layout with Magic Tcl, writes the LVS netlists, runs ngspice through control scripts, and makes its own extraction of cells that hold the kit's inductor devices.

The sizes come from the pole and zero model of Z11 and Z21 in the first reference (Section II), which amires proves against ngspice (`amires prove`) and uses to choose Q2 and k (`amires search`). The design note is doc/release1.md. `amires size` turns the design record (designs/lna28.tcl: each stage's current and emitter count, the band, the ripple limit and the bank's range) into the sized record designs/lna28.sized.tcl, from which every view is built. It sizes each load on what the whole LNA presents at its hot ends, and `amires check-loads` holds every load in the LNA to its record. The method is in doc/sizing.md and the figures in reports/sizing.md.

The blocks built so far are the LNA's schematic, its three loads, its five trim banks, the trim register and the stage-1 tank on its own:

| cell | contents | design note |
|---|---|---|
| lna | the schematic of the whole LNA (cells/lna.spice, written by `amires netlist lna`), not laid out yet | doc/lna.md |
| xfmr1 | the stage-1 nested transformer, one kit `inductor3` device | doc/xfmr1.md |
| xfmr2 | the stage-2 nested transformer, drawn by the same generator | doc/sizing.md |
| ind3 | the stage-3 spiral inductor, one kit `inductor2` device | doc/ind3.md |
| tank1 | xfmr1 with a cap_cmim and an rppd across each coil | doc/tank1.md |
| bank1p, bank1s, bank2p, bank2s, bank3 | the 4-bit trim bank of each tank side: binary-weighted cap_cmim units, each in series with an sg13_lv_nmos switch | doc/bank.md |
| trim_register | the 12-bit serial trim register (rtl/trim_register.v), run in ngspice through d_cosim | doc/bank.md |

The transformer departs from the specification's text. The specification places the one-turn primary inside the two-turn secondary. We draw the single turn outside, enclosing the secondary, as in the nested layout of the reference paper (Section III-C). With the record's primary inside, k near 0.19 makes L2 eight to ten times L1, and the C2 that tunes the secondary is under a quarter of the secondary's own capacitance to substrate, so the secondary tank cannot be tuned (test coil-primary-inside). A small primary inside does leave room for the bank. The design record can name a transformer form with `arrangement inside` for stage 1 or stage 2, which `amires size` models and sizes but does not draw. Of three LNAs sized with load 1's primary inside (doc/xfmr1.md), two meet every RF row at typ on the schematic with about 4 dB less S21. The form is not drawn, so the arrangement stays open in signoff/pending (amires:primary_inside).

The LNA departs from the plan in six places, each for a reason given in doc/lna.md:

- The bias is built from rppd and sg13_lv_nmos mirrors as the specification names it, but it forces each stage's current at the emitter with an NMOS sink, whose node a MIM holds at AC ground, instead of mirroring a reference npn13G2 into the stage. A reference npn13G2 sits a VBE above ground, and only a PMOS or an rppd can feed it from VCC. Of three recorded attempts with NMOS mirrors in place of the PMOS legs that fed the references before, two met every row with less spread, and the sinks spread least (0.7% against 6.7% in a stage), because a reference sets its stage's current through the npn13G2's area, which the kit draws with 10% (reports/bias_nmos.md).
- The bank cells are drawn and signed off on their own, but the LNA's netlist does not place them yet: each tank MIM holds its bank's capacitance at code 8, and the LNA has no trim ports. With the bank cells in the LNA, the sizing did not settle, and the in-circuit check of the sized record missed load 1's primary by 5% in f0 and both primaries by about 18% in Q (doc/bank.md, amires:trim in signoff/pending). When they are placed, the ports T1[3:0], T2[3:0] and T3[3:0] are named T1_0 to T3_3 in SPICE, because ngspice reads brackets in a node name as a vector index.
- The banks move each primary's resonance by less than the plan's 8% either way. The share of a tank that a bank needs for 8% at every corner would take L1 below the smallest that the nested transformer draws at its k, so the design record keeps the ideal bank's share (doc/bank.md).
- The rf bench runs at code 8, because the per-corner code search (`amires trim`) is not built.
- The loss below the band sits at the base of stage 1, an rppd of 1 kohm with a 1 pF MIM to VSS, not in stages 2 and 3 as the plan prefers. Without it the base of stage 1 has a negative resistance from 13 to 21 GHz, from its own feedback through Cbc while load 1 is inductive, so S11 rises above 0 dB there and mu falls below 0. The loss is placed where the negative resistance appears, and loss in stages 2 and 3 was not tried. It costs 0.28 dB of noise figure at typ and 0.24 dB of gain (doc/lna.md).
- The benches return the RF ports to the chip's VSS, as GSG probes on the chip's ground pads do, and feed the supply through the stated leads. With the ports on the board's ground the VSS lead is common to input, output and supply, and a kick does not decay (reports/supply_kick.md).
- The stab bench kicks the LNA and runs its `.sp` at the nominal tuning only. It prints mu_nominal and kicks_decay in place of mu_min over the eight end codes, which come with the code search (lna:spec:stability_codes in signoff/pending).
- The rf bench adds the sized record's wiring capacitance from each hot end to VCC (`--wiring designs/lna28.sized.tcl` in signoff/lna.toml), because the schematic has none and the loads are sized with it. Without it every load sits about 3% high, and S11 at typ reads -13 dB where the record's circuit gives -17 dB, because stage 1's input depends on load 1 through Cbc. The option goes when the LNA is extracted.

## Set-up

The machine needs Tcl, GNU make, Magic, ngspice, KLayout's Python module and the IHP SG13G2 kit:

    apt-get install -y --no-install-recommends tcl make rsync
    export PDK_ROOT=/opt/pdk PYTHON_EXE=/opt/eda/bin/python3

PDK_ROOT must hold ihp-sg13g2, and PYTHON_EXE must be a Python with the klayout module.

## Use

    make          # builds every view from the sized record and prints what it wrote
    make size     # sizes the loads, the bias and the input match: designs/lna28.sized.tcl and reports/sizing.md
    make test     # the Release 1 proof, the in-circuit load check, then the tests, ending with 'N passed, N failed'
    make prove    # the Release 1 proof alone, writing reports/release1.md
    make check-loads  # each load's f0 and Q in the LNA at typ against the sized record

`amires size` runs the independent ngspice runs of each step side by side, one thread each, as many at once as the machine has processors online, or as many as AMIRES_JOBS gives (doc/sizing.md). `make` writes the GDS to build/gds/, the netlists to cells/ (committed, written by `amires netlist`) and the own extractions to build/extracted/. `tclsh bin/amires` with no argument lists the subcommands.

`amires check-loads` builds the LNA of the sized record at typ with 50 ohm at both ports, the supply leads and the record's wiring capacitance from each hot end to VCC, which the schematic lacks until the LNA is extracted. For each side of each load it sets that load's coupling to 0, drives an AC current into the side's hot end, and holds its f0 within 2% and its Q within 15% of the record. It ends with `CHECK-LOADS PASS` or `CHECK-LOADS FAIL`, naming the load, the side and the figure that is off.

`amires prove` compares the model and the exact series-loss network with ngspice `.ac` and `.pz` at the six cases of the plan and ends with `PROVE PASS` or `PROVE FAIL`. `amires search` finds the k and Q2 of the largest gain-bandwidth product of Z11 and of Z21 under a ripple limit, by default for the first reference's load of L = 200 pH, C = 155 fF and Q1 = 12.7; `--k 0.2` holds k.

The dc bench (benches/dc.sp) prints the supply current, the largest VCE of any npn13G2, each stage's current, the master current of the bias, the least drain-source voltage of any sink and the least collector-base voltage of any stage. The startup bench (benches/startup.sp) ramps VCC from 0 in 1 us and prints settled = 1 when the supply current and every stage's current lie within 5% of the operating point 5 us later. Both take the supply leads of benches/supply.inc.

The rf bench is the command `tclsh bin/amires bench rf`, which signoff runs in its own folder at each corner and sample, with the sized record's wiring added from each hot end to VCC (`--wiring`). It puts the LNA between two 50 ohm ports on the supply leads and runs one `.sp` with noise from 1 to 100 GHz in steps of 100 MHz. It prints s21_peak_db, band_low_ghz and band_high_ghz (the outer -3 dB edges of S21), ripple_db (largest less smallest S21 from 26.5 to 32.5 GHz), s11_max_db (largest S11 over the same band), nf_28g_db and mu_min (Edwards-Sinsky, 1 to 100 GHz). ngspice refers the noise to a source at the circuit's temperature, so F - 1 is scaled by T / 290 to a 290 K source. The bench exits non-zero when ngspice fails, when its data can't be read, or when a band edge lies outside the sweep. It prints no recovered until the trim is built.

The stab bench is the command `tclsh bin/amires bench stab`, run by signoff at typ, slow_hot and fast_cold with the same circuit and wiring as the rf bench and 50 ohm at both ports. From the operating point it kicks RFIN, RFOUT and each collector in turn with 100 uA for 2 ps, 2 ns apart, in one transient with steps of 0.5 ps. For each kick it takes the largest peak-to-peak swing of the ports, the collectors, the secondaries and VCC (each against its own return) in the first 0.5 ns after the kick and in the last two windows of 0.5 ns before the next. A kick decays when the last swing is under a tenth of the first and is still falling from the window before, or lies under 1e-4 of the first swing, where only the simulator's own error is left. The bench then runs the rf bench's `.sp`, and prints kicks_decay (1 or 0), mu_nominal (the least mu from 1 to 100 GHz at the nominal tuning, or 0 when a kick does not decay) and kick_ratio_max. The own row stability_nominal holds mu_nominal to 1 or more. Until the bank cells are in the LNA the bench runs no end codes and prints no mu_min, so the specification's stability_codes row stays open.

The comp bench is the command `tclsh bin/amires bench comp`, run by signoff at every corner. A 50 ohm source drives a 28 GHz tone into RFIN and a 50 ohm load closes RFOUT, both returning to the chip's VSS. In one transient with steps of 2 ps the tone steps from -60 dBm (the small-signal level) to -50 dBm and on in steps of 1 dB to -31 dBm. Where S21 has not fallen 1 dB by then, a second run goes on from -30 to -15 dBm. Each level settles for 3 ns, the first after the jump from -60 dBm for 6 ns, and is measured over the next 14 periods. The sweep stops short of where it must, because far past its 1 dB point at fast_cold stage 2 swings into avalanche and the transient stops on a time step too small. S21 at each level comes from the fundamentals of the output and the source, by the trapezoid rule over those whole periods. The bench prints ip1db_dbm (the source power at which S21 has fallen 1 dB, interpolated between levels), s21_28g_db (S21 at -60 dBm) and vce_peak_v (the largest collector-emitter voltage of any stage at the first level at or past the 1 dB point). It fails when S21 does not fall by 1 dB within the sweep.

The register bench (benches/register.sp) runs the trim register's Verilator model under d_cosim, which `make views` builds into build/trim_register/. It reads the reset state and three loads of codes back (doc/bank.md), and tests/register.test runs it. `tclsh bin/amires bench range` takes each side's f0 at codes 0, 8 and 15 under signoff; it is not in signoff/lna.toml while the LNA does not place the bank cells.

The tank bench (benches/tank.sp) drives 1 A AC into the primary of tank1 and writes |Z11| from 10 to 60 GHz. Its post step, `amires measure z11`, prints the peak, the outer -3 dB edges, the band and the ripple. `make study` runs the studies in benches/ and writes their reports to reports/: tank1 with Q2 set to Q1, tank1 without its secondary rppd at typ and fast_cold, three LNAs sized with the primary of load 1 inside the secondary, the search on the first reference's load, a benchmark of the search against an ngspice sweep of the same grid, kicks of the LNA schematic with its supply leads, each Z11 load's Q1 against the LNA's stability and gain, the attempts at the input P1dB stretch row, the impedance at each stage's base at 28 GHz, which stage compresses first, each device's share of the stage currents' spread over mismatch, the attempts at a bias of NMOS mirrors, the share of a tank that a bank needs for its range, xi of the Z11 loads over the corners and mismatch, the review's draw of 60 samples with seed 1221, and what moves the band's edges.

## Sign-off

The project needs the command `signoff`, which is installed on the machine and is not part of this repository:

    signoff run signoff/lna.toml

Only a run whose last line is `SIGNOFF PASS` is signed off. Until then, everything that is not met is listed in signoff/pending with its reason, and the verdict is `SIGNOFF OPEN`. The specification is signoff/lna.limits.toml, a locked copy that is never edited here.

## Layout of the repository

| folder | contents |
|---|---|
| bin/amires | the command |
| lib/amires/ | the package: record, pole and zero model, exact network, proof, search, device admittance, coil model, tank, LNA schematic and bias, netlist, layout, extraction, checks, measurements, the rf, stab and comp benches, the LNA in the circuit and the in-circuit load check |
| lib/amires/size/ | `amires size`, one file for each step of doc/sizing.md |
| layout/ | Magic Tcl generators and the KLayout scripts that mark and measure the GDS |
| designs/ | the design record and the sized record that amires size writes from it |
| benches/ | ngspice decks of the sign-off benches and the scripts of studies |
| reports/ | short generated reports, each naming its run |
| models/ | the models of the kit's inductor devices (spice.include of the sign-off) |
| cells/ | LVS netlists written by `amires netlist` |
| signoff/ | the sign-off configuration, the locked specification and the pending list |
| tests/ | tcltest files; tests/cases/ holds the project's own test inputs, tests/faults/ the planted faults |
| doc/ | design notes and the review table |

CI is .ci/run.
