# Op-amp sizing

The op-amp is sized by a study over four topologies, run with Optuna driving batch ngspice at the nine corner points (sizing/study.toml, `make size`). The recorded run judged 4,000 candidates a topology and found no candidate that holds every constraint. The best candidate of each topology is kept in sizing/result.toml. D has the largest worst-case margin over the binding rows and is the chosen variant, with B as the runner-up. Both miss the gain, UGF and phase margin rows at some corner points, and D also draws 1.516 mA at ff, 125 C, over the supply row. signoff/pending holds each of those rows with its figure.

## Study

The study sizes four topologies on the one netlist writer (brelay/opamp.py) that the layout's schematic will come from. `make size` runs it from sizing/study.toml and writes sizing/result.toml, which holds the best candidate of every topology, each with its VCM, and names the chosen one. The netlist writer, the benches' parameter files and signoff read that file.

| Topology | Pair | Pair cascodes | Load | Second stage | Compensation |
|---|---|---|---|---|---|
| A | nfet_01v8_lvt | native, gate from a diode on the tail node | PMOS low-voltage cascode mirror | PMOS M6, NMOS sink M7 | CC from OUT to the source of the output-side cascode |
| B | nfet_01v8_lvt | as A | as A | as A | CC from OUT through MZ, gate from a replica of M6 |
| C | pfet_01v8_lvt in its own well, on the tail or on a PMOS diode from VDD (R13) | pfet_01v8_lvt (finding R19), gate from a diode on the tail node | NMOS low-voltage cascode mirror or a plain mirror | NMOS M6, PMOS source M7 | as A |
| D | nfet_03v3_nvt, L 0.5 to 0.905 um | native or lvt, gate from a diode on the tail node (R26) | PMOS, L 0.35 to 0.7 um (R25), cascoded or plain | PMOS M6, plain NMOS sink (R24) | as A, as B, or a native MZ with its gate at VDD (R31) |

In every topology the search sets each device's W, L and fingers within its model's bins (lvt L from 0.35 um), the bias as whole units of the 10 uA reference (tail, sink feed and ratio, replica feeds, R22), the bleed units in the first-stage load, CC as rows and columns of MiM units, and whether M7's output is cascoded. The tail is a plain output of the bias mirror. Every bias voltage comes from the candidate's own replica branch fed from IBIAS. The ranges are in sizing/study.toml.

### Sampler

Optuna's TPE sampler (seed 1, 64 random candidates first) proposes candidates in batches of 8 by ask and tell, and the results are told back in candidate order, so the same seed and budget give the same study. The first candidates of A and B are the hand sizings (sizing/hand.toml, written by sizing/hand.py), and those of C and D are start points written by hand from A's sizing (sizing/start.toml). A candidate that a primitive cannot write, or whose bias units draw more than 1.875 mA by their ratios alone, is rejected without a run. The four topologies run side by side, each in its own process, and share WORKERS ngspice processes. Optuna's TPE evaluates the log of the normal CDF one value at a time in Python, which took 0.7 s an ask at 500 trials here and grows with the trials; brelay.sizing.study puts scipy's log_ndtr, the function that Optuna's code ports, in its place, and a test holds the two within 1e-12 over -40 to 40.

The architecture asks for batches of 32. One ngspice circuit of 32 candidates took 3 to 5 minutes a corner, against 10 to 25 s for 8, because the solver converges every candidate of the circuit together and the worst one sets the iterations for all.

### One model load per corner

