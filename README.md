# Brelay

Brelay is a Python library of SKY130 layout primitives and the two-stage Miller op-amp that is built from them. The op-amp drives the IF output of an FMCW receive chain at 1.2 V. Every primitive is a klayout.db generator that returns its cell together with a netlist written by separate code from the same parameters, so LVS shows that the two agree.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every GDS, netlist and view into build/ and runs `signoff run signoff/miller_opamp.toml` |
| `make test` | runs the unit tests and the layout checks, then `signoff run signoff/miller_opamp.toml` whole, and prints signoff/pending |

`make opamp` (brelay/opamp/schematic.py) writes the op-amp's netlists and bench parameter files alone, `make tables WORKERS=4` writes the gm/ID tables of the three devices at the nine points into build/tables (about 1 GB, never committed), from which the hand model of brelay/sizing/model.py reads, `make size WORKERS=8` reruns the recorded sizing study from sizing/study.toml on 8 cores and rewrites sizing/result.toml (WORKERS is the number of ngspice processes side by side, 2 by default; the recorded run's time is in doc/sizing.md), `make hand-sizing` reruns sizing/hand.py, which rewrites the study's start points in sizing/hand.toml, and `make overload` runs the overload-recovery deck on the chosen variant at tt and 27 C.

`.ci/run` installs what these need into a venv inside the clone and calls `make test`.

## Tools

The project needs ngspice, Magic, Netgen, KLayout and the SKY130A PDK under `$PDK_ROOT`, Python 3.11 with the klayout module, NumPy, Optuna and SciPy (from the package registry, through pyproject.toml), and the sign-off command `signoff`. pygmid was tried for the table lookup and is not used: it reads a table of one width, interpolates on every combination of its inputs and extrapolates past the sweep, and its own sweep drives Spectre only. brelay/sizing/tables.py sweeps with ngspice and the kit's combined models, keeps the model bins apart, looks up each device at its own L, finger width and bias, and raises outside the table. Every simulation of ours loads the kit's combined models (libs.tech/combined) file by file, as signoff's own run decks do, through brelay/sim/models.py, which takes a corner of the locked limits and swaps in its resistor and capacitor corner. The older libs.tech/ngspice library is not used, because it holds the native device in nine discrete bins only, so mosfet_nat cannot be simulated with it (design review table, finding R14). The specification's limits are a locked copy in signoff/miller_opamp.limits.toml, and signoff/miller_opamp.toml configures the run. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, a row for each figure, cell, bench, view or fault that is not met or not built yet. No release is cut while that list holds a row.

## Primitives

| Primitive | Module | Draws |
|---|---|---|
| mosfet | brelay/primitives/mosfet.py | one nfet_01v8_lvt, pfet_01v8_lvt or nfet_03v3_nvt with its fingers on shared diffusion, source and drain straps on li and met1, a poly gate strap, and its own guard ring |
| guard_ring | brelay/primitives/guard_ring.py | a closed p tap ring (substrate) or n tap ring (in an n-well) around an inner box, contacted on li and met1 along all four sides and labelled with its net |
| diff_pair | brelay/primitives/diff_pair.py | the op-amp's input pair of nfet_01v8_lvt or nfet_03v3_nvt as a two-row common centroid with dummies, mirror-image wiring and its own p tap ring |
| cascode_mirror | brelay/primitives/cascode_mirror.py | a low-voltage cascode mirror of nfet_01v8_lvt or pfet_01v8_lvt with one or more outputs, each cascoded or plain, its main devices interdigitated as a common centroid, and its own guard ring |
| mim_array | brelay/primitives/mim_array.py | rows and columns of cap_mim_m3_1 units on one met3 bottom plate, top plates joined on met4, with an optional ring of dummies |

mosfet, diff_pair and cascode_mirror draw their fingers from one finger row, brelay/primitives/row.py. Layers, rules, device markers and model bins are kept in brelay/tech.py. A parameter outside the kit's model bins, or an lvt length under the project's floor of 0.35 um, raises an error that names the parameter, its value and the allowed range, a size that is not a finite number raises one that names the parameter, and no file is written.

