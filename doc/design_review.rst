Design review
=============

The plan of the Miller op-amp and its primitives was reviewed before design work by reading and by short ngspice runs on the kit's combined models. Eleven findings came out of it, and a second reading of the plan added one more case. Every fix is carried in the plan. No limit of the specification was eased.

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
     - unity_gain_frequency row; a sizing test that rejects a candidate at 40 mV. Open (release:review:R1).
   * - R2
     - ff, -40 C with CC low. The UGF reaches about 460 MHz while p2 levels off near 350 to 380 MHz, so a direct Miller stage has only 46 to 47 degrees.
     - high
     - Variants A (indirect) and B (direct with a tracking nulling device) searched side by side, with the margin read from the loop AC.
     - phase_margin row at ff, -40 C; doc/sizing.md. Open (release:sizing:variants).
   * - R3
     - ff, 125 C with L = 0.35 um. A plain two-stage amplifier reaches about 45 dB.
     - high
     - Cascodes on both sides of the first stage. The sizing asks for 63 dB at ff, 125 C.
     - dc_gain row at ff, 125 C. Open (miller_opamp:spec:dc_gain).
   * - R4
     - The MiM model adds dw to both sides of a unit, so 5 um units are 23 percent over drawn at the high corner. A pair sized only for offset is fast enough that the halved tail still passes the UGF row.
     - medium
     - CC corners from the kit's formula. The tail fault stays in the gate and is listed as a miss when the design is fast enough to pass it.
     - tail_halved fault; a test of the CC estimate at the high corner. Open (release:review:R4, release:fault:tail_halved).
   * - R5
     - ff, 125 C. The load's output side gets only VSG of M6, below its two saturation voltages, so the gain drops about six times and the imbalance gives 15 to 30 mV of systematic offset.
     - high
     - VSG6 held above the load's two VDSAT plus 50 mV, and the 50 mV saturation constraint at every point.
     - dc_gain row at ff, 125 C; the offset mean of the offset bench. Open (miller_opamp:spec:dc_gain).
   * - R6
     - The pair's own guard ring is removed, but its devices still sit inside the NMOS island's ring, so a check for any enclosing ring passes and the fault is never caught.
     - high
     - The guard ring check counts only a ring drawn in the device's own cell. Islands draw no ring of their own.
     - tests/test_guard_ring_check.py (case island_inner_removed fails as it must) and the guard_ring_removed fault, planted in the mosfet primitive, pass in CI. Covered for the mosfet; the diff_pair is not drawn yet.
   * - R7
     - A native MZ with its gate at VDD spreads RZ times gm6 by 2.1 to 3 times over the nine corner points, which gives a right-half-plane zero at ss, -40 C.
     - medium
     - Variant A needs no nulling device. Variant B biases MZ from a replica of M6 and MZ.
     - rz_gm6 printed by the loop bench for variant B. Open (release:review:R7).
   * - R8
     - A loop whose phase at 0 dB is -190.9 degrees reads as +2.95 rad, so a margin of 349 degrees passes.
     - medium
     - Phase read with cph, unwrapped.
     - loop bench self-test on linear models. Open (release:review:R8).
   * - R9
     - A 200 mV follower step drives the tail out of saturation at ss, -40 C, so slew and settling are measured in overload.
     - medium
     - Step from 0.85 V to 0.95 V and back. Overload recovery has a bench of its own that gates nothing.
     - step bench at all nine points. Open (release:review:R9).
   * - R10
     - A load of W = 43 um, L = 1 um puts the mirror pole at the UGF at ss, 125 C and costs 15 to 19 degrees.
     - high
     - Every pole in the sizing's AC run. Load area traded against offset.
     - phase_margin row at every point. Open (miller_opamp:spec:phase_margin).
   * - R11
     - The kit's ss and ff sections load nominal capacitors, so CC is 12 to 14 percent off in the favourable direction.
     - low
     - Corner models built as the locked corners say.
     - the test of R4. Open (release:review:R4).
   * - S1
     - Variant A's indirect compensation gives a complex pole pair, so the loop gain can rise above 1 again after the first crossing. The case holds on a linear model of the filed example (tests/cases/loop_recrossing.sp): the first crossing is at 445 MHz with 82.7 degrees, the third at 1.16 GHz with -26.6 degrees, and the closed follower oscillates at 1.08 GHz.
     - high
     - phase_margin_deg is the least margin over every unity crossing, in the loop deck and in the sizing. The linear model above must fail the row.
     - loop bench self-test with this model. Open (release:bench:loop, release:sizing:optimiser).

The S1 figures come from ``ngspice -b tests/cases/loop_recrossing.sp`` (ngspice 45), run on 2026-12-19. That deck ends its crossing search with a measure that fails on purpose past the last crossing, so its log holds one ``out of interval`` error line.