For each batch, one ngspice process a process corner (tt, ss, ff, with the locked corners' resistor and capacitor files through brelay/models.py) loads the models and every candidate of the batch once, as copies of the follower in one netlist, and then takes its commands on standard input:

1. At each of -40, 27 and 125 C, a window sweep: VCM ramps from 0.1 V to 1.1 V in a transient of 1 s with steps of at most 20 ms, with the follower's feedback through a 100 Hz low-pass, so a candidate that would oscillate still settles. Every device's VDS, VDSAT, ID, gm and gds and the supply current are saved along the ramp. The sweep integrates by gear, which took 30 percent fewer Newton iterations than trapezoidal on one batch of B at ss and ff.
2. Python intersects the windows of the nine points and places VCM for every candidate.
3. At each temperature, the low-pass is shorted and the loop gain is taken at the candidate's VCM by Tian's double injection, two AC runs from 1 Hz to 10 GHz at 20 points a decade, as in the loop bench (R30).
4. At the same VCM and temperature, an AC run at 1 MHz with 1 V on every candidate's VDD gives each output's supply gain, and one noise analysis at 1 MHz of a noiseless behavioural source that sums all outputs lists every device's part. A candidate's noise reaches only its own output, so its devices' parts add in power to its output noise, and the parts of all candidates must add up to the analysis's own total.

Both added analyses solve the operating point of the whole batch again (about 570 Newton iterations for a batch of four, most of them in gmin stepping). The summing source changes the batch's matrix, and with it the window sweeps of ill-conditioned candidates at the solver's tolerance. Noise analyses across the outputs of two candidates at a time would leave the deck as it was, but they cost three more operating points a temperature: a batch of eight A candidates at the nine points took 19.8 s with them and 14.2 s with the summing source, on three ngspice processes on 2026-12-20 (11.3 s before noise and PSRR were added).

Each process has one thread and its own run folder, and uses ngspice's default sparse solver, with which the recorded run was made (signoff's benches use KLU). Results come back as binary rawfiles: `wrdata` of the sweep's thousand vectors took 1.6 s a temperature, `write` 0.03 s. A batch whose run fails is run again one candidate at a time, so a candidate that stops the solver leaves the others judged.

### Judgement

Every candidate carries the estimated parasitic set of finding R34 in its netlist: 20 fF on the first-stage output X and on the mirror node M, and 96 fF on OUT (80 fF of wiring and about 16 fF of MiM bottom plate, which sits on OUT). At each of the nine points the study reads:

- DC gain, UGF (first crossing) and phase margin (least over every unity crossing, phase unwrapped as by cph, case S1), from the loop gain at VCM
- supply current with IBIAS, at VCM
- VDS minus VDSAT of every device except MZ and its replica, at VCM and at VCM plus and minus 50 mV (R1, R5, R32)
- the load mirror's current as a fraction of the pair's half current, at the same three inputs (R32)
- the input window, where every margin is at least 50 mV and the mirror carries at least a quarter of the half current (R15, R32)
- the input noise density and the PSRR at 1 MHz, at VCM, recorded only

The offset sigma is estimated at every point from each device's own coefficient (brelay/offset.py, with the native's subcircuit factor, R18 and R27) and its gain to the pair's current at VCM: the pair, the load's main devices and the bleed sources by gm over gm1, the cascodes by the gds of the device under them over gm1, each fingered device as w l mult (R36). The bias units that set the tail and both bleeds move both sides alike and are not counted. The area is the sum of the primitives' bounding boxes with their rings, from brelay/sizing/area.py, which is within 10 percent of the drawn cells.

The objective is the least normalised margin over the six binding rows at their worst points (the margin over the limit as a fraction of the limit, floored at -2). The constraints, each feasible at zero or less, are these:

| Constraint | Bound |
|---|---|
| supply current | at most 1.5 mA at every point |
| saturation | 50 mV for every device at every point and input |
| DC gain at ff, 125 C | at least 63 dB (R3) |
| area estimate | at most 20,000 um2 |
| UGF | at least 212 MHz at every point (12 MHz over the row, R34) |
| phase margin | at least 56 degrees at every point (1 degree over the row, R34, R40) |
| mirror floor | a quarter of the half current at every point and input (R32) |
| window | at least 100 mV plus three offset sigma (R15) |
| judged | a unity crossing at every point |

A point without a unity crossing counts as failing every loop row there, so the sampler still learns from the rest, and the candidate is infeasible. An ngspice error, a missing or garbled output or a crashed process makes it infeasible with no figures. The best candidate of a topology is the feasible one with the largest objective, or, when none is feasible, the judged one with the largest objective, as the architecture chooses between variants by the larger worst-case margin over the binding rows.