| Model | W per finger | L |
|---|---|---|
| nfet_01v8_lvt | 0.42 to 1010 um | 0.35 to 20.2 um |
| pfet_01v8_lvt | 0.42 to 1010 um | 0.35 to 20.2 um |
| nfet_03v3_nvt | 0.42 to 101 um | 0.5 to 0.905 um |

Every netlist has one line a finger, so that each finger draws its own mismatch sample. Every finger line carries ad, as, pd and ps, the drain and source area and perimeter of one finger taken from the drawn columns of its row, because the kit's subcircuits default them to zero (design review, finding R46). The perimeter includes the gate edge, as the kit's models (permod = 1) and Magic's extraction count it. A shared column is split between its two fingers and each finger takes its device's mean, so parallel fingers still merge. doc/primitives.md describes the finger row and the check of its junctions against the GDS, the cascode mirror with its plain outputs, the native pair, the cells of variants B and D, and the MiM array, with the mirror's characterisation (`make characterise`) and the array's capacitance at each corner. `make xor BASE=REV` compares every cell with the same cell built from revision REV, layer by layer.

### Differential pair

M1 and M2 are drawn in two rows, ABBA over BAAB, so the centroids of the two devices coincide in both axes. Neighbouring gates that share a drain column always belong to the same device, and every source column is shared. Each row ends in a dummy finger at both ends, on a diffusion of its own, with gate, source and drain tied on li to the p tap ring (B), so no dummy sits between an active terminal and VSS. The lower row and its wiring are the mirror image of the upper row about the centre line, with M1 and M2 swapped. The source columns run through the centre and are joined there by one met1 strap. Each row has a met2 bus for each drain and each gate, and every bus spans the full width, so D1 and D2, and G1 and G2, carry the same length of wire and the same number of vias. Short met1 ties at the two ends join the buses of the two rows, D1 and G1 on the left and D2 and G2 on the right.

| Port | Layer | Description |
|---|---|---|
| D1, D2 | met2 | drains of M1 and M2 |
| G1, G2 | met2 | gates of M1 and M2, the pair's inputs |
| S | met1 | common source |
| B | met1 | p tap ring, bulk and dummies |

The parameters are w per finger, l, fingers per device (even, 2 to 32) and the model, nfet_01v8_lvt or nfet_03v3_nvt. The native pair carries its HVI, LVTN, LVID and HVNTM markers and the thick-oxide spacing (doc/primitives.md). A pfet_01v8_lvt pair is written in the netlist only, and diff_pair raises an error if one is to be drawn. The netlist lists every finger of M1 and M2 on its own line, then the four dummies with every terminal on B.

brelay/sim/offset.py estimates the pair's input offset sigma as sqrt(2) Avt / sqrt(W L), with W the total width of one device and Avt read from the kit's models_global.spice for the device's own model (5.456 mV um for nfet_01v8_lvt, 10.89 mV um for pfet_01v8_lvt). At the size of the diff_pair cell the estimate is 2.440 mV. A Monte Carlo of 40 copies of the pair in one ngspice run at tt and 27 C (seed 11, each copy balanced by a high-gain loop to equal drain currents) gives 2.227 mV, from tests/test_offset.py on 2026-12-19.

## Op-amp

