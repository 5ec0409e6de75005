Design review
=============

The plan of the Miller op-amp and its primitives was reviewed before design work by reading and by short ngspice runs on the kit's combined models. Eleven findings came out of it (R1 to R11). Hand-sizing runs at all nine corner points after the first primitives added R12 to R14, and the topology search that answers R12 and R13 had a review of its own, by reading and one operating-point run, which added R15 to R19. A second reading of the plan added case S1, the later reviews added R20 to R40, the review of the sizing study added R41 to R49, and the review of the change that draws the op-amp before the screen and splits the screen into two tiers added R50 to R54. Every fix is carried in the plan. No limit of the specification was eased.

A finding is covered once the test or run that shows it passes in CI. Until then its row stays on signoff/pending, which is named in the last column.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R1
     - Input at 0.8 V, ss, -40 C. The pair needs 0.72 V of VGS, the tail is left with 78 mV and gives 116 uA instead of 150 uA, so the UGF at ss, 125 C falls to about 182 MHz.
     - high
     - Input common mode of the benches at 0.9 V. The sizing rejects a device with VDS minus VDSAT under 50 mV at any corner point.
     - unity_gain_frequency row; tests/test_sizing_findings.py and tests/test_sizing_measure.py reject a candidate at 40 mV and at 49 mV. Covered.
   * - R2
     - ff, -40 C with CC low. The UGF reaches about 460 MHz while p2 levels off near 350 to 380 MHz, so a direct Miller stage has only 46 to 47 degrees.
     - high
     - Variants A (indirect) and B (direct with a tracking nulling device) searched side by side, with the margin read from the loop AC.
     - phase_margin row at ff, -40 C; doc/sizing.md, which gives the study's best A and B, searched with the same budget, at the nine points. Covered; the row itself is open (miller_opamp:spec:phase_margin).
   * - R3
     - ff, 125 C with L = 0.35 um. A plain two-stage amplifier reaches about 45 dB.
     - high
     - Cascodes on both sides of the first stage. The sizing asks for 63 dB at ff, 125 C.
     - dc_gain row at ff, 125 C. Open (miller_opamp:spec:dc_gain).
   * - R4
     - The MiM model adds dw to both sides of a unit, so 5 um units are 23 percent over drawn at the high corner. A pair sized only for offset is fast enough that the halved tail still passes the UGF row.
     - medium
     - CC corners from the kit's formula. The tail fault stays in the gate and is listed as a miss when the design is fast enough to pass it.
     - tail_halved fault; tests/test_mim_array.py, which gives 61.35 fF for one 5 um unit at the high corner, as the hand calculation does. The test is in place, and the fault stays open (release:fault:tail_halved).
   * - R5
     - ff, 125 C. The load's output side gets only VSG of M6, below its two saturation voltages, so the gain drops about six times and the imbalance gives 15 to 30 mV of systematic offset.
     - high
     - VSG6 held above the load's two VDSAT plus 50 mV, and the 50 mV saturation constraint at every point.
     - dc_gain row at ff, 125 C; the offset mean of the offset bench. Open (miller_opamp:spec:dc_gain).
   * - R6
     - The pair's own guard ring is removed, but its devices still sit inside the NMOS island's ring, so a check for any enclosing ring passes and the fault is never caught.
     - high
     - The guard ring check counts only a ring drawn in the device's own cell. Islands draw no ring of their own.
     - tests/test_guard_ring_check.py (case island_inner_removed fails as it must), the guard_ring_removed fault, planted in the diff_pair primitive, and the mosfet_ring_removed fault, planted in the mosfet primitive. Covered.
   * - R7
     - A native MZ with its gate at VDD spreads RZ times gm6 by 2.1 to 3 times over the nine corner points, which gives a right-half-plane zero at ss, -40 C.
     - medium
     - Variant A needs no nulling device. Variant B biases MZ from a replica of M6 and MZ.
     - rz_gm6 printed after every loop run of variant B by brelay/sim/nulling.py and recorded as the row nulling_tracking, and compared with runs of M6 and MZ alone in tests/test_opamp_figures.py. Covered on the schematic; doc/sizing.md gives the figure at the nine points.
   * - R8
     - A loop whose phase at 0 dB is -190.9 degrees reads as +2.95 rad, so a margin of 349 degrees passes.
     - medium
     - Phase read with cph, unwrapped.
     - tests/test_loop_bench.py, which runs the committed loop deck on linear stand-ins: a two-pole model within 2 percent and 1 degree of the hand figures, a three-pole model at -30.9 degrees, and margins of 54.5 and 55.5 degrees. Covered.
   * - R9
     - A 200 mV follower step drives the tail out of saturation at ss, -40 C, so slew and settling are measured in overload.
     - medium
     - Step from 0.85 V to 0.95 V and back. Overload recovery has a bench of its own that gates nothing.
     - step bench at all nine points, from 0.85 V to 0.95 V and back after the VDD ramp. Covered on the schematic.
   * - R10
     - A load of W = 43 um, L = 1 um puts the mirror pole at the UGF at ss, 125 C and costs 15 to 19 degrees.
     - high
     - Every pole in the sizing's AC run. Load area traded against offset.
     - phase_margin row at every point. Open (miller_opamp:spec:phase_margin).
   * - R11
     - The kit's ss and ff sections load nominal capacitors, so CC is 12 to 14 percent off in the favourable direction.
     - low
     - Corner models built as the locked corners say.
     - tests/test_mim_array.py, which takes each capacitor corner from the locked corners and matches an ngspice run of the kit's MiM model at tt, ss and ff. Covered.
   * - R12
     - Variant A, hand-sized. The first-stage output sits at VDD minus VSG6, and VSG6 of a wide pfet_01v8_lvt runs from about 0.26 V (ff, 125 C) to 0.73 V (ss, -40 C), so one cascode stack is always squeezed. Gain is 40 to 56 dB, and some device is within 50 mV of triode at most points.
     - high
     - The sizing study searches the topology as well as the sizes, with a flipped variant C (PMOS pair, native-cascoded NMOS load, NMOS second stage) beside A and B.
     - doc/sizing.md with the worst figure of every topology's best at all nine points. Covered.
   * - R13
     - Variant C, hand-sized. The tail sits at VCM plus VSG1, which spreads about 0.43 V over the nine points against a window of about 0.36 V, so the gain falls to 45 dB at ff, 125 C.
     - high
     - The input common mode is a sized variable inside the window that every corner allows, and the datasheet records it. The remedy that R15 asks for, the pair's well from a PMOS diode under VDD, is built and had C's whole budget.
     - doc/sizing.md; the loop bench's VCM comes from the sizing result. tests/test_sizing_findings.py shows the replica well narrowing the spread of the pair's threshold from ss, -40 C to ff, 125 C by more than 0.1 V. Covered; C's best still has an empty window.
   * - R14
     - The older libs.tech/ngspice library holds nfet_03v3_nvt in nine discrete bins, so mosfet_nat (W 4 um, L 0.6 um) cannot be simulated with it, and it loads in 8 to 25 s.
     - medium
     - Every simulation of ours includes the combined models as signoff does, from brelay/sim/models.py.
     - tests/test_models.py loads every built netlist at tt in one ngspice run, fails the native case at L 0.95 um, matches the model lines of signoff's run decks at tt, ss and ff, and compares the kit's bins with brelay/tech.py. Covered.
   * - R15
     - Variant C. VCM is capped near 0.43 V minus VSDSAT5 by the tail at ss, -40 C and must be at least 0.54 V at ff, 125 C, so the input window is empty and no choice of VCM fixes it.
     - high
     - The study intersects each candidate's input window over the nine points and rejects one narrower than 100 mV plus three offset sigma.
     - tests/test_sizing_findings.py rejects a candidate with an empty window, and tests/test_sizing_measure.py one whose window is 1 mV short of its bound. Covered.
   * - R16
     - The benches were fixed at 0.9 V and the step at 0.85 to 0.95 V. For variant C at 0.95 V the tail would need 1.22 V at ff, 125 C, above VDD, so the step runs in overload.
     - high
     - Benches include a parameter file that ``make`` writes from the sizing result, and the step runs VCM plus and minus 50 mV.
     - brelay/opamp/schematic.py writes build/netlist/params_VARIANT.spice, which signoff includes through ``[spice] include``, and the step bench runs from VCM - 50 mV to VCM + 50 mV at all nine points. Covered.
   * - R17
     - diff_pair is NMOS only. A PMOS pair in the VDD well has its bulk at VDD instead of the tail, and a PMOS dummy with its gate at VSS is on.
     - high if C is chosen
     - diff_pair takes the model and a well net. A PMOS pair sits in its own n-well on the tail net, and its dummy gates are tied to the well.
     - diff_pair's netlist takes the model and puts the dummies on B, the pair's own well on TAIL or on VW from its diode in topology C (tests/test_opamp.py, tests/test_diff_pair.py). Drawing a PMOS pair raises an error; cells of both types through drc, lvs and pex apply only if C is laid out.
   * - R18
     - The offset estimate used the NMOS coefficient for the pair. For a PMOS pair of W L = 25 um2 it gives 1.54 mV where the kit's coefficient gives 3.08 mV.
     - medium
     - Each Avt comes from its own device's model.
     - tests/test_offset.py, which reads each coefficient from the kit and gives 3.080 mV for a pfet_01v8_lvt pair of W L = 25 um2. Covered.
   * - R19
     - In variant C the native cascodes sit on a replica-biased low-voltage mirror, whose headroom is two saturation voltages whatever the threshold, so they save nothing.
     - low
     - lvt cascodes in C unless the study shows a saving.
     - sizing/study.toml gives C lvt cascodes only. Covered.
   * - S1
     - Variant A's indirect compensation gives a complex pole pair, so the loop gain can rise above 1 again after the first crossing. The case holds on a linear model of the filed example (tests/cases/loop_recrossing.sp): the first crossing is at 445 MHz with 82.7 degrees, the third at 1.16 GHz with -26.6 degrees, and the closed follower oscillates at 1.08 GHz.
     - high
     - phase_margin_deg is the least margin over every unity crossing, in the loop deck and in the sizing. The linear model above must fail the row.
     - tests/test_loop_bench.py runs the loop deck on this model and reads three crossings and a least margin of -26.6 degrees, and tests/test_sizing_measure.py reads the least margin over three crossings in both orders. Covered.

