# Op-amp sizing

The op-amp is sized by a study over four topologies, run with Optuna driving batch ngspice at the nine corner points (sizing/study.toml, `make size`). The recorded run judged 4,000 candidates a topology, with noise and PSRR at 1 MHz recorded for every one, and found no candidate that holds every constraint. The best candidate of each topology is kept in sizing/result.toml. B has the largest worst-case margin over the binding rows and is the chosen variant, with A as the runner-up. Both miss the gain, UGF and phase margin rows at some corner points. signoff/pending holds each of those rows with its figure.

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
4. At the same VCM and temperature, an AC run at 1 MHz with 1 V on every candidate's VDD gives each output's supply gain, and one noise analysis at 1 MHz of a noiseless behavioural source that sums all outputs lists every device's part. A candidate's noise reaches only its own output, so its devices' parts add in power to its output noise. Each device's generators must make up its total, and the parts of all candidates must make up the analysis's own total.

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

The PSRR is the output's supply gain in dB, as the PSRR bench reads it. The output noise is referred to the input by the follower's gain T/(1+T), with T the loop gain at 1 MHz, where the noise bench refers it by the gain from INP. The two differ by the op-amp's common-mode gain. On the recorded bests of sizing/result.toml at tt, 27 C, with no parasitic set, the study's noise reads 0.06 percent over the noise bench for A, 0.6 percent over for B, 0.2 percent over for C and 9.9 percent under for D, and its PSRR within 0.001 dB of the PSRR bench for all four (`signoff sim` of both benches, 2026-12-21). D's best has its pair in triode, so its common-mode gain is not small against its loop gain at 1 MHz, and the study's noise figure for D is low by that much (a listed miss in tests/test_sizing_second.py). Neither figure enters the objective, and neither has a bound among the constraints. A noise or PSRR figure that is not finite leaves its point unjudged, as a missing loop figure does, and so makes the candidate infeasible. Some devices at odd bias give a noise part that is not finite (a native pair or cascode, or MZ, at -40 C in candidates seen here). The study then reads that candidate's noise as garbled, never as the rest of its parts, and ngspice's own total, which then no longer adds up from the finite parts, is not checked in that analysis. A candidate whose output carries no noise at all reads garbled too.

## Recorded run

The run is the study of sizing/study.toml on this machine (8 cores), started on 2026-12-21 at 03:08 as `make size WORKERS=8`: seed 1, batches of 8, 4,000 candidates a topology, 16,000 in all, in 2 h 48 min 24 s. `python -m brelay.sizing.report` prints the tables below from the run's records in build/sizing. Every candidate was judged (no ngspice failure), and none was feasible. At some points of 35 candidates of A, 31 of B, 62 of C and 86 of D a noise part was not finite, and those points are unjudged. A topology's study is serial in its batches, so the slowest, A, set the run's length.

| Topology | Best candidate | Objective | VCM (V) | Window | Offset estimate (mV) | Area estimate (um2) | Bleed units | Compensation |
|---|---|---|---|---|---|---|---|---|
| A | 1713 | -0.404 | 0.755 | empty | 1.97 | 10,124 | 1 | indirect |
| B | 223 | -0.293 | 0.665 | empty | 2.90 | 4,251 | 0 | nulling_replica |
| C | 35 | -0.625 | 0.345 | empty | 2.64 | 11,622 | 4 | indirect |
| D | 1982 | -0.485 | 0.255 | empty | 4.04 | 9,093 | 8 | nulling_replica |

The window is empty for every best candidate, so VCM sits where the least saturation and mirror slack over the nine points is largest. Saturation (mV) in the tables is the least VDS minus VDSAT over every device but MZ and its replica at VCM and VCM plus and minus 50 mV, and the binding device is the one with the least margin at VCM. Mirror is the load mirror's current over the pair's half current, the least over the three inputs. Each table includes the parasitic set. The last table of each topology is the best objective against the number of candidates judged.

### Against the earlier run

The study's earlier recorded run (2026-12-20 from 15:53) had C's well on the tail and recorded no noise or PSRR. Its bests were A 1123 (-0.444), B 3972 (-0.399), C 65 (-0.584) and D 2242 (-0.257), and it chose D. In A, B and D this run proposes the same 64 random candidates that start each topology, and it departs from the earlier path at the first candidate that TPE proposes, for two reasons. A point whose noise figure is garbled is now unjudged, which changes the constraints told back to the sampler, and the summing source of the noise analysis moves the sweeps of ill-conditioned candidates. The code before these changes retraced the earlier run: D's first 80 candidates gave the same records, with the best at 72 (-0.5261433593377131, run on 2026-12-20 from 22:01).

