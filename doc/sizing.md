# Op-amp sizing

The op-amp is sized by a study over four topologies, run with Optuna driving batch ngspice at the nine corner points (sizing/study.toml, `make size`). The recorded run judged 1,200 candidates a topology and found no candidate that holds every constraint. The best candidate of each topology is kept in sizing/result.toml. B has the largest worst-case margin over the binding rows and is the chosen variant, with D as the runner-up. Both miss the gain, UGF and phase margin rows at some corner points, and B also misses the supply row at ff, 125 C. signoff/pending holds each of those rows with its figure.

## Study

The study sizes four topologies on the one netlist writer (brelay/opamp.py) that the layout's schematic will come from. `make size` runs it from sizing/study.toml and writes sizing/result.toml, which holds the best candidate of every topology, each with its VCM, and names the chosen one. The netlist writer, the benches' parameter files and signoff read that file.

| Topology | Pair | Pair cascodes | Load | Second stage | Compensation |
|---|---|---|---|---|---|
| A | nfet_01v8_lvt | native, gate from a diode on the tail node | PMOS low-voltage cascode mirror | PMOS M6, NMOS sink M7 | CC from OUT to the source of the output-side cascode |
| B | nfet_01v8_lvt | as A | as A | as A | CC from OUT through MZ, gate from a replica of M6 |
| C | pfet_01v8_lvt in its own well on the tail | pfet_01v8_lvt (finding R19), gate from a diode on the tail node | NMOS low-voltage cascode mirror or a plain mirror | NMOS M6, PMOS source M7 | as A |
| D | nfet_03v3_nvt, L 0.5 to 0.905 um | native or lvt, gate from a diode on the tail node (R26) | PMOS, L 0.35 to 0.7 um (R25), cascoded or plain | PMOS M6, plain NMOS sink (R24) | as A, as B, or a native MZ with its gate at VDD (R31) |

In every topology the search sets each device's W, L and fingers within its model's bins (lvt L from 0.35 um), the bias as whole units of the 10 uA reference (tail, sink feed and ratio, replica feeds, R22), the bleed units in the first-stage load, CC as rows and columns of MiM units, and whether M7's output is cascoded. The tail is a plain output of the bias mirror. Every bias voltage comes from the candidate's own replica branch fed from IBIAS. The ranges are in sizing/study.toml.

### Sampler

Optuna's TPE sampler (seed 1, 64 random candidates first) proposes candidates in batches of 8 by ask and tell, and the results are told back in candidate order, so the same seed and budget give the same study. The first candidates of A and B are the hand sizings (sizing/hand.toml, written by sizing/hand.py), and those of C and D are start points written by hand from A's sizing (sizing/start.toml). A candidate that a primitive cannot write, or whose bias units draw more than 1.875 mA by their ratios alone, is rejected without a run. The four topologies run side by side, each in its own process, and share 7 ngspice processes.

The architecture asks for batches of 32. One ngspice circuit of 32 candidates took 3 to 5 minutes a corner, against 10 to 25 s for 8, because the solver converges every candidate of the circuit together and the worst one sets the iterations for all.

### One model load per corner

For each batch, one ngspice process a process corner (tt, ss, ff, with the locked corners' resistor and capacitor files through brelay/models.py) loads the models and every candidate of the batch once, as copies of the follower in one netlist, and then takes its commands on standard input:

1. At each of -40, 27 and 125 C, a window sweep: VCM ramps from 0.1 V to 1.1 V in a transient of 1 s with steps of at most 20 ms, with the follower's feedback through a 100 Hz low-pass, so a candidate that would oscillate still settles. Every device's VDS, VDSAT, ID, gm and gds and the supply current are saved along the ramp.
2. Python intersects the windows of the nine points and places VCM for every candidate.
3. At each temperature, the low-pass is shorted and the loop gain is taken at the candidate's VCM by Tian's double injection, two AC runs from 1 Hz to 10 GHz at 20 points a decade, as in the loop bench (R30).

Each process has one thread and its own run folder, and uses ngspice's default sparse solver, with which the recorded run was made (signoff's benches use KLU). A batch whose run fails is run again one candidate at a time, so a candidate that stops the solver leaves the others judged.

