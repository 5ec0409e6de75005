# Op-amp sizing

The op-amp is sized by a study over four topologies, run with Optuna driving batch ngspice at the nine corner points (sizing/study.toml, `make size`). The recorded run judged 4,000 candidates a topology, with noise and PSRR at 1 MHz recorded for every one, and found no candidate that holds every constraint. The best candidate of each topology is kept in sizing/result.toml. B has the largest worst-case margin over the binding rows and is the chosen variant, with A as the runner-up. Both miss the gain, UGF and phase margin rows at some corner points. signoff/pending holds each of those rows with its figure.

## Study

The study sizes four topologies on the one netlist writer (brelay/opamp/schematic.py) that the layout's schematic will come from. `make size` runs it from sizing/study.toml and writes sizing/result.toml, which holds the best candidate of every topology, each with its VCM, and names the chosen one. The netlist writer, the benches' parameter files and signoff read that file.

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

For each batch, one ngspice process a process corner (tt, ss, ff, with the locked corners' resistor and capacitor files through brelay/sim/models.py) loads the models and every candidate of the batch once, as copies of the follower in one netlist, and then takes its commands on standard input:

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

The offset sigma is estimated at every point from each device's own coefficient (brelay/sim/offset.py, with the native's subcircuit factor, R18 and R27) and its gain to the pair's current at VCM: the pair, the load's main devices and the bleed sources by gm over gm1, the cascodes by the gds of the device under them over gm1, each fingered device as w l mult (R36). The bias units that set the tail and both bleeds move both sides alike and are not counted. The area is the sum of the primitives' bounding boxes with their rings, from brelay/sizing/area.py, which is within 10 percent of the drawn cells.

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

The run is the study of sizing/study.toml on this machine (8 cores), started on 2026-12-21 at 03:08 as `make size WORKERS=8`: seed 1, batches of 8, 4,000 candidates a topology, 16,000 in all, in 2 h 48 min 24 s. `python -m brelay.sizing.report` prints the tables below from the run's records in build/sizing. Every candidate was judged (no ngspice failure), and none was feasible. At some points of 35 candidates of A, 31 of B, 62 of C and 86 of D a noise part was not finite, and those points are unjudged. A topology's study is serial in its batches, so the slowest, A, set the run's length. The run's netlists carried no junction geometry (finding R46), which the netlist writer has written on every finger since.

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

These are signoff's own runs of every bench on the schematic with no parasitic set, at the variant's VCM from the parameter file, read from spec/values.csv. B's table comes from `signoff run signoff/miller_opamp.toml -D variant=b --only spec` with every finger's junction geometry written (2026-12-21 from 07:46), A's and the loop at VCM plus and minus 50 mV from the runs before the geometry (2026-12-21). The offset column is the sigma of 40 samples at each of the six offset points. RZ gm6 is the nulling post script's figure where the variant has MZ.

### B, VCM 0.665 V

| Point | Gain (dB) | UGF (MHz) | PM (deg) | Idd (mA) | Offset (mV) | Noise (nV/rtHz) | PSRR (dB) | Slew (V/us) | Settling (ns) | Static error (mV) | RZ gm6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 64.67 | 202.1 | 53.2 | 1.040 | 2.84 | 8.27 | 47.5 | 67.6 | 10.2 | 0.74 | 6.34 |
| tt 27 C | 62.61 | 189.4 | 50.2 | 1.145 |  | 9.89 | 47.4 | 66.7 | 11.1 | 1.16 | 6.91 |
| tt 125 C | 52.86 | 150.6 | 47.4 | 1.281 | 2.59 | 12.22 | 46.2 | 57.0 | 11.9 | 3.61 | 6.90 |
| ss -40 C | 61.23 | 145.0 | 54.6 | 0.915 | 2.89 | 8.78 | 43.4 | 52.6 | 11.0 | 0.86 | 3.86 |
| ss 27 C | 61.99 | 160.0 | 57.6 | 1.028 |  | 10.38 | 44.2 | 57.7 | 12.0 | 1.05 | 6.95 |
| ss 125 C | 58.77 | 142.7 | 54.8 | 1.155 | 2.82 | 12.84 | 44.4 | 53.8 | 13.3 | 2.15 | 7.38 |
| ff -40 C | 64.09 | 242.6 | 45.5 | 1.175 | 2.77 | 7.86 | 50.2 | 78.5 | 9.4 | 0.86 | 6.58 |
| ff 27 C | 59.05 | 206.0 | 42.0 | 1.279 |  | 9.47 | 49.3 | 71.6 | 9.8 | 1.54 | 6.36 |
| ff 125 C | 44.38 | 141.9 | 43.7 | 1.456 | 2.29 | 11.89 | 45.2 | 54.8 | 11.9 | 6.87 | 6.37 |