On the new path B found a better candidate than on the old (-0.293 against -0.399) and D a far worse one (-0.485 against -0.257). The same seed, budget and constraints thus land 0.23 apart in D's objective on two paths of the sampler. That spread is the weakness of the search that finding R41 names, and the next search in electrical variables takes it up. The earlier run's bests keep their place among the attempts below.

### Reproduction

The same study file ran twice before this run. The run from 2026-12-21 01:57, on the same sources, stopped at 03:01 after 1,536 to 2,296 candidates a topology, and this run repeats its records, figures included, candidate by candidate as far as it went. The run from 2026-12-20 22:48 differed only in the noise check, which then took a candidate with a noise part that is not finite for a failed run. Its records are the same as this run's through all 4,000 candidates of A, B and C. Its D departs in the batch of candidates 152 to 159, which the old check failed on candidate 158's noise, and that check left 1,359 of D's candidates unjudged. A, B and C of sizing/result.toml thus come out the same from two full runs. A run of D alone to 1,984 candidates (`python -m brelay.sizing.study sizing/study.toml --variants d --budget 1984 --workers 8`, 2026-12-21 from 06:16) gave the same records through candidate 1982, D's best, so every best of sizing/result.toml has come out of two runs.

### A: indirect compensation

The best is candidate 1713, with one bleed unit a side, a pair of 18 fingers of 2.57/0.95 um a side and CC of 1 by 16 units of 5 by 5.5 um. Its worst gain is 48.85 dB at ff, 125 C, its worst UGF 119.2 MHz at ss, 125 C and its least margin 33.9 degrees at ff, -40 C. The hand sizing, candidate 0, scored -0.510.

| Point | DC gain (dB) | UGF (MHz) | PM (deg) | Idd (mA) | Saturation (mV) | Mirror / half tail | Noise (nV/rtHz) | PSRR (dB) | Binding device |
|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 60.59 | 217.7 | 51.6 | 1.128 | -8 | 0.81 | 7.06 | 58.5 | bias.XMOUT3_1 |
| tt 27 C | 58.62 | 186.6 | 50.5 | 1.157 | -2 | 0.82 | 8.70 | 56.2 | mc1.XM1 |
| tt 125 C | 52.95 | 146.3 | 49.6 | 1.182 | -43 | 0.82 | 11.05 | 51.3 | vbn.XM1 |
| ss -40 C | 54.94 | 165.3 | 63.0 | 1.063 | -43 | 0.81 | 7.33 | 52.8 | bias.XMOUT3_1 |
| ss 27 C | 53.71 | 143.9 | 62.3 | 1.106 | -58 | 0.82 | 8.97 | 48.2 | mc1.XM1 |
| ss 125 C | 51.40 | 119.2 | 61.1 | 1.142 | -77 | 0.83 | 11.35 | 44.0 | mc1.XM1 |
| ff -40 C | 61.99 | 271.4 | 33.9 | 1.190 | 42 | 0.81 | 6.86 | 61.0 | pair.XM2_1 |
| ff 27 C | 58.78 | 222.3 | 35.1 | 1.204 | 31 | 0.82 | 8.47 | 58.7 | sink.XMIN_1 |
| ff 125 C | 48.85 | 160.6 | 37.2 | 1.224 | -67 | 0.82 | 10.85 | 52.5 | vbn.XM1 |

| Candidates | Best | Objective | Largest constraint excess |
|---|---|---|---|
| 100 | 0 | -0.510 | +5.700 |
| 200 | 133 | -0.510 | +3.363 |
| 400 | 312 | -0.446 | +2.961 |
| 800 | 605 | -0.427 | +3.052 |
| 1200 | 605 | -0.427 | +3.052 |
| 2000 | 1713 | -0.404 | +2.559 |
| 4000 | 1713 | -0.404 | +2.559 |

### B: direct compensation with tracking nulling