The PSRR is the output's supply gain in dB, as the PSRR bench reads it. The output noise is referred to the input by the follower's gain T/(1+T), with T the loop gain at 1 MHz, where the noise bench refers it by the gain from INP. The two differ by the op-amp's common-mode gain. On the recorded bests of sizing/result.toml at tt, 27 C, with no parasitic set, the study's figures read within 0.04 percent of the noise bench for A, B and D and 1.3 percent low for C, and within 0.001 dB of the PSRR bench (`signoff sim` of both benches, 2026-12-20). Neither figure enters the objective, and neither has a bound among the constraints. A noise or PSRR figure that is not finite leaves its point unjudged, as a missing loop figure does, and so makes the candidate infeasible. ngspice leaves a device's noise part that is not finite out of its own total. That happens on candidates whose devices sit at odd bias (a native cascode or MZ with no drain voltage), and the study then reads the candidate's noise as garbled, never as the smaller total.

## Recorded run

The run is the study of sizing/study.toml on 2026-12-20 on this machine (8 cores), started at 15:53 as `make size` while study.toml held 7 workers, the run that `make size WORKERS=7` makes now: seed 1, batches of 8, 4,000 candidates a topology, 16,000 in all, in 3 h 45 min 51 s. `python -m brelay.sizing.report` prints the tables below from the run's records in build/sizing. Every candidate was judged (no ngspice failure), and none was feasible. A topology's study is serial in its batches, so the slowest, A, set the run's length: its sweeps took 3 to 10 s a temperature against 0.5 to 1.5 s for D.

| Topology | Best candidate | Objective | VCM (V) | Window | Offset estimate (mV) | Area estimate (um2) | Bleed units | Compensation |
|---|---|---|---|---|---|---|---|---|
| A | 1123 | -0.444 | 0.78 | empty | 1.50 | 11,754 | 3 | indirect |
| B | 3972 | -0.399 | 0.705 | empty | 1.70 | 6,862 | 0 | nulling_replica |
| C | 65 | -0.584 | 0.26 | empty | 2.81 | 12,718 | 4 | indirect |
| D | 2242 | -0.257 | 0.41 | empty | 1.81 | 11,353 | 5 | nulling_vdd |

The window is empty for every best candidate, so VCM sits where the least saturation and mirror slack over the nine points is largest. Saturation (mV) in the tables is the least VDS minus VDSAT over every device but MZ and its replica at VCM and VCM plus and minus 50 mV, and the binding device is the one with the least margin at VCM. Mirror is the load mirror's current over the pair's half current, the least over the three inputs. Each table includes the parasitic set. The last table of each topology is the best objective against the number of candidates judged.

### A: indirect compensation

The best is candidate 1123, with 3 bleed units a side and CC of 1 by 11 units. Its worst gain is 52.63 dB at ff, 125 C, its worst UGF 111.2 MHz at ss, 125 C and its least margin 33.8 degrees at ff, 125 C; the hand sizing, candidate 0, scored -0.510 and was first bettered by candidate 133.

| Point | DC gain (dB) | UGF (MHz) | PM (deg) | Idd (mA) | Saturation (mV) | Mirror / half tail | Binding device |
|---|---|---|---|---|---|---|---|
| tt -40 C | 62.65 | 182.9 | 47.0 | 1.264 | 9 | 0.42 | bias.XMOUT3_1 |
| tt 27 C | 60.74 | 155.8 | 44.1 | 1.291 | -8 | 0.43 | mc1.XM1 |
| tt 125 C | 55.98 | 124.5 | 41.0 | 1.318 | -34 | 0.43 | vbn.XM1 |
| ss -40 C | 59.09 | 155.9 | 52.1 | 1.196 | -47 | 0.43 | bias.XMOUT3_1 |
| ss 27 C | 57.33 | 134.7 | 48.7 | 1.243 | -62 | 0.44 | mc1.XM1 |
| ss 125 C | 54.52 | 111.2 | 46.1 | 1.279 | -78 | 0.44 | mc1.XM1 |
| ff -40 C | 62.51 | 203.4 | 37.3 | 1.321 | 67 | 0.41 | sink.XMIN_1 |
| ff 27 C | 59.99 | 170.1 | 35.5 | 1.336 | 36 | 0.42 | vbn.XM1 |
| ff 125 C | 52.63 | 130.4 | 33.8 | 1.360 | -57 | 0.42 | vbn.XM1 |