brelay/opamp/schematic.py writes the subcircuit miller_opamp from sizing/result.toml for every topology the sizing holds (A, B, C and D), into build/netlist/miller_opamp_VARIANT.spice, with the variant's bench parameters in params_VARIANT.spice. The op-amp is one subcircuit call a primitive instance, and each called subcircuit is written by that primitive's own netlist function, so only the kit's devices appear. The same writer writes every candidate of the sizing study, with parallel fingers merged as mult equal to m and the study's parasitic set added. The layout has not been drawn yet, so signoff holds the rows to the schematic of the variant named in signoff/miller_opamp.toml, the chosen B (`-D variant=a` runs another). doc/sizing.md gives the study, the topologies and their figures at the nine corner points. brelay/sizing/model.py is a hand model of every topology on the gm/ID tables, vectorised over candidates, and brelay/sizing/electrical.py maps a candidate in electrical variables (each device's L and current density, branch currents in reference units, CC and RZ gm6) to a sizing the primitives can draw. doc/sizing.md gives the model's errors against ngspice.

| Port | Direction | Description |
|---|---|---|
| INP | input | non-inverting input |
| INN | input | inverting input |
| OUT | output | output, 1 pF load |
| IBIAS | input | 10 uA reference current, sunk by the input diode of the bias mirror |
| VDD | supply | 1.2 V |
| VSS | supply | ground and substrate |

| Instance | Primitive | Role |
|---|---|---|
| pair | diff_pair | M1 (INP) and M2 (INN); nfet_01v8_lvt in A and B, pfet_01v8_lvt in its own well in C, nfet_03v3_nvt in D |
| mc1, mc2 | mosfet | cascodes on the pair's drains |
| load, or m3 and m4 | cascode_mirror 1:1, or two mosfets | first-stage load, cascoded or plain; its output X is the first-stage output |
| bleed1, bleed2 | mosfet | bias units that take part of each half's current from the load |
| m6 | mosfet | second stage |
| cc | mim_array | Miller capacitor, from OUT to mc1's source (indirect) or to MZ (nulling) |
| bias | cascode_mirror, nfet_01v8_lvt, plain outputs | reference diode on IBIAS and its unit outputs: the tail, the PMOS reference and the replica feeds |
| sink | cascode_mirror | M7 with its own diode, fed from reference units, its output cascoded or plain |
| pref, svcn, svbn, sns, tail, vcs | mosfet | reference diode VBP and its unit sources (the tail in C) |
| vcn | mosfet, nfet_01v8_lvt | diode that sets VCN, the NMOS mirrors' cascode gates |
| vbn | mosfet | diode from the tail node that sets VBN, the pair cascodes' gates |
| m6r, vcp | mosfet | replica of M6 and the diode below it that set VCP, the load's cascode gates |
| mz, mzr, svz | mosfet | MZ in triode, its gate VZ from a native diode on the M6 replica (nulling_replica), or at VDD (nulling_vdd) |
| vw, svw | mosfet | in C with `well_kind = "replica"`, a PMOS diode from VDD that sets VW, the pair's well, and the NMOS bias units that feed it (design review, finding R13); otherwise the well is on TAIL |

Every cascode gate comes from a diode-connected replica fed from IBIAS, never from a fixed voltage. VBN sits a diode's VGS above the tail node, so the pair's drains follow its common source. VCP hangs from the replica of M6, so the load's cascode follows the first-stage output over the corners. The tail and the reference branches are plain mirror outputs, so the bias starts from IBIAS alone before any cascode gate is up. The primitives draw every part of variants A, B and D, plain outputs and the native pair included (tests/test_variants.py). C's PMOS pair in its own well is written in the netlist only (design review, finding R17).

### Benches

Each bench is a plain ngspice deck with a unity-gain follower, INP held at `{vcm}`, IBIAS fed with 10 uA from VDD and the load `{cload}` on OUT. signoff supplies the models, temperature, `{vdd}` and `{cload}`, and `{vcm}` comes from build/netlist/params_VARIANT.spice, which `make opamp` writes from the variant's VCM in sizing/result.toml and which signoff includes through `[spice] include` (design review, finding R16). Its `[spice]` options select KLU, which has no noise analysis, so the noise deck switches back to the sparse solver.

| Deck | Setup | Prints |
|---|---|---|
| benches/loop.sp | Tian probe in the feedback wire, one AC run with voltage and one with current injection, 1 Hz to 10 GHz | dc_gain_db, ugf_mhz (first unity crossing), phase_margin_deg (least margin over every unity crossing, phase by cph) |
| benches/supply.sp | operating point, nominal devices | idd_ma, IBIAS included |
| benches/offset.sp | operating point, one mismatch sample a run | offset_mv |
| benches/psrr.sp | AC of 1 V on VDD at 1 MHz | psrr_db |
| benches/noise.sp | noise at the output referred to INP, 1 MHz | noise_nv_rthz |
| benches/step.sp | VDD and IBIAS ramped from zero in 1 us, INP stepped from VCM - 50 mV to VCM + 50 mV at 1.8 us and back at 2.4 us | slew_v_per_us, settling_ns (to 1 mV of the settled output), startup_us, static_error_mv |

The loop deck ends with an operating point and the device table of `show m : gm gds`, from which brelay/sim/nulling.py, run by signoff after each loop run, prints rz_gm6 for a netlist with MZ: the summed gm of M6 over the summed channel conductance of MZ. It prints nothing for a netlist without MZ, and fails if the netlist holds MZ and the table lacks any of its fingers. Names are read as the schematic gives them, so the figure is not printed on an extracted netlist yet. Five rows of our own in signoff/miller_opamp.toml (slew, settling, startup, static_error, nulling_tracking) carry no limit and gate nothing; they make signoff run the step bench and record these figures at every point. benches/characterisation/overload.sp takes INP to 0.3 V and to VDD and back, and prints the recovery time to 1 mV. It gates nothing.

brelay/sim/bench.py builds a run deck from a committed bench the way signoff's run decks are built (title, models, parameters, netlist, then the deck), for the tests and `make overload`. The tests around the benches are these:

| Test | What it shows |
|---|---|
| tests/test_loop_bench.py | the committed loop deck on linear stand-ins: two-pole models within 2 percent and 1 degree of the hand figures, a three-pole model at -30.9 degrees, margins of 54.5 and 55.5 degrees on either side of the row, the filed example of case S1 (three crossings, least margin -26.6 degrees), and no figure when the loop never reaches unity |
| tests/test_opamp_figures.py | idd_ma at tt and 27 C against the sum of IBIAS and every primitive's VDD current, within 0.2 percent; noise_nv_rthz against the thermal floor of pair and load from gm1 and the load's gm, 1.0 to 1.8 times it (D, with its bleed sources, read 1.81 times while it was the chosen variant), and against the floor with the bleed sources' gm added, 1.0 to 1.8 times it; rz_gm6 against gm6 and the conductance of MZ from runs of the two devices alone at the op-amp's operating point, within 5 percent |
| tests/test_nulling.py | the post script's table reading, with unequal values in both orders, and a garbled value, a missing row, table or log and a finger count that differs from the netlist, each of which fails |
| tests/test_bench.py | the run deck on a resistive stand-in, and a missing deck or netlist, a garbled deck and a deck that prints nothing, each of which fails |
| tests/test_sizing_measure.py | the study's loop figures against a two-pole loop solved by hand, the least margin over three crossings in both orders, the window's edges and the widest window in both orders, supply current at 1.501 and 1.499 mA, saturation at 49 and 51 mV, a window 1 mV either side of its bound, the worst of nine points in both orders, and a point with no unity crossing or 17.6 degrees, which is infeasible; the input noise and PSRR at 1 MHz against a two-pole loop solved by hand, their worst points in both orders, a noise or PSRR figure that is not finite, which leaves its point unjudged, and a missing noise run, which is infeasible |
| tests/test_sizing_batch.py | a missing, garbled or truncated rawfile, an ngspice error and a killed ngspice, each of which fails; a batch of four against each candidate alone, within 5 mV of saturation margin; a candidate that stops its batch, which leaves the other judged at the nine points; the noise analysis split by candidate on a made-up table and, in ngspice, for a pair of candidates against each alone within 0.1 percent, a noise part that is not finite, which reads garbled for its candidate only, a candidate whose output carries no noise, which reads garbled, and a missing total, a device whose parts miss its total, a sum that misses ngspice's own and a candidate with no noise part, each of which fails |
| tests/test_sizing_study.py | a bad or missing study file, the ranking of candidates in both orders, the supply screen, the vectorised normal CDF in the sampler against Optuna's own, and the same seed and budget (two batches of two a topology) giving the same result.toml twice |
| tests/test_sizing_second.py | the study's DC gain, UGF and phase margin within 0.5 dB, 2 percent and 1 degree of `signoff sim` of the loop bench at tt, 27 C, its supply current within 1 percent of the supply bench, its input noise and PSRR within 2 percent and 0.2 dB of the noise and PSRR benches, D's input noise within 2 percent of the noise bench (a listed miss), and its saturation margin and mirror current against an operating point of the plain netlist |
| tests/test_sizing_findings.py | the review's failing cases through the study's measurements: R1, R13 (C's well from its replica narrows the spread of the pair's threshold and VSG between ss, -40 C and ff, 125 C), R15, R22, R24, R25, R26, R27, R32, R33 and R36 (of R27's two native Monte Carlo cases, the current's sigma over gm is a listed miss) |
| tests/test_sizing_area.py | the area estimate within 10 percent of eight drawn cells |
| tests/test_diffusion.py | the diffusion function against the drain and source diffusion of the drawn mosfet cell of each model, at an even and an odd finger count, within 5 percent; ad, as, pd and ps on every finger line; one finger's drain junction in ngspice against the kit's cj and cjsw by hand, within 10 percent; a garbled width or finger count, which fails |
| tests/test_sizing_tables.py | the lookup against ngspice at a point off the grid, at a finger width in every width bin, at ss, 125 C and ff, -40 C: id, gm, gds, cgg, vdsat and the drain and bulk rows of the capacitance matrix within 3 percent, cgg and cdg within 5 percent of the gate's and the drain's AC current; the junction against a drawn device within 5 percent; a missing, truncated, garbled or old table, an ngspice error or a value that is not finite in the sweep, and a lookup just past each limit, each of which fails naming the file or value |
| tests/test_sizing_model.py | the hand model's loop against a two-pole chain solved by hand, within 1 percent and 0.5 degree; the capacitance matrix's charge conservation; the worst of nine points in both orders; a device 1 mV under its margin, an empty window and a point without a unity crossing, each infeasible; its circuit against the netlist writer's devices for every topology; the recorded B at tt, 27 C against `signoff sim` of the loop and supply benches, within 3 dB, 20 percent, 8 degrees and 5 percent |
| tests/test_sizing_electrical.py | an electrical candidate whose density needs a finger under the part's least width, one past the finger rules, one whose load is left without current and one with L outside the search, each rejected with the reason; a drawn candidate whose devices give back the model's current densities within 5 percent in an ngspice operating point at tt, 27 C; RZ gm6 of the drawn nulling device within 10 percent |
| tests/test_opamp.py | for every topology: ports, kit devices only, a diode behind every cascode gate, the compensation node, bias units as separate instances, plain tail, a PMOS pair in its own well on TAIL or on VW from its diode, a well choice on an NMOS pair or an unknown one, which fails, loading in ngspice, and a missing, garbled or out-of-bin sizing file, which writes nothing |

## Layout checks

`make check-layout` rebuilds the cells and runs both checks below. `make check-rings` and `make check-dummies` run one of them on what is already built.

brelay/checks/guard_ring.py runs on every built GDS except the MiM arrays, which hold no transistor. Each device must lie inside a closed tap ring of the right type (p tap outside n-well for NMOS, n tap in n-well for PMOS) that is drawn in the device's own cell or in a ring-only subcell of it, contacted all round. Along each of the ring's four sides, corners included, no stretch of tap may be longer than `RING_CONTACT_GAP_MAX` (brelay/tech.py) without a licon to li, and the same holds for mcon to met1. A ring drawn by an enclosing cell does not count. The check prints one line per finding, or the largest contact gap when the layout passes, and exits non-zero on a finding, a missing or unreadable file, a missing or ambiguous top cell, or a layout without a device.

brelay/checks/dummies.py runs on every GDS that holds a diff_pair (the cells diff_pair, diff_pair_small, diff_pair_nat and diff_pair_nat_small). A cell counts as a diff_pair when its name is diff_pair or begins with diff_pair_, and every placement of it under the top cell is checked in its own frame. The check groups the pair's diffusion into rows by their vertical span and orders the gates of a row by x. The first and the last gate of every row must be tied to neither input, that is, to no net that carries the pair's own G1 or G2 label, tracing connectivity from diffusion and poly up to met4 over the whole flattened top cell. It works from the drawn shapes and labels only. It exits non-zero on a finding, a missing or unreadable file, a layout without a diff_pair, or a diff_pair whose G1 or G2 label sits on no conductor.

## Faults

Each fault is a patch that signoff applies to a copy of the project before it rebuilds and runs the command. Its first lines say that it is a deliberate test bug.

| Fault | Patch | Caught by |
|---|---|---|
| guard_ring_removed | diff_pair draws no guard ring | `make check-rings` |
| mosfet_ring_removed | mosfet draws no guard ring | `make check-rings` |
| dummies_deleted | diff_pair draws no dummy fingers | `make check-dummies` |

LVS cannot catch dummies_deleted, because netgen drops devices whose terminals are all on one net.

## Signed-off cells

| Cell | Device | Area (um2) | Wiring (fF) | Wire resistors |
|---|---|---|---|---|
| mosfet_nlvt | nfet_01v8_lvt, 4 fingers of W 4 um, L 0.5 um | 37.69 | 5.26 | 33 |
| mosfet_plvt | pfet_01v8_lvt, 6 fingers of W 5 um, L 0.35 um | 50.09 | 16.72 | 146 |
| mosfet_nat | nfet_03v3_nvt, 4 fingers of W 4 um, L 0.6 um | 42.36 | 5.41 | 32 |
| guard_ring | nfet_01v8_lvt, W 0.42 um, L 0.35 um, in a p tap ring | 12.38 | 0.65 | 4 |
| mosfet_plvt_min | pfet_01v8_lvt, W 0.42 um, L 0.35 um | 10.43 | 2.81 | 18 |
| mosfet_nat_min | nfet_03v3_nvt, W 0.42 um, L 0.5 um | 11.19 | 0.74 | 4 |
| diff_pair | nfet_01v8_lvt pair, 4 fingers of W 5 um, L 0.5 um a device, 4 dummies | 165.80 | 23.22 | 343 |
| diff_pair_small | nfet_01v8_lvt pair, 2 fingers of W 2 um, L 1 um a device, 4 dummies | 111.32 | 14.80 | 213 |
| cascode_mirror_p | pfet_01v8_lvt mirror 1:1, 16 fingers of W 5.4 um, L 0.5 um a device, cascodes alike | 529.15 | 161.74 | 2749 |
| cascode_mirror_n | nfet_01v8_lvt mirror 1:15:15, units of 4 fingers of W 1 um, L 0.5 um, cascodes alike | 966.96 | 185.46 | 9501 |
| mim_array | cap_mim_m3_1, 2 by 2 units of 7 by 7 um | 243.36 | 28.05 | 8 |
| mim_array_dummies | cap_mim_m3_1, 2 by 2 units of 5 by 5 um in a ring of 12 dummies | 605.16 | 31.34 | 65 |
| cascode_mirror_bias | nfet_01v8_lvt mirror 1:16:1:2, every output plain, units of 4 fingers of W 1.08 um, L 0.38 um, input cascode of W 1.12 um, L 0.48 um | 541.73 | 65.91 | 4651 |
| cascode_mirror_plain | nfet_01v8_lvt mirror 1:5, output plain, units of 8 fingers of W 5.175 um, L 0.58 um, input cascode of W 5.755 um, L 0.485 um | 795.46 | 82.10 | 2954 |
| cascode_mirror_mixed | pfet_01v8_lvt mirror 1:2:4, OUT1 plain, units of 2 fingers of W 2 um, L 0.5 um, cascodes alike | 185.70 | 50.45 | 965 |
| diff_pair_nat | nfet_03v3_nvt pair, 30 fingers of W 8.6 um, L 0.505 um a device, 4 dummies | 742.50 | 141.55 | 1277 |
| diff_pair_nat_small | nfet_03v3_nvt pair, 2 fingers of W 2 um, L 0.5 um a device, 4 dummies | 92.59 | 12.74 | 285 |
| mosfet_nulling | nfet_03v3_nvt, 5 fingers of W 3.45 um, L 0.575 um | 43.85 | 6.13 | 52 |
| mosfet_nulling_replica | nfet_03v3_nvt, W 1.82 um, L 0.54 um | 16.09 | 1.23 | 4 |
| mosfet_replica | pfet_01v8_lvt, W 9.63 um, L 0.395 um | 39.95 | 11.34 | 36 |
| mosfet_vcp | pfet_01v8_lvt, 14 fingers of W 7.265 um, L 0.535 um | 142.80 | 47.04 | 329 |
| mosfet_units | pfet_01v8_lvt, 3 fingers of W 6.635 um, L 0.36 um | 42.46 | 13.33 | 43 |

The figures are signoff's `area_um2` and `wiring_fF` and the resistor count of pex's item text, from report.json of `signoff run signoff/miller_opamp.toml --only drc,lvs,pex` on the sources of the change that shares the finger row (2026-12-21, 14:42). The first twelve cells read there as in the `.ci/run` of 2026-12-19, and their GDS is unchanged (doc/primitives.md). Every cell is extracted with wire resistance (`parasitics = "rc"`). All twenty-two cells pass drc (the kit's KLayout deck and Magic's full rules), lvs and pex in that run, and every built netlist loads in ngspice with the combined models at tt (tests/test_models.py).

The first three cells are at sizes the op-amp will use (a replica branch of the bias, second stage, pair cascode). mosfet_plvt_min and mosfet_nat_min are the smallest devices that their bins allow. diff_pair is the op-amp's first pair size (20 um a device), and diff_pair_small exercises the generator at a second size. cascode_mirror_p is the first-stage load, cascode_mirror_n the tail and sink bias, mim_array the Miller capacitor, and mim_array_dummies exercises the dummy ring. The last ten are the parts of variants B and D that no earlier cell drew (doc/primitives.md). In the extracted netlist of diff_pair, D1 and D2 each carry 6.97 fF of wiring capacitance and G1 and G2 each 8.16 fF, the sum of every extracted capacitor on the net in that run. The centroids of the M1 and M2 gates, taken from the drawn shapes, coincide exactly in both cells (tests/test_diff_pair.py).

## Repository

| Path | Holds |
|---|---|
| brelay/ | tech data, drawing and netlist helpers, the cell list and the build script |
| brelay/primitives/ | the primitives: mosfet, guard_ring, diff_pair, cascode_mirror, mim_array |
| brelay/sim/ | simulation helpers: the kit's models, ngspice runs, the bench runner, the nulling figure, the mirror characterisation and the offset estimate |
| brelay/opamp/ | the op-amp's netlist writer (schematic.py) |
| brelay/checks/ | the guard ring and dummy checks |
| brelay/sizing/ | the sizing study: batch runner, measurements, optimiser, report and throughput benchmark |
| benches/ | the op-amp's ngspice decks (primitives/ holds the mirror's characterisation deck, characterisation/ the overload deck) |
| sizing/ | the study's search space and budget (study.toml), its start points (hand.toml, generated by hand.py, and start.toml), and its generated result.toml |
| signoff/ | configuration, locked limits copy, pending list |
| tests/ | unit tests, cases/ (own inputs, drawn or written at test time), fixtures/ (model lines of signoff's run decks, with their generator), faults/ (patches for signoff's fault runs) |
| doc/ | design review table, note on the cascode mirror and the MiM array, sizing note |