The best is candidate 223, never bettered after it: no bleeding, a pair of 4 fingers of 6.095/0.695 um a side, M6 of 48 fingers of 9.63/0.395 um and CC of 2 by 2 units of 9.5 by 7 um. It holds 61 to 65 dB at five points but only 44.38 dB at ff, 125 C, where the load's input cascode has -99 mV of margin. Its UGF is 141.5 MHz there, and its least margin 43.6 degrees at ff, 27 C. The pair is small (24 um a side), so its offset estimate of 2.90 mV sits just under the row.

| Point | DC gain (dB) | UGF (MHz) | PM (deg) | Idd (mA) | Saturation (mV) | Mirror / half tail | Noise (nV/rtHz) | PSRR (dB) | Binding device |
|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 64.67 | 200.5 | 54.7 | 1.040 | -53 | 0.99 | 8.30 | 47.6 | bias.XMOUT1_1 |
| tt 27 C | 62.61 | 187.8 | 52.1 | 1.145 | -54 | 0.99 | 9.95 | 47.5 | bias.XMOUT1_1 |
| tt 125 C | 52.86 | 150.1 | 49.3 | 1.281 | -85 | 0.98 | 12.39 | 46.3 | load.XMCIN_1 |
| ss -40 C | 61.23 | 144.5 | 56.0 | 0.915 | -83 | 1.00 | 8.83 | 43.5 | mc1.XM1 |
| ss 27 C | 61.99 | 158.9 | 59.7 | 1.028 | -67 | 0.99 | 10.43 | 44.3 | bias.XMOUT1_1 |
| ss 125 C | 58.77 | 142.1 | 57.3 | 1.155 | -70 | 0.99 | 12.96 | 44.5 | bias.XMOUT1_1 |
| ff -40 C | 64.09 | 240.0 | 46.8 | 1.175 | -42 | 0.99 | 7.90 | 50.3 | bias.XMOUT1_1 |
| ff 27 C | 59.05 | 204.3 | 43.6 | 1.279 | -42 | 0.99 | 9.53 | 49.4 | load.XMCIN_1 |
| ff 125 C | 44.38 | 141.5 | 45.1 | 1.455 | -99 | 0.96 | 12.28 | 45.2 | load.XMCIN_1 |

| Candidates | Best | Objective | Largest constraint excess |
|---|---|---|---|
| 100 | 72 | -0.329 | +3.462 |
| 200 | 102 | -0.326 | +3.316 |
| 400 | 223 | -0.293 | +3.317 |
| 800 | 223 | -0.293 | +3.317 |
| 1200 | 223 | -0.293 | +3.317 |
| 2000 | 223 | -0.293 | +3.317 |
| 4000 | 223 | -0.293 | +3.317 |

### C: flipped, with the well from its replica

C's whole budget went to the remedy of finding R13. Its pair's n-well sits a PMOS diode's VSG under VDD, fed by whole NMOS units of the bias (`well_kind = "replica"`), so the well rises against the pair's source where VSG is small (ff, 125 C) and falls under it where VSG is large (ss, -40 C). On C's start point at VCM 0.4 V this narrows the spread of the pair's |VTH| between those two points from 0.55 to 0.37 V (tests/test_sizing_findings.py).

The best is candidate 35, from the random start, and no later candidate did better. It has a pair of 8 fingers of 9.225/1.065 um a side and a well diode of 4 fingers of 3.965/1.12 um on three bias units. Against the same sizing with its well on the tail, at its VCM, the replica narrows the spread of the pair's VSG over the nine points from 0.29 to 0.21 V and that of its |VTH| from 0.49 to 0.35 V (operating points, 2026-12-21). Its gain at ff, 125 C is 52.84 dB, where the earlier run's best C with its well on the tail had 39.47 dB, but its UGF falls to 74.9 MHz at ss, 125 C. The tail is still in triode at every point, so the window stays empty.

The well then sits 0.16 to 0.57 V under the pair's source at every point, 0.39 V at ss, 125 C. Our netlists carry no diffusion yet (finding R46), so that forward-biased junction draws no current in any figure here. Its current, and that of the well's vertical PNP, will count against the remedy once the diffusion is written.