| Candidates | Best | Objective | Largest constraint excess |
|---|---|---|---|
| 100 | 0 | -0.510 | +5.699 |
| 200 | 133 | -0.510 | +3.363 |
| 400 | 345 | -0.460 | +2.810 |
| 800 | 345 | -0.460 | +2.810 |
| 1200 | 1123 | -0.444 | +2.586 |
| 2000 | 1123 | -0.444 | +2.586 |
| 4000 | 1123 | -0.444 | +2.586 |

### B: direct compensation with tracking nulling

The best is candidate 3972, found late: candidate 770 stood from 770 to 2,981, and then six candidates from 2,982 to 3,972 each improved on the last, so B was still improving when the budget ran out. It has no bleeding, a pair of 18 fingers of 6.695/0.39 um a side and CC of 4 by 3 units of 6 by 5 um. It holds 67 to 69 dB at seven points, 63.68 dB at tt, 125 C and 58.55 dB at ff, 125 C, the nearest any topology came to the gain row, but it buys that with a UGF of 120.2 MHz at ff, 125 C and 138.0 at tt, 125 C, and its least margin is 42.2 degrees at ff, 27 C. Its supply current is 1.332 mA at most, so the search did not spend the supply on gm1.

| Point | DC gain (dB) | UGF (MHz) | PM (deg) | Idd (mA) | Saturation (mV) | Mirror / half tail | Binding device |
|---|---|---|---|---|---|---|---|
| tt -40 C | 68.36 | 231.2 | 48.3 | 0.849 | 29 | 1.00 | pair.XM1_1 |
| tt 27 C | 68.65 | 197.0 | 47.5 | 0.947 | 54 | 1.00 | pair.XM1_1 |
| tt 125 C | 63.68 | 138.0 | 52.4 | 1.097 | -20 | 0.99 | vbn.XM1 |
| ss -40 C | 67.32 | 191.0 | 57.0 | 0.738 | -32 | 1.00 | bias.XMOUT3_1 |
| ss 27 C | 68.61 | 227.3 | 44.1 | 0.836 | 30 | 1.00 | pair.XM1_1 |
| ss 125 C | 67.05 | 164.5 | 53.3 | 0.958 | 1 | 1.00 | vbn.XM1 |
| ff -40 C | 68.84 | 220.9 | 42.3 | 0.976 | 48 | 1.00 | pair.XM1_1 |
| ff 27 C | 67.59 | 180.7 | 42.2 | 1.085 | 37 | 1.00 | vbn.XM1 |
| ff 125 C | 58.55 | 120.2 | 46.5 | 1.332 | -36 | 0.98 | load.XMIN_1 |

| Candidates | Best | Objective | Largest constraint excess |
|---|---|---|---|
| 100 | 74 | -0.540 | +4.679 |
| 200 | 74 | -0.540 | +4.679 |
| 400 | 74 | -0.540 | +4.679 |
| 800 | 770 | -0.498 | +3.936 |
| 1200 | 770 | -0.498 | +3.936 |
| 2000 | 770 | -0.498 | +3.936 |
| 4000 | 3972 | -0.399 | +2.572 |

### C: flipped

No candidate after the 65th did better. The tail is units of the PMOS source from VBP, and at the low VCM that the window search picks the tail is in triode at every point. The pair's VSG spreads too far for a common window (finding R15), and the remedy of R13, a well biased from a replica, is not built (release:sizing:variants).