The later reviews of the plan added R20 to R40: four hand probes of further topologies (R20 to R23), a review of topology D (R24 to R28), a hand probe of D with cascodes (R29), a finding on the loop measurement (R30), a search of D (R31), a review of that search's candidate (R32 to R36), D under the full constraint set (R37) and a review of a level-shifting follower (R38 to R40).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R20
     - A beta-multiplier reference with a poly resistor spreads 1/(R CC) about 1.8 times, because the locked ss corner pairs high resistors with high capacitors; the supply row or the UGF at ss, -40 C then fails.
     - high
     - The bias stays an external IBIAS current.
     - doc/sizing.md names the reference choice. Covered.
   * - R21
     - A PMOS pair with 60 percent of its current bled reaches 49.6 dB at ff, 125 C and 41.3 degrees at ff, -40 C, and every gain lever costs UGF or margin.
     - high
     - Topology D (native pair) enters the search beside A, B and C, and bleeding is a choice in every topology.
     - sizing/study.toml holds D and bleed units in every topology; doc/sizing.md gives every topology's best at the nine points. Covered.
   * - R22
     - Bias mirrors drawn as single wide devices against a narrow reference sit in different bins; the tail carried 40 percent of its design current at -40 C.
     - medium
     - Every mirrored bias device is fingers equal to the reference unit, and the search varies the number of units.
     - tests/test_sizing_findings.py: the tail current of a candidate at ss, -40 C within 5 percent of its ratio times IBIAS. Covered. The primitives now draw every mirrored bias output as whole units of the reference finger and write it one line a finger (separate instances), tested in tests/test_cascode_mirror.py.
   * - R23
     - A native pair with a simple load gives about 23 dB in the first stage, since the native's gm/gds is about 15.
     - high if D is chosen
     - Each pair device of D has a cascode.
     - brelay/opamp/schematic.py writes a cascode on each pair device in every topology; dc_gain row. Covered for the writer.
   * - R24
     - D with a cascoded tail and sink: at VCM 0.35 V the tail's cascode is 43 to 52 mV short of saturation.
     - high
     - cascode_mirror offers plain outputs, D's tail and sink are plain, and the sizing netlist comes from the layout's writer.
     - tests/test_sizing_findings.py rejects D with a cascoded tail at VCM 0.35 V, ss, -40 C. cascode_mirror draws plain outputs, and D's plain sink passes drc, lvs and pex as the cell cascode_mirror_plain. LVS of the op-amp against this writer waits for the layout (release:review:R24).
   * - R25
     - D with a 20/2 load breaks the VSG3 bound at ss, -40 C or puts the mirror pole at the UGF.
     - high if D is chosen
     - D's load stays near L 0.5 um (0.35 to 0.7 um in the search).
     - tests/test_sizing_findings.py rejects D with a 20/2 load. Covered.
   * - R26
     - lvt cascodes on a replica to VSS leave the pair at -50 mV at ff, 125 C, because the replica falls while the pair's source rises.
     - medium
     - D's cascode gate follows the pair's common source through a diode on the tail node.
     - tests/test_sizing_findings.py rejects lvt cascodes on a VSS-referred replica. Covered.
   * - R27
     - The kit has no coefficient of its own for nfet_03v3_nvt; taking the nat coefficient alone reads 27 percent low.
     - medium
     - The estimate takes the nat coefficient times the subcircuit's factor.
     - tests/test_sizing_findings.py: 8.22 mV um at w = 10 um passes. Of 100 devices with the drain held, the threshold read from each device has a sigma of 2.98 mV, 9 percent over the 2.74 mV estimate, and passes; the current's sigma over gm reads 3.28 mV, 20 percent over, and is a listed miss, because it also holds the current factor's mismatch, which the estimate leaves out. Open (release:review:R27).
   * - R28
     - The extracted op-amp is slow to simulate; the CI estimate of the plan was too low.
     - medium
     - KLU, bias units of few wide fingers, wide rails, timed CI steps.
     - the first extracted op-amp's timed run. Open (release:review:R28).
   * - R29
     - D with lvt cascodes on a tail-tied replica: the first-stage output moves 0.44 to 0.86 V, the gain is 50.5 dB at ff, 125 C and the least margin 42.2 degrees.
     - high
     - The study searches the cascode type and its bias, M7 with its own length and diode, the bleed and VCM from 0.1 V.
     - sizing/study.toml and doc/sizing.md. Covered; every candidate runs all nine points, with no screening pass.
   * - R30
     - A loop broken by an LC pair drives INN from an ideal source, so the pair's gate does not load OUT; UGF and margin read 20 to 40 MHz and up to 12 degrees high.
     - high
     - The sizing uses the loop bench's own Tian probe.
     - tests/test_sizing_second.py: the study's DC gain, UGF and margin within 0.5 dB, 2 percent and 1 degree of `signoff sim` of the loop bench, and its supply current within 1 percent of the supply bench. Covered.
   * - R31
     - The best D of a search ends 0.1 dB and 0.5 MHz short at ff, 125 C, over the area limit, with no room for layout parasitics.
     - high
     - M7 with its own length and diode, a native MZ with its gate at VDD, the extracted capacitances in a rerun.
     - sizing/study.toml (M7 of its own, compensation nulling_vdd without the poly segment, which is not a primitive); the rerun with extracted capacitances waits for the layout. Open for the rerun.
   * - R32
     - A candidate bled 91 to 96 percent turns its mirror off 50 mV below VCM, while every device keeps 59 mV.
     - high
     - A floor of a quarter of the half-tail current on the mirror, and the window where both the margins and the floor hold.
     - tests/test_sizing_findings.py rejects a bled candidate under its floor at VCM - 50 mV, ss, -40 C. Covered.
   * - R33
     - One bias unit sets both bleeds; mismatch takes the mirror to zero in 6 of 40 samples, and the offset estimate of pair and load alone reads half the Monte Carlo.
     - high
     - The estimate counts the bleed devices and the cascodes under their own gains.
     - tests/test_sizing_findings.py: the estimate of a bled candidate within 25 percent of a 40-sample run of the offset bench. Covered for the estimate; the bias units that set both bleeds move both sides alike and are not counted.
   * - R34
     - 20 fF on the first-stage output, 50 fF on OUT or the MiM bottom plate each lose the margin row.
     - high
     - An estimated parasitic set in every candidate and a margin of 12 MHz and 1 degree over the rows.
     - sizing/study.toml [parasitics] and the study's constraints. Open for the extracted figures (release:review:R34).
   * - R35
     - A load mirror whose pole and zero sit at the UGF drifts after a step, so a settling band measured against the input never closes while the output carries a static error.
     - medium
     - The step bench measures settling against the settled output and prints the static error apart.
     - benches/step.sp at the nine points (settling_ns, static_error_mv). Covered on the schematic.
   * - R36
     - Units written as m= leave mult at 1, and the kit scales mismatch by 1/sqrt(l w mult), so the offset reads high.
     - medium
     - The netlist writer emits one instance a finger of every unit.
     - tests/test_opamp.py, which counts the tail's and the sink's instances against units times fingers, and tests/test_sizing_findings.py, which finds mult equal to m where the sizing merges them. Covered.
   * - R37
     - D under the full set of R32 to R36 is 6.8 dB, 14 MHz, 7.2 degrees and 75 mV short at its worst points.
     - high
     - The study records D's best under the full set; a row it cannot meet stays pending with three attempts.
     - doc/sizing.md. Covered by the recorded study.
   * - R38
     - A follower between the first-stage output and M6's gate sits inside the inner Miller loop, and the margin falls to 17.6 degrees.
     - high
     - Topology E is not searched.
     - this table. Covered.
   * - R39
     - The native follower runs in weak inversion, so the window gains 45 mV, not 140 mV.
     - high
     - As R38.
     - this table. Covered.
   * - R40
     - A candidate with little margin lifts its loop gain near the crossover and reads a high UGF.
     - medium
     - A candidate that fails the margin row gets no credit for its UGF.
     - tests/test_sizing_measure.py: a candidate with 17.6 degrees at one point is infeasible whatever its UGF. Covered.