| Point | DC gain (dB) | UGF (MHz) | PM (deg) | Idd (mA) | Saturation (mV) | Mirror / half tail | Noise (nV/rtHz) | PSRR (dB) | Binding device |
|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 64.95 | 102.1 | 50.7 | 0.518 | -176 | 0.44 | 13.15 | 43.4 | tail.XM1 |
| tt 27 C | 61.41 | 96.6 | 47.6 | 0.553 | -183 | 0.57 | 16.12 | 43.0 | tail.XM1 |
| tt 125 C | 55.63 | 79.7 | 40.1 | 0.571 | -201 | 0.62 | 19.74 | 38.2 | tail.XM1 |
| ss -40 C | 67.23 | 81.0 | 55.8 | 0.472 | -204 | 0.24 | 13.13 | 42.4 | tail.XM1 |
| ss 27 C | 63.18 | 84.7 | 56.6 | 0.530 | -199 | 0.53 | 16.50 | 42.7 | tail.XM1 |
| ss 125 C | 58.24 | 74.9 | 48.7 | 0.550 | -220 | 0.59 | 19.58 | 39.3 | tail.XM1 |
| ff -40 C | 62.48 | 119.3 | 42.3 | 0.559 | -153 | 0.55 | 13.22 | 43.8 | tail.XM1 |
| ff 27 C | 59.10 | 104.5 | 37.8 | 0.574 | -168 | 0.61 | 15.99 | 42.2 | tail.XM1 |
| ff 125 C | 52.84 | 82.8 | 33.9 | 0.594 | -200 | 0.64 | 20.28 | 36.9 | mc1.XM1 |

| Candidates | Best | Objective | Largest constraint excess |
|---|---|---|---|
| 100 | 35 | -0.625 | +5.487 |
| 200 | 35 | -0.625 | +5.487 |
| 400 | 35 | -0.625 | +5.487 |
| 800 | 35 | -0.625 | +5.487 |
| 1200 | 35 | -0.625 | +5.487 |
| 2000 | 35 | -0.625 | +5.487 |
| 4000 | 35 | -0.625 | +5.487 |

### D: native pair

The best is candidate 1982: a native pair of 30 fingers of 8.6/0.505 um a side, native cascodes, a plain load of 16 fingers of 9.665/0.65 um, eight bleed units a side, a plain sink and a replica-biased MZ, with CC of 3 by 3 units of 5 by 8 um. VCM sits at 0.255 V, where the pair's VDS lies 43 to 62 mV under its VDSAT at eight points, so the gain stays between 34.54 and 38.01 dB. Its UGF falls to 102.9 MHz at ff, 125 C, its least margin is 29.5 degrees at ff, -40 C, and its offset estimate of 4.04 mV is over the row. The earlier run's D, candidate 2242, stands above it among the attempts below.

| Point | DC gain (dB) | UGF (MHz) | PM (deg) | Idd (mA) | Saturation (mV) | Mirror / half tail | Noise (nV/rtHz) | PSRR (dB) | Binding device |
|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 36.90 | 192.8 | 30.0 | 0.435 | -48 | 0.42 | 13.44 | 18.9 | pair.XM1_1 |
| tt 27 C | 37.48 | 159.4 | 29.9 | 0.438 | -51 | 0.42 | 13.96 | 20.1 | pair.XM1_1 |
| tt 125 C | 37.64 | 122.2 | 37.3 | 0.442 | -52 | 0.44 | 14.62 | 21.0 | pair.XM1_1 |
| ss -40 C | 34.54 | 176.4 | 42.6 | 0.427 | -58 | 0.42 | 14.79 | 15.1 | pair.XM1_1 |
| ss 27 C | 35.51 | 155.4 | 36.2 | 0.431 | -60 | 0.43 | 15.04 | 16.6 | pair.XM1_1 |
| ss 125 C | 35.83 | 126.5 | 37.9 | 0.436 | -62 | 0.43 | 16.06 | 17.3 | pair.XM1_1 |
| ff -40 C | 37.68 | 188.9 | 29.5 | 0.443 | -43 | 0.41 | 12.53 | 20.7 | pair.XM1_1 |
| ff 27 C | 38.01 | 147.2 | 35.4 | 0.445 | -46 | 0.42 | 13.17 | 21.7 | pair.XM1_1 |
| ff 125 C | 37.72 | 102.9 | 47.5 | 0.448 | -54 | 0.45 | 14.20 | 22.8 | vbn.XM1 |

| Candidates | Best | Objective | Largest constraint excess |
|---|---|---|---|
| 100 | 84 | -0.584 | +5.568 |
| 200 | 84 | -0.584 | +5.568 |
| 400 | 84 | -0.584 | +5.568 |
| 800 | 84 | -0.584 | +5.568 |
| 1200 | 84 | -0.584 | +5.568 |
| 2000 | 1982 | -0.485 | +2.751 |
| 4000 | 1982 | -0.485 | +2.751 |