| Point | DC gain (dB) | UGF (MHz) | PM (deg) | Idd (mA) | Saturation (mV) | Mirror / half tail | Binding device |
|---|---|---|---|---|---|---|---|
| tt -40 C | 63.50 | 129.4 | 44.1 | 0.713 | -280 | 0.31 | tail.XM1 |
| tt 27 C | 56.46 | 114.2 | 39.2 | 0.746 | -280 | 0.47 | tail.XM1 |
| tt 125 C | 43.34 | 88.2 | 37.6 | 0.781 | -267 | 0.58 | tail.XM1 |
| ss -40 C | 66.86 | 83.2 | 46.7 | 0.658 | -309 | 0.00 | tail.XM1 |
| ss 27 C | 60.59 | 97.8 | 48.1 | 0.701 | -317 | 0.32 | tail.XM1 |
| ss 125 C | 48.02 | 83.5 | 41.8 | 0.747 | -309 | 0.51 | tail.XM1 |
| ff -40 C | 59.75 | 149.5 | 35.1 | 0.759 | -243 | 0.46 | tail.XM1 |
| ff 27 C | 51.66 | 121.0 | 31.8 | 0.783 | -240 | 0.55 | tail.XM1 |
| ff 125 C | 39.47 | 89.7 | 36.0 | 0.811 | -294 | 0.62 | mc1.XM1 |

| Candidates | Best | Objective | Largest constraint excess |
|---|---|---|---|
| 100 | 65 | -0.584 | +7.339 |
| 200 | 65 | -0.584 | +7.339 |
| 400 | 65 | -0.584 | +7.339 |
| 800 | 65 | -0.584 | +7.339 |
| 1200 | 65 | -0.584 | +7.339 |
| 2000 | 65 | -0.584 | +7.339 |
| 4000 | 65 | -0.584 | +7.339 |

### D: native pair

The best is candidate 2242: a native pair of 22 fingers of 3.705/0.72 um a side, native cascodes, a plain load of 16 fingers of 6.83/0.665 um, five bleed units a side, a plain sink, and a native MZ with its gate at VDD (finding R31). CC is 3 by 4 units of 6 by 5 um. The gain is 46 to 53 dB, with the worst at ff, 125 C, the UGF falls to 148.7 MHz at ss, 125 C, and the margin to 41.3 degrees at ff, -40 C. The supply current is 1.516 mA at ff, 125 C, 16 uA over the row in the study, and the load mirror keeps 47 to 49 percent of the half current at every point.

| Point | DC gain (dB) | UGF (MHz) | PM (deg) | Idd (mA) | Saturation (mV) | Mirror / half tail | Binding device |
|---|---|---|---|---|---|---|---|
| tt -40 C | 52.45 | 230.6 | 45.4 | 1.463 | -11 | 0.48 | sink.XMIN_1 |
| tt 27 C | 51.71 | 192.4 | 48.2 | 1.464 | -13 | 0.48 | sink.XMIN_1 |
| tt 125 C | 49.47 | 165.1 | 54.1 | 1.479 | -20 | 0.49 | sink.XMIN_1 |
| ss -40 C | 47.79 | 205.2 | 49.5 | 1.420 | -58 | 0.49 | mc1.XM1 |
| ss 27 C | 48.28 | 173.0 | 52.0 | 1.429 | -61 | 0.49 | mc1.XM1 |
| ss 125 C | 48.18 | 148.7 | 57.2 | 1.447 | -65 | 0.49 | mc1.XM1 |
| ff -40 C | 52.74 | 250.2 | 41.3 | 1.504 | 10 | 0.47 | sink.XMIN_1 |
| ff 27 C | 51.43 | 208.4 | 44.5 | 1.500 | 3 | 0.48 | sink.XMIN_1 |
| ff 125 C | 46.01 | 180.3 | 52.0 | 1.516 | -38 | 0.49 | vbn.XM1 |

| Candidates | Best | Objective | Largest constraint excess |
|---|---|---|---|
| 100 | 72 | -0.526 | +3.577 |
| 200 | 72 | -0.526 | +3.577 |
| 400 | 72 | -0.526 | +3.577 |
| 800 | 709 | -0.334 | +3.201 |
| 1200 | 1057 | -0.292 | +3.059 |
| 2000 | 1761 | -0.285 | +2.911 |
| 4000 | 2242 | -0.257 | +2.552 |