The review of the sizing study added R41 to R49. It was held on the study's earlier run, whose bests were B 3972 and D 2242 (doc/sizing.md). At the nine points it measured the loop figures again with a deck of its own, refined the bests of B and D by CMA-ES under a constant and a PTAT reference, swept B's nulling device and evaluated hand models on gm/ID tables, which gave R41 to R44. Its reading of the plan's change to a sizing in electrical variables, with short ngspice runs, gave R45 to R48, and its timed runs of .ci/run on clean clones gave R49. Every figure in these rows comes from the review's own runs, none from ours.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R41
     - The study searches W, L and finger counts of about 60 parts. The earlier run's best D (46.0 dB, 148.7 MHz and 41.3 degrees at its worst points) falls short of a hand search of D under the same constraints (53.2 dB, 185.7 MHz, 47.8 degrees), and a CMA-ES refinement of 640 candidates from each best moved D's objective from -0.257 to -0.241 and B's not at all. In these coordinates the study cannot tell a row out of reach from a row it did not find.
     - high
     - The second search works in the variables a designer sets, which are each device's L and current density, the branch currents in reference units, CC and RZ gm6. W and fingers follow from them. Candidates are screened on gm/ID tables at the nine points, then confirmed and refined in ngspice.
     - the reach section of doc/sizing.md, with the core-seconds each search takes to reach the recorded best of each topology. Open for the second sizing search (release:review:R41).
   * - R42
     - Hand models on gm/ID tables neither show the gain, UGF and phase margin rows reachable together nor rule them out. An lvt pair with cascodes on both sides of the first stage reaches 63.7 dB at ff, 125 C with M6 at L 0.35 um, and UGF and margin need 1.42 mA with the nulling zero at infinity. Each clears its row by less than the models' optimism, which takes ideal cascode gates and no cascode poles. A native pair loses 8 to 13 dB, because its low VCM starves M6 and the sink.
     - high
     - No row is called out of reach until our own tables and hand model give its bound in every topology, beside three SPICE attempts that change the design.
     - the reach section of doc/sizing.md, and the pending reason of every row that stays unmet. Open for the second sizing search (release:review:R42).
   * - R43
     - A PTAT reference of 10 uA at 27 C on the earlier run's D narrows the UGF spread but raises the supply current at ff, 125 C, and re-sized under it by CMA-ES neither B nor D holds any loop row at all nine points.
     - medium
     - The reference stays a constant 10 uA, and PTAT is set aside.
     - doc/sizing.md, which names the trial with the review's figures. Set aside by the plan. Covered.
   * - R44
     - The earlier run's B with its nulling device swept from 1 to 10 fingers has at best 42 degrees of least margin, at its own 3 fingers, and its worst UGF falls from 208 to 111 MHz as the fingers rise. M6 of 346 by 0.465 um puts about 1 pF on the first-stage output, close to CC and the load, so pole splitting is weak and no RZ puts the zero on p2.
     - medium
     - M6's current density and length are search variables beside RZ gm6, and the hand model takes the first-stage node capacitance from the tables.
     - B's front in the reach section of doc/sizing.md, with C1 and RZ gm6 of its best at the nine points. Open for the second sizing search (release:review:R44).
   * - R45
     - Tables swept at W 10 um hold only the widest bin of each lvt model (edges at 1, 3, 5 and 7 um, and 0.55 um for the PMOS), while the earlier run's candidates have fingers of 1.67 to 9.6 um. At L 0.5 um, 1 uA/um and ff, 125 C a 1 um finger read from the 10 um table is off by 1.4 to 2.7 dB of gain and up to 69 mV of VSG, against margins of 0.7 dB and 50 mV. A PMOS table that stops at VSB 0.4 V reads a load cascode at 0.55 V about 26 mV low when the lookup clamps.
     - high
     - One table a width bin, each device looked up at its drawn finger width, VSB to 1.2 V for every device, and a lookup outside a table raises.
     - tests/test_sizing_tables.py: the table check at a finger width in each bin, and a lookup past a table's range, which fails. Covered.
   * - R46
     - The netlist writer gives no ad, as, pd or ps, and the kit's subcircuits default them to zero, so no simulation of ours has junction capacitance. With the drawn geometry the earlier run's B loses 3.9 degrees at ff, -40 C and 6.7 degrees at ss, 125 C, and its D up to 3.0 degrees and 6 MHz, against schematic margins of 1 degree and 12 MHz (R34).
     - high
     - One function gives each finger's diffusion area and perimeter from the primitives' geometry. The netlist writer writes ad, as, pd and ps from it, the hand model adds the junctions from it, and the layout draws the same.
     - tests/test_row.py: the diffusion in the netlist of every primitive cell (mosfet, diff_pair and cascode_mirror) equals the drawn diffusion read back from its GDS, net by net, for every model at an even and an odd finger count. Covered on the schematic. The extracted figures beside the schematic ones come with the op-amp layout, and the row stays open for them alone (release:review:R34).
   * - R47
     - The screen picks its best out of a million candidates by a model whose errors run both ways, up to 2.7 dB of gain and 15 degrees of margin before R45 and R46. That best is the candidate its errors flatter most, so its figure neither bounds what ngspice can reach nor is itself reachable, and it cannot show a row out of reach.
     - high
     - ngspice confirms a random sample of the screen's near-feasible set as well as its top, and doc/sizing.md gives the model's error spread per row and point. A row is out of reach only if the screen's best plus the upper end of that spread still misses it.
     - the reach section of doc/sizing.md. Open for the second sizing search (release:review:R47).
   * - R48
     - Optuna's CmaEsSampler draws categorical and conditional parameters with its independent sampler, so from a start with nulling_vdd compensation and a plain load only 35 of 200 trials kept that structure. It ignores Optuna's constraints, and cmaes is not a dependency, so on a clean clone the refinement stops at its first ask.
     - medium
     - One CMA-ES a fixed structure (topology, compensation, load and sink kind), with the constraint excesses folded into its objective, integer counts drawn with margin, and cmaes in pyproject.toml.
     - the refinement's reproducibility test on a clean clone. Open for the second sizing search (release:review:R48).
   * - R49
     - .ci/run on the schematic took 13.0 min on 8 quiet cores and 67.8 min on 2 cores of a loaded machine. Signoff's runs summed 2,820 core-seconds, 1,613 of them in the step bench, which takes a 0.25 ns step across its whole transient. Every run on the extracted netlist will be several times slower (R28), so the plan's 45 min on 2 cores fails before layout.
     - high
     - The step bench takes a fine step only where the settling is measured, each bench's time on the first extracted netlist goes into the README, and the layout keeps its resistor mesh small. The plan's CI table takes the measured figures.
     - the timed run of the op-amp's first layout on 2 cores, with each bench's share. Open (release:review:R28).

