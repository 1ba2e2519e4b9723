# Release 1: the load equations

Every load of the LNA is sized from the pole and zero model of a transformer-coupled resonator in the first reference (Section II-A). We use that model in two ways. `amires prove` checks it against ngspice on six networks, and `amires search` uses the exact network behind it to choose Q2 and k.

## The model

lib/amires/model.tcl gives Qp1 and Qp2 (3), wp1 and wp2 (4) for any xi, wz2 and Qz2 (5), G1 and G3 of Z11 (6) and of Z21 (7), and G2. p1 is the lower pole. A load is given by L1, L2, C1, C2, k, Q1 and Q2, and a missing or non-numeric value, or a k of 1 or more, is an error that names the key.

We depart from the copied equations in three places:

- The coupling factor is k = M / sqrt(L1 L2). The paper prints M / (L1 L2), which is not dimensionless. `amires::model::mutual` and `amires::model::coupling` hold the definition, and the coil model uses them too.
- G2 is |Z11| of (2) at wz2, with the roots of (3) to (5). At xi = 1 this is

      G2 = wz2 L1 (1 - k^2) / (k^2 Qz2) (1 + (1 - k) / (k^2 Qp1^2))^-1/2 (1 + (1 + k) / (k^2 Qp2^2))^-1/2

  which is the printed (8) times 1 / (k^2 sqrt(1 + k)). At case A1 it gives 90.7 ohm where the printed form gives 3.19 ohm (test model-g2-derived).
- G3 of Z21 in the copied (7) names Q_{5,1}. We read it as Qp1, as in G3 of Z11.

(3) and (6) to (8) assume xi = 1. They are used only for insight and for the proof. Every bandwidth, ripple and GBW that amires reports comes from the exact network.

## The exact network

lib/amires/network.tcl evaluates |Z11| and |Z21| of the series-loss network in closed form. Each tank's loss is a resistor R = w0 L / Q, with w0 the tank's own resonance, so the circuit Q of each tank is Q1 or Q2. By default R is in series with the inductor. The split `half` puts half of it in series with the capacitor.

The model only sees Q, so both splits must give the same figures to within the proof's tolerances. Test network-split-model checks this for (6) to (8) at the five cases with xi = 1, and test network-split-same finds the two splits within 2% of each other in |Z11| and |Z21| from 20 to 40 GHz. The half split is also compared with ngspice `.ac` at B1, within 0.5% at every point (test network-half-ngspice).

## The proof

`amires prove` writes each case as an ngspice deck of L, K, C and R. `.ac` runs in physical units at 20,000 points from 10 to 60 GHz, and the exact |Z11| and |Z21| are compared at every point. `.pz` runs on a copy with every L and C multiplied by 1e9, because in physical units it gives up at B1 after returning one pole pair (test prove-pz-physical). The proof fails unless `.pz` returns four poles and three zeros. G1, G3 and G2 are compared with the peaks and the dip of the `.ac` curves. The cases and tolerances are those of the plan and are listed in lib/amires/prove.tcl. A Tcl error anywhere in the proof ends it with its message and `PROVE FAIL`, so a missing ngspice, a garbled output or a missing parameter fails (tests prove-ngspice-missing, prove-ngspice-garbled and prove-missing-parameter).

`make prove` writes reports/release1.md. In its run at 59ef022, the exact network agrees with `.ac` to better than 0.001% at every point, and the poles and zeros of (4) and (5) are within 0.7% of `.pz`. The largest errors of the approximations are at B3, the case with the lowest Q2. There G1 of Z21 is 11.4% low (against 15%), G2 is 8.1% low (against 12%) and G3 of Z11 is 5.3% low (against 8%). G3 of Z21 is compared at A1 and B2 only, because |Z21| has a single peak at A2, B1 and B3. The proof fails if a case has another count of peaks than the one stated. At X1 (xi = 1.067) only (4) and (5) are compared.

The planted fault k_without_sqrt takes k as M / (L1 L2) in both directions. The exact |Z21| of A1 then falls to 1e-8 ohm against 98.5 ohm from ngspice, and `make prove` prints `PROVE FAIL`.

## Choosing Q2 and k

`amires search` finds the largest GBW = Gpeak x BW of Z11 and of Z21 with the ripple within a limit (4 dB by default). Gpeak is the largest |Z|, BW the distance between the outermost frequencies where |Z| is 3 dB below Gpeak, and the ripple the larger of two neighbouring peaks over the least |Z| between them. A peak below the -3 dB level is not in the band and adds no ripple. Each point is first sampled at 241 frequencies from w0/3 to 3 w0, and each peak, dip and edge is then refined on the exact network by 48 golden-section or bisection steps. The grid runs k from 0.05 to 0.40 in steps of 0.005 and Q2 from 1 to Q1 in steps of 0.05, and 30 golden-section steps in Q2 then refine each best point.

reports/search.md gives the figures for the first reference's load of Fig. 6(a) (L = 200 pH, C = 155 fF, Q1 = 12.7). In its run at a9eae13, at k = 0.2, we find Q2 = 5.03 for Z11 and 8.06 for Z21, where the paper reports 5.2 and 9.5. The GBWs are 1685 and 1265 ohm GHz against the paper's 1910 and 1607. Z11 has the larger GBW, as in the paper. The Z21 optimum is not set by the ripple (3.55 dB). Above it the band narrows faster than Gpeak rises. At Q2 = 8.20 the upper peak of |Z21|, which (7) puts near (1 - k) / (1 + k) times the lower one, falls under the -3 dB level, and the band collapses to the lower peak. At the free optimum Z11 takes k = 0.19 and Q2 = 5.36, and Z21 takes k = 0.175 with Q2 at Q1.

reports/search_benchmark.md runs the same grid as a brute-force ngspice sweep, one `.ac` of 1001 points per grid point. In its run at 59ef022 the search took 58.6 s and the sweep 241.9 s, of which ngspice alone took 101.8 s. The best GBWs of the grid agree within 0.005% for both loads, at the same k and Q2.

## Not covered

- The search refines Q2 only, and k stays on its grid of 0.005.
- The model and the search take one coupled pair of tanks with no interwinding capacitance. The device capacitance and the trim bank of a stage add to C1 and C2 and are sized by the stage, not here.