## Chosen and runner-up on the schematic

These are signoff's own runs of every bench on the schematic with no parasitic set, at the variant's VCM from the parameter file, read from spec/values.csv: signoff's run inside `.ci/run` on a clean clone of these sources on 2026-12-20 (finished 19:04) for D, and `signoff run signoff/miller_opamp.toml -D variant=b --only spec` on the same sources and day for B. The offset column is the sigma of 40 samples at each of the six offset points. RZ gm6 is the nulling post script's figure where the variant has MZ.

### D, VCM 0.41 V

| Point | Gain (dB) | UGF (MHz) | PM (deg) | Idd (mA) | Offset (mV) | Noise (nV/rtHz) | PSRR (dB) | Slew (V/us) | Settling (ns) | Static error (mV) | RZ gm6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 52.45 | 234.1 | 46.5 | 1.462 | 1.53 | 6.26 | 50.2 | 79.3 | 5.8 | 0.66 | 2.62 |
| tt 27 C | 51.71 | 195.4 | 49.4 | 1.464 |  | 7.58 | 48.2 | 71.3 | 6.7 | 1.07 | 3.58 |
| tt 125 C | 49.47 | 167.7 | 55.4 | 1.479 | 1.56 | 9.59 | 46.1 | 65.9 | 5.3 | 1.84 | 5.58 |
| ss -40 C | 47.79 | 207.9 | 50.6 | 1.420 | 1.57 | 6.60 | 37.7 | 70.3 | 6.4 | 1.78 | 2.40 |
| ss 27 C | 48.28 | 175.3 | 53.1 | 1.429 |  | 7.96 | 37.0 | 63.2 | 7.2 | 2.22 | 3.23 |
| ss 125 C | 48.18 | 150.7 | 58.4 | 1.447 | 1.59 | 9.95 | 37.0 | 57.4 | 5.8 | 2.73 | 4.86 |
| ff -40 C | 52.74 | 254.5 | 42.5 | 1.504 | 1.51 | 6.18 | 52.2 | 86.2 | 6.8 | 0.32 | 2.89 |
| ff 27 C | 51.43 | 212.1 | 45.8 | 1.499 |  | 7.48 | 50.4 | 79.3 | 6.3 | 0.72 | 4.07 |
| ff 125 C | 46.01 | 183.5 | 53.4 | 1.516 | 1.55 | 9.86 | 48.0 | 72.7 | 4.8 | 1.93 | 6.72 |

It fails the gain row at 9 points (worst 46.01 dB at ff, 125 C), the UGF row at 5 points (worst 150.7 MHz at ss, 125 C), the phase margin row at 7 points (worst 42.5 degrees at ff, -40 C), and the supply row at 2 points (worst 1.516 mA at ff, 125 C). The offset row (1.59 mV at ss, 125 C), the noise row (9.95 nV/rtHz at ss, 125 C) and the PSRR row (37.0 dB at ss, 125 C) hold. Without the parasitic set the worst UGF reads 2.0 MHz and the worst margin 1.2 degrees above the study's, and the worst gain is the same. The offset row is 40 Monte Carlo samples a point, 1.59 mV at worst against the study's estimate of 1.81 mV.

The loop of D at VCM minus and plus 50 mV, from brelay.bench's loop bench with VCM moved, 2026-12-20:

| Point | Gain (dB), -50 mV | UGF (MHz), -50 mV | PM (deg), -50 mV | Gain (dB), +50 mV | UGF (MHz), +50 mV | PM (deg), +50 mV |
|---|---|---|---|---|---|---|
| tt -40 C | 53.39 | 233.7 | 46.6 | 49.03 | 229.7 | 46.8 |
| tt 27 C | 52.43 | 194.4 | 49.6 | 48.92 | 192.7 | 49.4 |
| tt 125 C | 49.81 | 165.7 | 55.9 | 47.50 | 166.2 | 55.3 |
| ss -40 C | 52.34 | 211.8 | 49.8 | 43.51 | 201.6 | 52.1 |
| ss 27 C | 51.89 | 177.3 | 52.9 | 44.43 | 170.7 | 54.1 |
| ss 125 C | 50.72 | 150.8 | 58.5 | 45.21 | 147.8 | 58.8 |
| ff -40 C | 53.26 | 251.9 | 42.6 | 51.96 | 254.1 | 42.3 |
| ff 27 C | 51.72 | 209.7 | 46.1 | 50.83 | 212.1 | 45.5 |
| ff 125 C | 45.76 | 180.3 | 54.1 | 45.88 | 183.8 | 52.9 |

### B, VCM 0.705 V

| Point | Gain (dB) | UGF (MHz) | PM (deg) | Idd (mA) | Offset (mV) | Noise (nV/rtHz) | PSRR (dB) | Slew (V/us) | Settling (ns) | Static error (mV) | RZ gm6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 68.36 | 239.1 | 49.9 | 0.848 | 1.56 | 6.05 | 48.1 | 77.5 | 8.8 | 0.23 | 6.97 |
| tt 27 C | 68.65 | 203.7 | 48.9 | 0.947 |  | 7.54 | 47.0 | 71.7 | 10.2 | 0.36 | 7.38 |
| tt 125 C | 63.68 | 141.4 | 53.9 | 1.097 | 1.45 | 9.89 | 45.1 | 55.7 | 9.1 | 1.03 | 7.43 |
| ss -40 C | 67.32 | 195.4 | 59.0 | 0.738 | 1.65 | 6.16 | 46.5 | 68.3 | 6.4 | 0.19 | 5.49 |
| ss 27 C | 68.61 | 238.3 | 44.4 | 0.836 |  | 7.63 | 45.6 | 73.0 | 12.9 | 0.31 | 8.33 |
| ss 125 C | 67.05 | 170.7 | 54.4 | 0.958 | 1.55 | 10.01 | 43.8 | 62.7 | 11.7 | 0.58 | 8.61 |
| ff -40 C | 68.84 | 227.2 | 43.9 | 0.976 | 1.49 | 5.96 | 49.7 | 78.0 | 6.8 | 0.27 | 6.17 |
| ff 27 C | 67.59 | 185.6 | 43.7 | 1.085 |  | 7.47 | 48.5 | 67.0 | 8.2 | 0.48 | 6.26 |
| ff 125 C | 58.55 | 122.7 | 47.7 | 1.332 | 1.34 | 9.89 | 46.0 | 47.3 | 8.8 | 2.38 | 6.42 |

It fails the gain row at 1 point (worst 58.55 dB at ff, 125 C), the UGF row at 5 points (worst 122.7 MHz at ff, 125 C), and the phase margin row at 8 points (worst 43.7 degrees at ff, 27 C). The supply row (1.332 mA at ff, 125 C), the offset row (1.65 mV at ss, -40 C), the noise row (10.01 nV/rtHz at ss, 125 C) and the PSRR row (43.8 dB at ss, 125 C) hold.

### Noise and PSRR of the other two

From the noise and PSRR benches at the nine points through brelay.bench, 2026-12-20. A: worst noise 11.27 nV/rtHz at ss, 125 C, worst PSRR 45.9 dB at ss, 125 C. C: worst noise 25.68 nV/rtHz at ff, 125 C, worst PSRR 31.9 dB at ff, 125 C.

## Rows out of reach

No candidate of 16,000 holds the study's constraints, and the best of every topology misses the gain, UGF and phase margin rows on the schematic. The four topologies are the recorded attempts that change the design, with the first hand sizing before them. Each row's figures are the study's, with the parasitic set.