## Chosen and runner-up on the schematic

These are signoff's own runs of every bench on the schematic with no parasitic set, at the variant's VCM from the parameter file, read from spec/values.csv: `signoff run signoff/miller_opamp.toml -D variant=b --only spec` and `-D variant=a --only spec` on these sources and sizing/result.toml, on 2026-12-21. The offset column is the sigma of 40 samples at each of the six offset points. RZ gm6 is the nulling post script's figure where the variant has MZ.

### B, VCM 0.665 V

| Point | Gain (dB) | UGF (MHz) | PM (deg) | Idd (mA) | Offset (mV) | Noise (nV/rtHz) | PSRR (dB) | Slew (V/us) | Settling (ns) | Static error (mV) | RZ gm6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 64.67 | 204.7 | 56.8 | 1.040 | 2.84 | 8.27 | 47.6 | 66.7 | 10.3 | 0.74 | 6.34 |
| tt 27 C | 62.61 | 192.2 | 54.2 | 1.145 |  | 9.89 | 47.5 | 66.8 | 11.1 | 1.16 | 6.91 |
| tt 125 C | 52.86 | 153.4 | 51.0 | 1.281 | 2.59 | 12.22 | 46.3 | 57.8 | 12.2 | 3.61 | 6.90 |
| ss -40 C | 61.23 | 146.8 | 57.7 | 0.915 | 2.89 | 8.78 | 43.5 | 51.6 | 11.2 | 0.86 | 3.86 |
| ss 27 C | 61.99 | 162.0 | 61.7 | 1.028 |  | 10.38 | 44.3 | 57.3 | 12.1 | 1.05 | 6.95 |
| ss 125 C | 58.77 | 144.9 | 59.1 | 1.155 | 2.82 | 12.84 | 44.5 | 54.3 | 13.4 | 2.15 | 7.38 |
| ff -40 C | 64.09 | 246.1 | 48.9 | 1.175 | 2.77 | 7.86 | 50.3 | 78.0 | 9.5 | 0.86 | 6.58 |
| ff 27 C | 59.05 | 209.4 | 45.5 | 1.279 |  | 9.47 | 49.4 | 72.0 | 10.3 | 1.54 | 6.36 |
| ff 125 C | 44.38 | 144.5 | 46.4 | 1.456 | 2.29 | 11.89 | 45.2 | 55.1 | 11.7 | 6.87 | 6.37 |

It fails the gain row at 4 points (worst 44.38 dB at ff, 125 C), the UGF row at 6 points (worst 144.5 MHz at ff, 125 C) and the phase margin row at 5 points (worst 45.5 degrees at ff, 27 C). The supply row (1.456 mA at ff, 125 C), the offset row (2.89 mV at ss, -40 C), the noise row (12.84 nV/rtHz at ss, 125 C) and the PSRR row (43.5 dB at ss, -40 C) hold. Without the parasitic set the worst UGF reads 3.0 MHz and the worst margin 1.9 degrees above the study's, and the worst gain is the same. The offset row's 2.89 mV from 40 samples stands against the study's estimate of 2.90 mV.

The loop of B at VCM minus and plus 50 mV, from `python -m brelay.bench benches/loop.sp --variant b --corner C --temp T --vcm-shift -0.05` (and 0.05), 2026-12-21:

| Point | Gain at -50 mV (dB) | UGF (MHz) | PM (deg) | Gain at +50 mV (dB) | UGF (MHz) | PM (deg) |
|---|---|---|---|---|---|---|
| tt -40 C | 65.38 | 133.9 | 59.7 | 62.40 | 249.2 | 54.2 |
| tt 27 C | 63.02 | 145.9 | 56.9 | 61.25 | 217.2 | 52.8 |
| tt 125 C | 54.08 | 130.3 | 52.5 | 51.78 | 164.1 | 51.0 |
| ss -40 C | 61.30 | 89.9 | 58.9 | 60.15 | 192.7 | 55.8 |
| ss 27 C | 62.79 | 113.4 | 63.9 | 60.32 | 194.4 | 59.5 |
| ss 125 C | 59.70 | 114.4 | 60.8 | 57.26 | 163.3 | 58.0 |
| ff -40 C | 64.19 | 180.0 | 52.5 | 63.39 | 277.5 | 47.5 |
| ff 27 C | 59.59 | 173.5 | 47.6 | 58.41 | 224.0 | 45.4 |
| ff 125 C | 45.42 | 131.6 | 46.7 | 43.68 | 148.4 | 47.1 |