It fails the gain row at 4 points (worst 44.38 dB at ff, 125 C), the UGF row at 6 points (worst 141.9 MHz at ff, 125 C) and the phase margin row at 8 points (worst 42.0 degrees at ff, 27 C). The supply row (1.456 mA at ff, 125 C), the offset row (2.89 mV at ss, -40 C), the noise row (12.84 nV/rtHz at ss, 125 C) and the PSRR row (43.4 dB at ss, -40 C) hold. The supply row is held with nominal devices. With mismatch, samples at ff, 125 C draw more than 1.5 mA. The junctions take 2 to 4 MHz and 2.7 to 4.3 degrees at every point and leave gain, supply, offset and noise as they were (the run without them, 2026-12-21 from 08:14, read 144.5 MHz and 45.5 degrees at the same worst points). The study judged B without junctions and with the parasitic set, 141.5 MHz and 43.6 degrees. The offset row's 2.89 mV from 40 samples stands against the study's estimate of 2.90 mV.

The loop of B at VCM minus and plus 50 mV, from `python -m brelay.sim.bench benches/loop.sp --variant b --corner C --temp T --vcm-shift -0.05` (and 0.05), 2026-12-21:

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

## Rows not met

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

No attempt holds the gain, UGF or phase margin row at every point. The best worst-case gain is the earlier B's 58.55 dB, at 120.2 MHz. The best worst-case UGF is the earlier D's 148.7 MHz, at 46.01 dB. Every best candidate stands at the headroom limit of finding R12: the first-stage output sits at VDD minus VSG6, which moves by about 0.47 V over the nine points, each best has a device under its 50 mV at its worst point, and so each has an empty window. The UGF and phase margin rows then trade across a spread of about 1.8 in gm1 over CC between ss, 125 C and ff, -40 C (finding R2). C's replica well narrows the pair's VSG spread but leaves the tail in triode, and its figures are optimistic by the junction current that our netlists leave out. The two runs also show that the sampler's path alone moves D's best by 0.23 in the objective (finding R41), so these attempts bound what this search found, not what the topologies can reach. No row is called out of reach until the hand model below gives its bound in every topology (finding R42). The rows stay on signoff/pending with the figures above, and no limit is eased.

## Tables and hand model

The second search sizes in the variables a designer sets and screens on a hand model before ngspice confirms (finding R41). This part of it builds the gm/ID tables, the junction geometry, the hand model and the mapping from electrical variables to a drawable sizing, and measures how far the model agrees with the batch evaluator. The screen, the refinement and the reach of every row come with the rest of the second search.

### gm/ID tables

`make tables` (brelay/sizing/tables.py) sweeps each of nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt at each of the nine points in one ngspice process, with the locked corners' resistor and capacitor files. One sweep covers every length and finger width of the study's range, with VGS inside VSB and one sweep a VDS node, and no drawn diffusion. For each device, point and um of width the tables hold id, gm, gds, gmbs, vth and vdsat, and the gate, drain and bulk rows of the capacitance matrix with overlap (cgg, cgs, cgd, cdd, cdg, cds, cbg, cbd and cbs, each cross term stored as C_xy = -dQx/dVy). Four extra devices give the drain junction's area, side wall and gate edge parts, from which `Tables.junction` returns a finger's junction at any drawn ad, pd and w.