| Attempt | Change | Worst gain (dB) | Worst UGF (MHz) | Worst PM (deg) | Binding |
|---|---|---|---|---|---|
| hand B (VCM 0.9 V, no parasitic set) | direct compensation with tracking nulling, hand densities | 38.86 | 143.9 | 46.8 | gain at ff, 125 C |
| study A, candidate 1123 | indirect compensation | 52.63 | 111.2 | 33.8 | UGF at ss, 125 C |
| study B, candidate 3972 | direct compensation with tracking nulling | 58.55 | 120.2 | 42.2 | UGF at ff, 125 C |
| study C, candidate 65 | flipped, PMOS pair | 39.47 | 83.2 | 31.8 | UGF at ss, -40 C |
| study D, candidate 2242 | native pair, plain load and sink, native MZ with its gate at VDD | 46.01 | 148.7 | 41.3 | UGF at ss, 125 C |

The two best topologies fail on opposite rows. B keeps its first stage cascoded on both sides and reaches 58.55 dB at ff, 125 C, but only 120.2 MHz there; D, with a native pair and a plain load, holds its UGF to 148.7 MHz at worst but its gain to 46 dB. Both stand at the headroom limit of finding R12: the first-stage output sits at VDD minus VSG6, which moves by about 0.47 V over the nine points, and each best candidate has a device under its 50 mV at its worst point (B's load input at ff, 125 C; D's pair cascode at ss and its VBN diode at ff, 125 C), so every best candidate has an empty window. The UGF and phase margin rows then trade against each other across a spread of about 1.8 in gm1 over CC between ss, 125 C and ff, -40 C (finding R2): raising the UGF at its worst point costs margin at ff, -40 C or ff, 27 C, where B and D end at 42.2 and 41.3 degrees. From 1,200 to 4,000 candidates the best objective moved for B from -0.498 to -0.399, D from -0.292 to -0.257, and not for A and C. The rows stay on signoff/pending with the figures above, and no limit is eased.

## Throughput

`python -m brelay.sizing.throughput --variant a` runs the same 64 candidates (the first that the study's sampler proposes for A with seed 1) at the nine points both ways, one ngspice process at a time, and counts core-seconds of ngspice and Python together. Batched, each batch of 8 is one process a corner, as in the study. Naive, each candidate and point is a process of its own that loads the models and runs the same sweep and loop.

| Way | Core-seconds | Candidate-points per core-second |
|---|---|---|
| batched, 8 a circuit | 349.0 | 1.650 |
| naive, one process a candidate and point | 366.1 | 1.573 |

Batching is 1.05 times as fast as the naive runs. The models load in about 0.4 s, and the joint convergence of eight candidates in one circuit costs nearly the seven loads it saves. The naive runs also took each candidate's VCM from the batched run, so each point needed one process. A naive flow on its own needs a second process a point for the loop, once all nine windows are known, and would then cost about 230 core-seconds more (576 loads of 0.4 s). The run was made on 2026-12-20 from 16:04 on this machine, with the recorded study running beside it on the other cores. An earlier run of the same script, before the sweep wrote binary rawfiles and integrated by gear, read 1.074 batched and 1.151 naive.

## Checks

| Test | What it shows |
|---|---|
| tests/test_sizing_second.py | the study's loop figures and supply current at tt, 27 C against `signoff sim` of the loop and supply benches on the same sizing, within 0.5 dB, 2 percent, 1 degree and 1 percent, and its saturation margin and mirror current against an operating point of the plain netlist, within 5 mV and 1 percent |
| tests/test_sizing_findings.py | the review's cases R1, R15, R22, R24 to R27, R32, R33 and R36 through the study's measurements; of 100 native devices in R27's Monte Carlo, the threshold sigma reads 2.98 mV against 2.74 mV estimated, and the current's sigma over gm 3.28 mV, a listed miss |
| tests/test_sizing_study.py | the same seed and a budget of two batches give the same result.toml twice; the sampler's vectorised normal CDF within 1e-12 of Optuna's own |

## Start points

sizing/hand.py sizes A and B from a current and a chosen current density for every device, from device figures simulated at tt, 27 C, and writes sizing/hand.toml (`make hand-sizing`). They were the first schematic sizing, and the study starts A and B from them. sizing/start.toml holds start points for C and D, written by hand from A's sizing with the pair, its cascodes and their replica swapped for each topology's own.