The UGF follows VCM, 90 to 193 MHz at ss, -40 C across the 100 mV, because the tail's bias unit (bias.XMOUT1_1) is under its 50 mV at most points and its current moves with the pair's common source.

### A, VCM 0.755 V

| Point | Gain (dB) | UGF (MHz) | PM (deg) | Idd (mA) | Offset (mV) | Noise (nV/rtHz) | PSRR (dB) | Slew (V/us) | Settling (ns) | Static error (mV) | RZ gm6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 60.59 | 216.3 | 56.2 | 1.128 | 1.87 | 7.05 | 58.5 | 104.8 | 30.1 | 0.05 |  |
| tt 27 C | 58.62 | 185.8 | 55.1 | 1.157 |  | 8.69 | 56.2 | 99.1 | 30.7 | 0.17 |  |
| tt 125 C | 52.95 | 146.6 | 53.6 | 1.182 | 1.68 | 11.05 | 51.4 | 86.5 | 22.2 | 0.51 |  |
| ss -40 C | 54.94 | 164.8 | 66.3 | 1.063 | 2.02 | 7.30 | 52.8 | 93.8 | 24.9 | 0.16 |  |
| ss 27 C | 53.71 | 143.4 | 65.6 | 1.106 |  | 8.98 | 48.2 | 90.1 | 24.7 | 0.56 |  |
| ss 125 C | 51.40 | 119.0 | 64.4 | 1.142 | 1.83 | 11.38 | 44.0 | 81.2 | 23.0 | 0.98 |  |
| ff -40 C | 61.99 | 273.6 | 39.1 | 1.190 | 1.75 | 6.85 | 61.0 | 108.9 | 32.6 | 0.04 |  |
| ff 27 C | 58.78 | 225.1 | 39.7 | 1.204 |  | 8.46 | 58.7 | 101.3 | 30.9 | 0.09 |  |
| ff 125 C | 48.85 | 163.2 | 40.7 | 1.224 | 1.52 | 10.83 | 52.5 | 85.4 | 18.9 | 0.48 |  |

It fails the gain row at 7 points (worst 48.85 dB at ff, 125 C), the UGF row at 6 points (worst 119.0 MHz at ss, 125 C) and the phase margin row at 4 points (worst 39.1 degrees at ff, -40 C). The supply row (1.224 mA at ff, 125 C), the offset row (2.02 mV at ss, -40 C), the noise row (11.38 nV/rtHz at ss, 125 C) and the PSRR row (44.0 dB at ss, 125 C) hold. Without the parasitic set the worst margin reads 5.2 degrees above the study's.

## Rows out of reach

No candidate of the 16,000 of this run, nor of the 16,000 of the earlier one, holds the study's constraints, and the best of every topology misses the gain, UGF and phase margin rows on the schematic. The topologies of both runs, C's remedy among them, are the recorded attempts that change the design, with the first hand sizing before them. Each row's figures are the study's, with the parasitic set.

| Attempt | Change | Worst gain (dB) | Worst UGF (MHz) | Worst PM (deg) | Binding |
|---|---|---|---|---|---|
| hand B (VCM 0.9 V, no parasitic set) | direct compensation with tracking nulling, hand densities | 38.86 | 143.9 | 46.8 | gain at ff, 125 C |
| A, earlier run, candidate 1123 | indirect compensation | 52.63 | 111.2 | 33.8 | UGF at ss, 125 C |
| A, candidate 1713 | indirect compensation | 48.85 | 119.2 | 33.9 | UGF at ss, 125 C |
| B, earlier run, candidate 3972 | direct compensation with tracking nulling | 58.55 | 120.2 | 42.2 | UGF at ff, 125 C |
| B, candidate 223 | direct compensation with tracking nulling | 44.38 | 141.5 | 43.6 | UGF at ff, 125 C |
| C, earlier run, candidate 65 | flipped, PMOS pair with its well on the tail | 39.47 | 83.2 | 31.8 | UGF at ss, -40 C |
| C, candidate 35 | flipped, the well from its replica (R13) | 52.84 | 74.9 | 33.9 | UGF at ss, 125 C |
| D, earlier run, candidate 2242 | native pair, plain load and sink, native MZ with its gate at VDD | 46.01 | 148.7 | 41.3 | UGF at ss, 125 C |
| D, candidate 1982 | native pair, plain load and sink, replica-biased MZ | 34.54 | 102.9 | 29.5 | UGF at ff, 125 C |