Lengths are spaced in log L and widths in 1/W inside each model bin, with nodes on both sides of every bin edge, so no lookup interpolates across an edge (finding R45). One width a bin misread id by up to 13 percent inside the 1 to 3 um bin, and two widths misread gds by up to 26 percent in the narrowest bin at ss, so each bin has 2 to 6 widths. VGS runs in 50 mV steps (the native's from -0.4 V), VSB in 0.2 V steps to 1.2 V, and VDS on 17 nodes that are closest together near 0. Along VGS the lookup holds log(id) on a cubic whose slopes are gm/id, along VDS and VSB it holds id on cubics whose slopes are gds and gmbs, and a density lookup ends in Newton steps on the VGS lookup, so the two agree exactly. gm, gds and gmbs are taken at the device's terminals, with the kit's source and drain resistance in them. The kit's models use permod = 1, so the drawn perimeter includes the gate edge, and under reverse bias the model drops a side wall shorter than that edge, as the junction function does. A lookup outside a table raises with the value named. `taskset -c 0-3 make tables WORKERS=4` wrote the 27 tables (959 MiB) in 134 s on 2026-12-21, 8.5 core-minutes. pygmid was tried for the lookup and is not used (README, Tools).

The table check of tests/test_sizing_tables.py is a second simulation: at a point off the grid in L and in all three voltages, at ss, 125 C and at ff, -40 C, and at a finger width inside every width bin, the lookup against an ngspice operating point of a device of that finger width, and the gate and drain capacitance against the imaginary part of the gate's and the drain's AC current. Worst errors over those cases, by VGS and by density, 2026-12-21:

| Device | id | gm | gds | cgg | vdsat | cgg against AC |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.44 % | 0.29 % | 0.46 % | 0.38 % | 0.39 % | 0.59 % |
| pfet_01v8_lvt | 0.52 % | 0.53 % | 0.99 % | 0.36 % | 0.37 % | 0.88 % |
| nfet_03v3_nvt | 0.20 % | 0.21 % | 0.65 % | 0.17 % | 0.19 % | 0.71 % |

Of the drain and bulk rows, the worst were cdg 0.38 percent and cds 0.48 percent (nfet_01v8_lvt), cbg 0.71 percent and cbs 0.64 percent (pfet_01v8_lvt), and cbd, always under a tenth of cgg, within 0.01 percent of cgg. cdg read within 0.93 percent of the drain's AC current (nfet_03v3_nvt).

Away from the test's points, a development sweep of 400 random off-grid points a device over the nine points, saturated by 50 mV and above 10 nA/um, read 95 percent of its errors under 2.3 percent, with gds of nfet_01v8_lvt 6.5 percent off at the saturation knee and the native's id and gm 4.8 and 5.7 percent off deep in subthreshold near L 0.52 um. A second sweep of 80 points a device at three points read cdg and cds of pfet_01v8_lvt up to 7.0 and 7.9 percent off near threshold at ff, -40 C, from the 50 mV step in VGS. Neither sweep is a test. The AC check cannot see a dropped overlap on pfet_01v8_lvt, whose overlap is under 2 percent of its gate and drain capacitance, and it does see one on both NMOS devices.

### Junction geometry

Every netlist writer writes each finger's drain and source area and perimeter as ad, as, pd and ps (finding R46), taken from the columns of the finger row that the primitive draws (doc/primitives.md), and the hand model takes the same figures from `brelay.primitives.row.diffusion`. The recorded bests of B and D were run again through signoff at the nine points with the geometry written, `signoff run signoff/miller_opamp.toml -D variant=b --only spec` and `-D variant=d` (2026-12-21 from 07:46 and 07:54), and without it from a copy of the sources before the change (from 08:14 and 08:07). Gain, supply current, offset and noise do not move. The figures without the geometry are in brackets:

| Point | B UGF (MHz) | B PM (deg) | D gain (dB) | D UGF (MHz) | D PM (deg) |
|---|---|---|---|---|---|
| tt -40 C | 202.1 (204.7) | 53.2 (56.9) | 36.90 | 196.1 (208.2) | 24.9 (28.2) |
| tt 27 C | 189.4 (192.2) | 50.2 (54.2) | 37.48 | 161.5 (171.9) | 24.6 (28.0) |
| tt 125 C | 150.6 (153.4) | 47.4 (51.0) | 37.64 | 124.5 (132.1) | 31.8 (35.6) |
| ss -40 C | 145.0 (146.8) | 54.6 (57.8) | 34.54 | 181.4 (191.0) | 36.6 (40.9) |
| ss 27 C | 160.0 (162.0) | 57.6 (61.7) | 35.51 | 157.8 (167.9) | 29.9 (34.2) |
| ss 125 C | 142.7 (144.9) | 54.8 (59.1) | 35.83 | 128.1 (136.5) | 31.4 (35.9) |
| ff -40 C | 242.6 (246.1) | 45.5 (48.9) | 37.68 | 193.3 (204.1) | 24.9 (27.7) |
| ff 27 C | 206.0 (209.4) | 42.0 (45.5) | 38.01 | 151.1 (159.2) | 30.6 (33.8) |
| ff 125 C | 141.9 (144.5) | 43.7 (46.4) | 37.72 | 106.6 (111.3) | 43.3 (46.8) |

B's gains are in its table above. D's worst figures with the geometry are 34.54 dB at ss, -40 C, 106.6 MHz at ff, 125 C, 24.6 degrees at tt, 27 C, 0.448 mA and an offset of 5.04 mV at ss, -40 C, which is over the row. The table above was run while the pair's netlist gave each device one drain column less and one source column more than drawn. With the columns as drawn, B run again through signoff, `signoff run signoff/miller_opamp.toml --only spec` (2026-12-21, 14:37), reads every UGF 0.1 to 0.2 MHz and every margin 0.1 degree lower, with its worst points at 141.8 MHz (ff, 125 C) and 41.9 degrees (ff, 27 C). Its gain, supply current, offset, noise and PSRR equal B's table at that table's precision. C's recorded best forward-biases its pair's source-well junction by 0.16 to 0.57 V, which ngspice now counts as junction current and the tables leave out, so C's figures are not rerun here.

### Hand model

brelay/sizing/model.py evaluates candidates of one structure (topology, compensation, load, sink and well kind, and whether it bleeds) together, as numpy arrays over candidates. Its circuit is the netlist writer's device for device, which a test holds for every topology. At each of the nine points it solves the bias in two steps:

1. A chain of table lookups by current density gives every node as a designer writes it: the reference diode and VBP, VCN and the mirrors' inner drains, the sink, X at VDD minus VSG6 with OUT at VCM, the tail, VBN a diode over the tail, the pair's drains under VBN, M from the load, XR, VCP and VZ from the replica of M6, and VW in C. Six passes settle the couplings, such as the tail's current with its VDS.
2. Newton steps on the tables' currents then solve Kirchhoff's current law at every node from the chain's voltages, with INN on OUT, so devices out of saturation settle as ngspice would settle them. Past a table's edge the current is continued (exponentially under the least VGS, linearly elsewhere) only to keep a slope, and the settled voltages are checked against the tables. A device up to 0.3 V under the least VGS is off, and its current and conductances fall from the edge with the slope gm/id there.

The input window is found from the chain alone, which is right where every device is saturated, on a 25 mV grid of VCM with its edges interpolated, and VCM is placed at its centre as the study places it. At VCM and at VCM plus and minus 50 mV the model gives every node voltage, VDS minus VDSAT of every device, the load mirror's current over the half tail, and the supply current as the sum of every NMOS current into VSS, IBIAS included. The loop gain comes from a nodal admittance matrix of every device (gm, gds, gmbs, the full 4 by 4 capacitance matrix from the tables and both junctions from the diffusion function), CC from the kit's MiM capacitance, the 1 pF load and the parasitic set, with Tian's double injection in the wire from OUT to INN, as the loop bench measures it, at 100 points a decade from 1 Hz to 10 GHz. DC gain, UGF (first crossing) and the least margin over every crossing are read by the study's own function. The offset estimate and the area estimate are the study's. BSIM's drain charge does not follow the gate as its gate charge follows the drain (cdg against cgd), and with only the gate row B's model read its margin 4 to 7 degrees over ngspice at every point; the full matrix brought that under 0.3 degree.

A candidate point that the model cannot judge is left out with its reason: a node outside the tables, a forward-biased source junction (the tables start at VSB 0), a device further under the least VGS, or an operating point that did not settle in 80 Newton steps.

### Electrical variables

brelay/sizing/electrical.py maps a candidate in electrical variables (each device's L and current density, the cascode densities of the mirrors, the branch currents in whole reference units, the bleed units, CC as MiM rows and columns, RZ gm6 and VCM) to a sizing that the primitives draw. Each part takes the fewest fingers of its range that keep its W per finger, and its cascode's, inside the part's range, on the 5 nm grid and inside the model bins. The first pass sizes by the unit currents alone, and two more by the currents the model finds at tt, 27 C, so every device carries the candidate's density at the model's operating point. MZ is sized last from RZ gm6 there. The netlist writer then writes the sizing, so the model and ngspice judge the same circuit. A candidate the primitives cannot draw is rejected with the part and the reason. In tests/test_sizing_electrical.py the recorded B, taken to electrical variables and drawn again, gives back every device's current density within 5 percent in an ngspice operating point at tt, 27 C.

### The model against ngspice

`python -m brelay.sizing.accuracy` runs the model and the batch evaluator on the same candidates at the nine points with the parasitic set and the junctions, the model at the VCM that the batch evaluator placed. The candidates of each topology are its recorded best and 16 drawn at random around it in electrical variables (every density times 0.5 to 2, every L 0.7 to 1.4 times its own inside the search, unit counts within a quarter, CC within a row and a column, RZ gm6 from 2 to 6, seed 7 plus the topology's index), each drawable by the mapping. C's recorded best forward-biases its pair's source-well junction, so C's 16 are drawn around it with the well on the tail.

Errors are the model's figure minus ngspice's, in dB, percent of ngspice's UGF and supply current, degrees and mV, from `python -m brelay.sizing.accuracy --variants V`, one process a topology side by side, on 2026-12-21 (ngspice from 10:40 to 10:44, the model again with `--reuse` from 10:58). A point counts where the model settled at VCM and ngspice found a unity crossing, and its saturation margin where the model settled at all three inputs. The first table gives the median and the 95th percentile of the magnitude, the second the signed extremes.

| Topology | Candidates | Points | Gain (dB) | UGF (%) | PM (deg) | Supply (%) | Saturation (mV) |
|---|---|---|---|---|---|---|---|
| A | 17 of 17 | 151 | 0.07 / 0.32 | 0.63 / 3.08 | 0.31 / 3.23 | 0.01 / 0.04 | 0.83 / 2.62 |
| B | 17 of 17 | 153 | 0.03 / 0.16 | 0.61 / 1.87 | 0.15 / 0.83 | 0.03 / 0.09 | 0.31 / 1.26 |
| C | 16 of 17 | 141 | 0.09 / 0.20 | 0.60 / 1.47 | 0.09 / 0.45 | 0.01 / 0.04 | 1.37 / 3.73 |
| D | 17 of 17 | 137 | 0.05 / 0.25 | 0.99 / 3.78 | 0.51 / 2.03 | 0.01 / 0.17 | 0.34 / 1.76 |

| Topology | Gain (dB) | UGF (%) | PM (deg) | Supply (%) | Saturation (mV) |
|---|---|---|---|---|---|
| A | -10.12 to +0.30 | -62.08 to +1.31 | -6.47 to +46.55 | -0.04 to +0.09 | -6.96 to +15.57 |
| B | -0.34 to +0.06 | -18.93 to +0.11 | -1.75 to +6.41 | -0.06 to +0.17 | -9.63 to +11.18 |
| C | -0.39 to +4.01 | -1.89 to +64.05 | -6.94 to +0.54 | -0.05 to +3.95 | -1.58 to +4.55 |
| D | -1.21 to +2.79 | -14.35 to +6.58 | -9.94 to +6.73 | -0.07 to +1.01 | -0.70 to +2.12 |

The model judged every candidate at some points but C's recorded best, whose pair's source-well junction is forward-biased at every point. The mapping could not draw 26, 26, 23 and 48 of the draws of A to D, and those were drawn again. Where the devices are saturated and the loop is well behaved the model reads within a few tenths of a dB, a few percent of UGF and a degree or two of margin. The extremes sit at points where both evaluators put a device in triode, with VDS minus VDSAT from -38 to -438 mV. A's -62 percent in UGF is a loop that comes back to unity near its first crossing, so the model's first crossing falls elsewhere (three crossings against one). C's +64 percent is a UGF of 51 kHz against 31 kHz in a loop of 10 to 14 dB. A's -10 dB and +46.6 degrees are at ss, -40 C on a candidate 438 mV in triode. B's -19 percent (190 against 235 MHz at ff, -40 C, with the same 65 dB and a device 38 mV under its margin) is the one extreme near the feasible region. These spreads come from candidates around the recorded bests, not from the screen's near-feasible set, which the second search samples (finding R47).

The model also stands against signoff's own benches. On the recorded B at tt, 27 C with no parasitic set, tests/test_sizing_model.py holds it against `signoff sim` of the loop and supply benches within 3 dB, 20 percent, 8 degrees and 5 percent. The model read 62.60 dB, 187.8 MHz, 50.10 degrees and 1.146 mA there against the benches' 62.61 dB, 189.4 MHz, 50.17 degrees and 1.145 mA (signoff's run of 07:46 above).

### PTAT reference

We keep IBIAS a constant 10 uA and set a PTAT reference aside (finding R43). The design review tried a PTAT reference of 10 uA at 27 C on the earlier run's D, candidate 2242, where it narrowed the UGF to 175 to 218 MHz but took the supply current to 1.95 mA at ff, 125 C. Re-sized under it by CMA-ES, neither B nor D held a loop row at all nine points, with B at 49.7 dB and 150.8 MHz at ff, 125 C on 1.568 mA and D at 42.9 dB. These figures come from the design review's own runs, not from ours, and we have not repeated the trial.

## Throughput

`python -m brelay.sizing.throughput --variant a` runs the same 64 candidates (the first that the study's sampler proposes for A with seed 1) at the nine points both ways, one ngspice process at a time, and counts core-seconds of ngspice and Python together. Batched, each batch of 8 is one process a corner, as in the study. Naive, each candidate and point is a process of its own that loads the models and runs the same sweep, loop, PSRR and noise analyses.

| Way | Core-seconds | Candidate-points per core-second |
|---|---|---|
| batched, 8 a circuit | 276.8 | 2.081 |
| naive, one process a candidate and point | 302.8 | 1.902 |

Batching is 1.09 times as fast as the naive runs. The models load in about 0.4 s, and the joint convergence of eight candidates in one circuit costs nearly the seven loads it saves. The naive runs also took each candidate's VCM from the batched run, so each point needed one process. A naive flow on its own needs a second process a point for the small-signal runs, once all nine windows are known, and would then cost about 230 core-seconds more (576 loads of 0.4 s). The run was made with the summing source's batch runner, before the last change to the noise check, which reads the same output, on 2026-12-20 from 22:28 on this machine, with a study running beside it on 7 of the 8 cores. Core-seconds move with the load beside a run, so the earlier figures of the same script compare only roughly: 1.650 batched and 1.573 naive before noise and PSRR were added (from 16:04), and 1.401 and 1.769 with the noise taken across two outputs at a time (from 22:08).

### The hand model

`python -m brelay.sizing.throughput --model --variant a` runs the same 64 candidates batched as above and on the hand model, whose runs group them by structure (seven structures here, from 2 to 20 candidates each) and include loading the 27 tables. On 2026-12-21 from 10:58, on one core beside the accuracy runs:

| Way | Core-seconds | Candidate-points per core-second |
|---|---|---|
| batched ngspice | 298.0 | 1.933 |
| hand model | 252.8 | 2.278 |

The model is only 1.2 times as fast as batched ngspice on these candidates, most of which are far from working circuits. At each point the bias takes up to 80 Newton steps and the loop solves a matrix of about 25 nodes at 1,001 frequencies. Where the time goes on this set has not been profiled. The screen of the second search needs the model much faster than this for a million candidates a topology.

## Checks

| Test | What it shows |
|---|---|
| tests/test_sizing_second.py | the study's loop figures and supply current at tt, 27 C against `signoff sim` of the loop and supply benches on the same sizing, within 0.5 dB, 2 percent, 1 degree and 1 percent, its input noise and PSRR against the noise and PSRR benches, within 2 percent and 0.2 dB, D's input noise against the noise bench, a listed miss, and its saturation margin and mirror current against an operating point of the plain netlist, within 5 mV and 1 percent |
| tests/test_sizing_batch.py | the noise of a batch of two against each candidate alone, within 0.1 percent, and the split of a noise table by candidate, with a part that is not finite, a silent candidate, a device whose parts miss its total and a sum that misses ngspice's own |
| tests/test_sizing_findings.py | the review's cases R1, R13, R15, R22, R24 to R27, R32, R33 and R36 through the study's measurements; of 100 native devices in R27's Monte Carlo, the threshold sigma reads 2.98 mV against 2.74 mV estimated, and the current's sigma over gm 3.28 mV, a listed miss |
| tests/test_sizing_study.py | the same seed and a budget of two batches give the same result.toml twice; the sampler's vectorised normal CDF within 1e-12 of Optuna's own |
| tests/test_sizing_tables.py | the table check above, and a missing, truncated, garbled or old table, an ngspice error in a sweep and a lookup past each limit, each of which fails |
| tests/test_sizing_model.py | the model's loop against a two-pole chain solved by hand, the capacitance matrix's charge conservation, the worst of nine points in both orders, a device 1 mV under its margin, an empty window and a point without a crossing, each infeasible, and the recorded B against `signoff sim` at tt, 27 C |
| tests/test_sizing_electrical.py | candidates that need a finger under the least width, more fingers than the rules allow, a load without current or an L outside the search, each rejected with the reason; the drawn B's densities and RZ gm6 against ngspice and the model |
| tests/test_sizing_accuracy.py | the error's sign and unit for each figure, the extremes of the errors in both orders, and no or a garbled error, which fails |

## Start points

sizing/hand.py sizes A and B from a current and a chosen current density for every device, from device figures simulated at tt, 27 C, and writes sizing/hand.toml (`make hand-sizing`). They were the first schematic sizing, and the study starts A and B from them. sizing/start.toml holds start points for C and D, written by hand from A's sizing with the pair, its cascodes and their replica swapped for each topology's own, and C's well on its replica.