### Judgement

Every candidate carries the estimated parasitic set of finding R34 in its netlist: 20 fF on the first-stage output X and on the mirror node M, and 96 fF on OUT (80 fF of wiring and about 16 fF of MiM bottom plate, which sits on OUT). At each of the nine points the study reads:

- DC gain, UGF (first crossing) and phase margin (least over every unity crossing, phase unwrapped as by cph, case S1), from the loop gain at VCM
- supply current with IBIAS, at VCM
- VDS minus VDSAT of every device except MZ and its replica, at VCM and at VCM plus and minus 50 mV (R1, R5, R32)
- the load mirror's current as a fraction of the pair's half current, at the same three inputs (R32)
- the input window, where every margin is at least 50 mV and the mirror carries at least a quarter of the half current (R15, R32)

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

Noise and PSRR at 1 MHz are not judged for every candidate. Each costs one more operating point of the whole batch circuit at every temperature, about a third of a batch's time, and both rows are recorded only. They are run on the best candidate of each topology through the noise and PSRR benches (table below).

## Recorded run

The run is `make size` on 2026-12-20 on this machine (8 cores, 7 ngspice processes side by side), from the committed sizing/study.toml: seed 1, batches of 8, 1,200 candidates a topology, 4,800 in all, in 79 min 52 s. The target is at least 4,000 a topology, about 4.5 hours on 8 cores at the measured rate, and the row release:sizing:optimiser stays on signoff/pending. `python -m brelay.sizing.report` prints the tables below from the run's records in build/sizing. Every candidate was judged (no ngspice failure), and none was feasible.

| Topology | Best candidate | Objective | VCM (V) | Window | Offset estimate (mV) | Area estimate (um2) | Bleed units |
|---|---|---|---|---|---|---|---|
| A | 0, the hand sizing | -0.510 | 0.725 | empty | 3.26 | 3,553 | 0 |
| B | 222 | -0.247 | 0.795 | empty | 2.38 | 7,480 | 1 |
| C | 65 | -0.584 | 0.26 | empty | 2.81 | 12,718 | 4 |
| D | 1140 | -0.303 | 0.545 | empty | 2.13 | 17,963 | 9 |

The window is empty for every best candidate, so VCM sits where the least saturation and mirror slack over the nine points is largest. Saturation (mV) in the tables is the least VDS minus VDSAT over every device but MZ and its replica at VCM and VCM plus and minus 50 mV, and the binding device is the one with the least margin at VCM. Mirror is the load mirror's current over the pair's half current, the least over the three inputs. Each table includes the parasitic set.

### A: indirect compensation