No attempt holds the gain, UGF or phase margin row at every point. The best worst-case gain is the earlier B's 58.55 dB, at 120.2 MHz. The best worst-case UGF is the earlier D's 148.7 MHz, at 46.01 dB. Every best candidate stands at the headroom limit of finding R12: the first-stage output sits at VDD minus VSG6, which moves by about 0.47 V over the nine points, each best has a device under its 50 mV at its worst point, and so each has an empty window. The UGF and phase margin rows then trade across a spread of about 1.8 in gm1 over CC between ss, 125 C and ff, -40 C (finding R2). C's replica well narrows the pair's VSG spread but leaves the tail in triode, and its figures are optimistic by the junction current that our netlists leave out. The two runs also show that the sampler's path alone moves D's best by 0.23 in the objective (finding R41), so these attempts bound what this search found, not what the topologies can reach. The rows stay on signoff/pending with the figures above, and no limit is eased.

## Throughput

`python -m brelay.sizing.throughput --variant a` runs the same 64 candidates (the first that the study's sampler proposes for A with seed 1) at the nine points both ways, one ngspice process at a time, and counts core-seconds of ngspice and Python together. Batched, each batch of 8 is one process a corner, as in the study. Naive, each candidate and point is a process of its own that loads the models and runs the same sweep, loop, PSRR and noise analyses.

| Way | Core-seconds | Candidate-points per core-second |
|---|---|---|
| batched, 8 a circuit | 276.8 | 2.081 |
| naive, one process a candidate and point | 302.8 | 1.902 |

Batching is 1.09 times as fast as the naive runs. The models load in about 0.4 s, and the joint convergence of eight candidates in one circuit costs nearly the seven loads it saves. The naive runs also took each candidate's VCM from the batched run, so each point needed one process. A naive flow on its own needs a second process a point for the small-signal runs, once all nine windows are known, and would then cost about 230 core-seconds more (576 loads of 0.4 s). The run was made with the summing source's batch runner, before the last change to the noise check, which reads the same output, on 2026-12-20 from 22:28 on this machine, with a study running beside it on 7 of the 8 cores. Core-seconds move with the load beside a run, so the earlier figures of the same script compare only roughly: 1.650 batched and 1.573 naive before noise and PSRR were added (from 16:04), and 1.401 and 1.769 with the noise taken across two outputs at a time (from 22:08).

## Checks

| Test | What it shows |
|---|---|
| tests/test_sizing_second.py | the study's loop figures and supply current at tt, 27 C against `signoff sim` of the loop and supply benches on the same sizing, within 0.5 dB, 2 percent, 1 degree and 1 percent, its input noise and PSRR against the noise and PSRR benches, within 2 percent and 0.2 dB, D's input noise against the noise bench, a listed miss, and its saturation margin and mirror current against an operating point of the plain netlist, within 5 mV and 1 percent |
| tests/test_sizing_batch.py | the noise of a batch of two against each candidate alone, within 0.1 percent, and the split of a noise table by candidate, with a part that is not finite, a silent candidate, a device whose parts miss its total and a sum that misses ngspice's own |
| tests/test_sizing_findings.py | the review's cases R1, R13, R15, R22, R24 to R27, R32, R33 and R36 through the study's measurements; of 100 native devices in R27's Monte Carlo, the threshold sigma reads 2.98 mV against 2.74 mV estimated, and the current's sigma over gm 3.28 mV, a listed miss |
| tests/test_sizing_study.py | the same seed and a budget of two batches give the same result.toml twice; the sampler's vectorised normal CDF within 1e-12 of Optuna's own |

## Start points

sizing/hand.py sizes A and B from a current and a chosen current density for every device, from device figures simulated at tt, 27 C, and writes sizing/hand.toml (`make hand-sizing`). They were the first schematic sizing, and the study starts A and B from them. sizing/start.toml holds start points for C and D, written by hand from A's sizing with the pair, its cascodes and their replica swapped for each topology's own, and C's well on its replica.