The change that draws the op-amp before the screen and splits the screen into two tiers had a review of its own, by reading, short computations and timings of our code, which added R50 to R54. The figures in these rows come from that review's runs, not from ours.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, state
   * - R50
     - Most of the capacitance extracted on the first-stage output and on OUT belongs to the primitives' own straps, 0.15 to 0.17 fF per um of finger width on the drain side and 0.10 to 0.16 fF on the gate side. B's M6 (48 fingers of 9.63/0.395 um) alone puts about 48 fF on the first-stage output and 77 fF on OUT. Taken as fixed node values from B's extraction, these charge a B candidate with a quarter of that M6 36 and 58 fF too much and one with twice it as much too little, and leave C's 1,600 um sink 167 fF short on OUT. About 16 fF of M6's straps couple the first-stage output to OUT, which no capacitance to ground can stand for.
     - high
     - The screen scales each primitive's strap and junction capacitance, taken per um of finger width by model and terminal from the extracted primitive cells, with the devices of every candidate. Only the routing between primitives comes from the op-amp's extraction, and the coupling from the first-stage output to OUT is a capacitor between the two nodes.
     - the reader of extracted capacitances for the sizing, which comes with the second part of the op-amp layout, and a test of that reader. Open (release:review:R50).
   * - R51
     - If the first tier's error tightens the rows on top of the table model's own, the supply that UGF and margin need, 1.42 mA with no margin (R42), rises to 1.55 to 1.65 mA for a first tier 2 to 3 percent and 1 to 2 degrees off. That is over the supply row, so the first tier passes nothing on, and an empty screen then reads as a bound.
     - high
     - The first tier's error only widens the band of what it passes on. The table model judges with the study's constraints and R34's margins and nothing more, and ngspice confirms.
     - the first tier's constraint tests and the screen's tests of its keep band. Open (release:review:R51).
   * - R52
     - Measured on 2,000 random candidates, the first tier's error is set by broken circuits. None of the recorded candidates was feasible, every best had a device 62 to 220 mV in triode at its worst point, and there even the table model missed ngspice by -10 dB, +47 degrees and -62 percent. A chain without Newton steps is wrong out of saturation by construction, and the reach rule counts no error at the first tier's cut.
     - medium
     - Half of the 2,000 come from the first tier's best 50,000 and half are drawn at random, and the error is given apart for candidates saturated at every point. A candidate out of saturation passes on by its saturation excess, and the reach rule adds the first tier's upper error at the cut or a table-model sample just under it.
     - the first tier's error table and the reach section of Op-amp sizing. Open (release:review:R52).
   * - R53
     - The present lookups cannot give 5,000 candidate-points per core-second. A query costs 18 to 31 us by density and 7 to 10 us by VGS whatever the batch, B's chain makes 26 of them a pass, and the mapping with the netlist writer takes 13.2 ms a candidate. That comes to about 350 candidate-points per core-second and seven core-hours a topology, and the second tier, the best 10,000 with a front of about 5,600 judged at 8.6 a core-second, adds 4.5 core-hours a topology.
     - medium
     - Tables regridded on density at every L and width bin, so no lookup inverts at run time, the finger rules vectorised, and the netlist writer run only on what passes on. The first tier must judge 2,000 candidate-points per core-second in batches of 10,000 and the table model 40 in batches of 1,024. The second tier judges at most 10,000 a topology, its front thinned by crowding, and each tier's core-hours are budgeted before it runs.
     - the first tier's throughput benchmark at three batch sizes, in the Throughput section of Op-amp sizing. Open (release:review:R53).
   * - R54
     - Once B is laid out, each row it meets after extraction leaves signoff/pending and fails CI when a redraw misses it. B holds 1.456 mA against 1.5 mA and 2.89 mV against 3 mV, and a sigma from 40 samples has a relative standard error of about 11 percent, so a redraw estimated at 2.8 mV reads over the row about one time in four. Four draws of 40 samples of B at ss, -40 C with other seeds read 3.13, 3.14, 2.80 and 2.53 mV (2.91 mV pooled over the 160 samples). While B misses the UGF row, tail_halved cannot be shown caught, because signoff counts a fault as caught only where its check passes on the design without the fault.
     - medium
     - A met row keeps binding, as the customer asks. The screen holds the offset estimate at 2.6 mV or less and confirms its pick's supply current in ngspice at every point, and tail_halved stays a listed miss with its UGF until the UGF row holds.
     - the screen's constraints and the tail_halved fault. Open (release:review:R54 and release:fault:tail_halved).

The S1 figures come from ``ngspice -b tests/cases/loop_recrossing.sp`` (ngspice 45), run on 2026-12-19. That deck ends its crossing search with a measure that fails on purpose past the last crossing, so its log holds one ``out of interval`` error line.