The sampler never beat the hand sizing, candidate 0. Its binding device is the VBN diode, a native whose VDSAT exceeds its VGS at every point (finding R27's triode diode), so its margin is negative whatever the sizing, and the gain at ff, 125 C is finding R12.

| Point | DC gain (dB) | UGF (MHz) | PM (deg) | Idd (mA) | Saturation (mV) | Mirror / half tail | Binding device |
|---|---|---|---|---|---|---|---|
| tt -40 C | 67.02 | 243.3 | 73.8 | 1.036 | -33 | 1.00 | vbn.XM1 |
| tt 27 C | 64.40 | 219.2 | 65.3 | 1.086 | -98 | 1.00 | vbn.XM1 |
| tt 125 C | 52.61 | 151.1 | 50.3 | 1.148 | -185 | 0.99 | vbn.XM1 |
| ss -40 C | 67.84 | 194.3 | 26.9 | 0.964 | -74 | 1.00 | bias.XMOUT3_1 |
| ss 27 C | 66.47 | 182.7 | 36.6 | 1.028 | -65 | 1.00 | vbn.XM1 |
| ss 125 C | 59.52 | 150.9 | 68.8 | 1.092 | -157 | 0.99 | vbn.XM1 |
| ff -40 C | 65.71 | 287.7 | 56.4 | 1.100 | -64 | 1.00 | vbn.XM1 |
| ff 27 C | 60.24 | 241.0 | 46.6 | 1.143 | -127 | 0.99 | vbn.XM1 |
| ff 125 C | 45.32 | 126.4 | 40.1 | 1.216 | -217 | 1.01 | load.XMOUT1_1 |

| Candidates | Best | Objective | Largest constraint excess |
|---|---|---|---|
| 100 | 0 | -0.510 | +5.698 |
| 200 | 0 | -0.510 | +5.698 |
| 400 | 0 | -0.510 | +5.698 |
| 800 | 0 | -0.510 | +5.698 |
| 1200 | 0 | -0.510 | +5.698 |

### B: direct compensation with tracking nulling

CC is 1 by 5 units of 8 by 8 um, with one bleed unit a side. The gain at ff, 125 C and the margin at ff, 27 C bind, and the supply current at ff, 125 C is 1.532 mA.

| Point | DC gain (dB) | UGF (MHz) | PM (deg) | Idd (mA) | Saturation (mV) | Mirror / half tail | Binding device |
|---|---|---|---|---|---|---|---|
| tt -40 C | 61.42 | 315.7 | 48.9 | 1.214 | 22 | 0.82 | bias.XMOUT3_1 |
| tt 27 C | 59.41 | 265.1 | 46.5 | 1.283 | 7 | 0.83 | vbn.XM1 |
| tt 125 C | 52.01 | 190.8 | 49.9 | 1.388 | -85 | 0.82 | svz.XM1 |
| ss -40 C | 60.89 | 294.3 | 54.7 | 1.119 | -45 | 0.83 | bias.XMOUT3_1 |
| ss 27 C | 59.18 | 289.1 | 47.0 | 1.198 | -51 | 0.83 | mc1.XM1 |
| ss 125 C | 55.09 | 225.6 | 48.1 | 1.289 | -69 | 0.83 | mc1.XM1 |
| ff -40 C | 60.11 | 301.7 | 43.3 | 1.312 | 36 | 0.82 | load.XMCIN_1 |
| ff 27 C | 56.95 | 244.9 | 42.2 | 1.383 | -19 | 0.82 | vbn.XM1 |
| ff 125 C | 45.19 | 156.6 | 49.9 | 1.532 | -149 | 0.79 | svz.XM1 |

| Candidates | Best | Objective | Largest constraint excess |
|---|---|---|---|
| 100 | 81 | -0.508 | +4.841 |
| 200 | 178 | -0.272 | +4.357 |
| 400 | 222 | -0.247 | +4.714 |
| 800 | 222 | -0.247 | +4.714 |
| 1200 | 222 | -0.247 | +4.714 |

### C: flipped

The tail is units of the PMOS source from VBP, and at the low VCM that the window search picks the tail is in triode at every point. The pair's VSG spreads too far for a common window (finding R15), and the remedy of R13, a well biased from a replica, is not built (release:sizing:variants).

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

### D: native pair

Nine bleed units a side take 90 uA of the 145 uA of each half by their ratios, and the load mirror carries 15 to 27 percent of the half current over the nine points, under its floor at ff, 125 C. The gain stays at 42 to 47 dB at every point, so the first stage gets far less from its cascodes than finding R23 asks.

| Point | DC gain (dB) | UGF (MHz) | PM (deg) | Idd (mA) | Saturation (mV) | Mirror / half tail | Binding device |
|---|---|---|---|---|---|---|---|
| tt -40 C | 46.34 | 286.4 | 44.8 | 1.074 | -9 | 0.24 | pair.XM1_1 |
| tt 27 C | 46.69 | 228.7 | 49.9 | 1.123 | -1 | 0.24 | pair.XM1_1 |
| tt 125 C | 46.08 | 184.5 | 55.4 | 1.214 | -25 | 0.22 | vbn.XM1 |
| ss -40 C | 41.80 | 277.9 | 46.6 | 1.012 | -40 | 0.27 | pair.XM1_1 |
| ss 27 C | 44.73 | 235.3 | 46.6 | 1.056 | -36 | 0.26 | mc1.XM1 |
| ss 125 C | 46.37 | 200.4 | 47.3 | 1.123 | -28 | 0.26 | vbn.XM1 |
| ff -40 C | 47.09 | 267.0 | 49.5 | 1.152 | 9 | 0.22 | pair.XM1_1 |
| ff 27 C | 46.53 | 206.5 | 55.4 | 1.210 | 21 | 0.21 | pair.XM1_1 |
| ff 125 C | 43.58 | 151.6 | 68.1 | 1.374 | -44 | 0.15 | svz.XM1 |

| Candidates | Best | Objective | Largest constraint excess |
|---|---|---|---|
| 100 | 84 | -0.433 | +3.736 |
| 200 | 119 | -0.316 | +3.653 |
| 400 | 119 | -0.316 | +3.653 |
| 800 | 119 | -0.316 | +3.653 |
| 1200 | 1140 | -0.303 | +2.762 |

## Chosen and runner-up on the schematic

These are signoff's own runs of every bench on the schematic with no parasitic set, at the variant's VCM from the parameter file: `signoff run signoff/miller_opamp.toml` for B and `-D variant=d` for D, both on 2026-12-20 from this commit's sources, read from spec/values.csv. The offset column is the sigma of 40 samples at each of the six offset points. RZ gm6 is the nulling post script's figure.

### B, VCM 0.795 V

| Point | Gain (dB) | UGF (MHz) | PM (deg) | Idd (mA) | Offset (mV) | Noise (nV/rtHz) | PSRR (dB) | Slew (V/us) | Settling (ns) | Static error (mV) | RZ gm6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 61.42 | 327.1 | 50.5 | 1.214 | 1.96 | 5.80 | 51.1 | 86.8 | 5.4 | 0.77 | 7.21 |
| tt 27 C | 59.41 | 275.2 | 47.9 | 1.283 |  | 7.18 | 49.6 | 83.2 | 7.6 | 1.21 | 7.99 |
| tt 125 C | 52.01 | 196.6 | 51.2 | 1.388 | 1.77 | 9.31 | 47.5 | 67.0 | 6.8 | 3.64 | 9.13 |
| ss -40 C | 60.89 | 303.7 | 56.6 | 1.119 | 2.01 | 5.88 | 49.1 | 79.5 | 5.4 | 0.80 | 6.50 |
| ss 27 C | 59.18 | 302.8 | 47.7 | 1.198 |  | 7.29 | 47.0 | 81.7 | 9.2 | 1.19 | 8.75 |
| ss 125 C | 55.09 | 234.9 | 48.8 | 1.289 | 1.93 | 9.47 | 44.8 | 71.1 | 9.4 | 2.33 | 10.03 |
| ff -40 C | 60.11 | 311.5 | 45.0 | 1.312 | 1.91 | 5.72 | 52.3 | 89.2 | 5.1 | 0.94 | 6.50 |
| ff 27 C | 56.95 | 252.6 | 43.7 | 1.383 |  | 7.08 | 50.8 | 81.9 | 6.3 | 1.71 | 7.13 |
| ff 125 C | 45.19 | 160.1 | 51.1 | 1.532 | 1.59 | 9.57 | 47.4 | 59.3 | 7.3 | 6.78 | 8.25 |

The supply row fails at ff, 125 C, the gain row at six points, the UGF row at two and the phase margin row at eight. The offset and both stretch rows hold. Without the parasitic set the worst UGF is 3.5 MHz and the worst phase margin 1.5 degrees higher than the study read, and the worst gain is the same.

The loop of B at VCM minus and plus 50 mV, from `python -m brelay.bench benches/loop.sp` with VCM moved, on the same day:

| Point | Gain (dB), -50 mV | UGF (MHz), -50 mV | PM (deg), -50 mV | Gain (dB), +50 mV | UGF (MHz), +50 mV | PM (deg), +50 mV |
|---|---|---|---|---|---|---|
| tt -40 C | 62.11 | 324.5 | 49.8 | 60.09 | 324.1 | 51.1 |
| tt 27 C | 60.19 | 275.9 | 46.7 | 57.73 | 270.0 | 49.0 |
| tt 125 C | 53.09 | 199.7 | 49.8 | 49.91 | 189.6 | 52.8 |
| ss -40 C | 62.98 | 297.2 | 56.2 | 56.49 | 298.2 | 57.2 |
| ss 27 C | 61.42 | 304.8 | 45.8 | 55.47 | 291.7 | 50.3 |
| ss 125 C | 57.25 | 240.1 | 46.1 | 52.08 | 223.1 | 52.3 |
| ff -40 C | 60.73 | 310.3 | 44.3 | 59.16 | 309.8 | 45.4 |
| ff 27 C | 57.65 | 253.2 | 42.9 | 55.80 | 249.0 | 44.5 |
| ff 125 C | 46.15 | 162.5 | 50.2 | 43.61 | 154.8 | 52.1 |

### D, VCM 0.545 V

| Point | Gain (dB) | UGF (MHz) | PM (deg) | Idd (mA) | Offset (mV) | Noise (nV/rtHz) | PSRR (dB) | Slew (V/us) | Settling (ns) | Static error (mV) | RZ gm6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 46.34 | 296.6 | 45.1 | 1.074 | 2.59 | 7.08 | 38.5 | 70.4 | 10.8 | 7.14 | 8.59 |
| tt 27 C | 46.69 | 236.5 | 50.4 | 1.123 |  | 8.57 | 42.6 | 67.8 | 11.1 | 7.91 | 8.35 |
| tt 125 C | 46.08 | 190.2 | 56.1 | 1.214 | 2.71 | 11.80 | 43.3 | 62.6 | 9.7 | 11.51 | 8.75 |
| ss -40 C | 41.80 | 287.6 | 46.8 | 1.011 | 2.86 | 8.36 | 23.9 | 63.4 | 14.1 | 13.04 | 8.94 |
| ss 27 C | 44.73 | 243.9 | 46.7 | 1.056 |  | 9.02 | 31.1 | 63.5 | 13.2 | 9.73 | 8.70 |
| ss 125 C | 46.37 | 207.0 | 47.6 | 1.122 | 2.65 | 11.03 | 38.6 | 62.1 | 13.5 | 9.51 | 8.98 |
| ff -40 C | 47.09 | 276.1 | 50.2 | 1.152 | 2.53 | 7.00 | 46.1 | 74.0 | 7.9 | 6.85 | 8.08 |
| ff 27 C | 46.53 | 212.4 | 56.4 | 1.210 |  | 8.85 | 46.2 | 68.8 | 8.1 | 9.03 | 7.91 |
| ff 125 C | 43.58 | 154.7 | 69.4 | 1.374 | 3.30 | 16.84 | 40.4 | 58.3 | 8.4 | 21.05 | 8.49 |

The gain row fails at all nine points, the UGF row at two, the phase margin row at six and the offset row at ff, 125 C, with 3.30 mV. The study's estimate for this candidate was 2.13 mV. Its mirror carries 15 to 27 percent of the half current, so the bleed sources and the mirror's own mismatch move the output more than the gm-weighted sum counts, as finding R33 warned. Noise (16.84 nV/rtHz at ff, 125 C) and PSRR (23.9 dB at ss, -40 C) miss their stretch rows.

### Noise and PSRR of the other two

From the noise and PSRR benches at the nine points through brelay.bench, 2026-12-20. A: worst noise 10.09 nV/rtHz, worst PSRR 58.3 dB. C: worst noise 25.68 nV/rtHz at ff, 125 C, over its stretch limit, and worst PSRR 31.9 dB.

## Rows out of reach

No candidate of 4,800 holds the study's constraints, and the best of every topology misses the gain, UGF and phase margin rows on the schematic. The four topologies are the recorded attempts that change the design, with the first hand sizing before them:

| Attempt | Change | Worst gain (dB) | Worst UGF (MHz) | Worst PM (deg) | Binding |
|---|---|---|---|---|---|
| hand B (VCM 0.9 V, no parasitic set) | direct compensation with tracking nulling, hand densities | 38.86 | 143.9 | 46.8 | gain at ff, 125 C |
| study A | indirect compensation | 45.32 | 126.4 | 26.9 | margin at ss, -40 C |
| study B | direct compensation, bleeding and bias searched | 45.19 | 156.6 | 42.2 | gain at ff, 125 C |
| study C | flipped, PMOS pair | 39.47 | 83.2 | 31.8 | UGF at ss, -40 C |
| study D | native pair, plain load and sink, 9 bleed units | 41.80 | 151.6 | 44.8 | gain at ss, -40 C |

The study's figures include the parasitic set. The gain row fails for the same reason in every topology that has headroom for a cascoded first stage at one end of the corners: the first-stage output sits at VDD minus VSG6, and VSG6 moves by about 0.47 V over the nine points, so at ff, 125 C the load's output side (A, B) or the bleed sources (D) lose their saturation, and at ss, -40 C the pair's cascode does (finding R12). Every best candidate has an empty window, with a least VDS minus VDSAT of -44 mV (D) to -317 mV (C) at its worst point. The UGF and phase margin rows then trade against each other across a spread of about 1.8 in gm1 over CC between ss, 125 C and ff, -40 C (finding R2). B reaches 301.7 MHz at ff, -40 C with 43.3 degrees, and 156.6 MHz at ff, 125 C. Raising the UGF at ff, 125 C costs margin at ff, -40 C.

The study's search is weak for its dimensions. The sampler did not beat the hand sizing of A in 1,200 candidates, and the best of B was found at candidate 222 and not improved on in the next 978. A budget of 4,000 a topology and a parametrisation by current density rather than width would search better. The rows stay on signoff/pending with the figures above, and no limit is eased.

## Throughput

`python -m brelay.sizing.throughput --variant a` runs the same 64 candidates (the first that the study's sampler proposes for A with seed 1) at the nine points both ways, one ngspice process at a time, and counts core-seconds of ngspice and Python together. Batched, each batch of 8 is one process a corner, as in the study. Naive, each candidate and point is a process of its own that loads the models and runs the same sweep and loop.

| Way | Core-seconds | Candidate-points per core-second |
|---|---|---|
| batched, 8 a circuit | 536.5 | 1.074 |
| naive, one process a candidate and point | 500.6 | 1.151 |

Batching is 0.93 times as fast as the naive runs, so it saves nothing at this batch size. The models load in about 0.4 s, while the joint convergence of eight candidates in one circuit costs more than the seven loads it saves. The naive runs also took each candidate's VCM from the batched run, so each point needed one process. A naive flow on its own needs a second process a point for the loop, once all nine windows are known, and would then cost about 230 core-seconds more (576 loads of 0.4 s). The run was made on 2026-12-20 on this machine, with the study running beside it on the other cores.

## Checks

| Test | What it shows |
|---|---|
| tests/test_sizing_second.py | the study's loop figures and supply current at tt, 27 C against `signoff sim` of the loop and supply benches on the same sizing, within 0.5 dB, 2 percent, 1 degree and 1 percent, and its saturation margin and mirror current against an operating point of the plain netlist, within 5 mV and 1 percent |
| tests/test_sizing_findings.py | the review's cases R1, R15, R22, R24 to R27, R32, R33 and R36 through the study's measurements; the native Monte Carlo of R27 reads 3.28 mV against 2.74 mV estimated and is a listed miss |
| tests/test_sizing_study.py | the same seed and a budget of two batches give the same result.toml twice |

## Start points

sizing/hand.py sizes A and B from a current and a chosen current density for every device, from device figures simulated at tt, 27 C, and writes sizing/hand.toml (`make hand-sizing`). They were the first schematic sizing, and the study starts A and B from them. sizing/start.toml holds start points for C and D, written by hand from A's sizing with the pair, its cascodes and their replica swapped for each topology's own.
