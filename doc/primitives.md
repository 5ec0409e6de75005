# Primitives

This note covers the finger row that the transistor primitives share, the cascode mirror, the native pair, the parts of variants B and D that are drawn as cells of their own, and the MiM array. The mosfet, the lvt pair and the guard ring are described in the README.

## Finger row

brelay/primitives/row.py holds one row of gates on a shared diffusion. It knows the device of each gate and draws the gate poly with its contact head, the licon, mcon and li of each source and drain column, the poly bar and NPC over a run of contacted gates, and the implant and model markers over a run of rows. mosfet, diff_pair and cascode_mirror draw every row through it, and their netlists take ad, as, pd and ps from the same rows, so the junctions written are the ones drawn.

Each column's diffusion runs between its two gates, or from a gate to the end of the diffusion. A column between two gates is split evenly between them, and every finger of a device takes its device's mean over all of its rows, so parallel fingers still merge. The perimeter includes the gate edge, as the kit's models (permod = 1) and Magic's extraction count it. An end column and a shared column are both 0.29 um wide for every model, so in area an end column counts as two halves.

| Row | Drain of a device of F fingers | Source |
|---|---|---|
| mosfet and each cascode of cascode_mirror, own diffusion, source column first, F even | F halves | 2 end columns and F - 2 halves |
| the same, F odd | 1 end column and F - 1 halves | 1 end column and F - 1 halves |
| diff_pair, ABBA over BAAB, drain columns at both ends of each row | 2 end columns and F - 2 halves | F halves |
| cascode_mirror main row, finger pairs between two dummies | F halves | F halves |

`row.diffusion` gives the same figures elementwise on arrays for the hand model of the sizing, which takes each device's row from the netlist writer's own list. tests/test_row.py holds it equal to the rows for every model and finger count, and reads every drawn source and drain piece back from the GDS, traces it to its net and holds the sums of area and perimeter per net equal to the netlist's. That test covers mosfet of each model at even and odd finger counts, diff_pair of both drawn models with one to four fingers a device in a row, and cascode_mirror with cascoded, plain and mixed outputs. A pair netlist with its old columns fails it.

Until this row was shared, diff_pair and cascode_mirror wrote a mosfet's geometry of as many fingers as a device had. That gave each pair device one drain column too few and one source column too many, and each main device of the mirror one source column too many. Only the netlists were wrong. `make xor BASE=0af4578` builds every cell at the commit whose GDS the last CI run's signoff passed and compares it with the cell built now, layer by layer, with KLayout's strmxor. Run on 2026-12-21 on this change, none of the twelve cells of that commit shows a difference on any layer, the two pairs included. The netlists of diff_pair, diff_pair_small, cascode_mirror_n, cascode_mirror_p and the four op-amp variants changed in their ad, as, pd and ps alone. tests/test_netlists.py holds the digest of every cell's and variant's netlist against tests/cases/netlists.sha256, which tests/cases/netlists.sh writes.

## Cascode mirror

brelay/primitives/cascode_mirror.py draws a low-voltage cascode mirror of nfet_01v8_lvt or pfet_01v8_lvt with one input and up to four outputs. Every main device has its gate on IN, which is also the drain of the input cascode, so the input branch needs only one VGS plus the saturation voltage of the cascode. Every cascode gate is on VC, which comes from outside (a replica branch in the op-amp). RAIL carries the main sources and the body, so an NMOS mirror sits on VSS in a p tap ring and a PMOS mirror on VDD in an n-well with an n tap ring.

| Port | Layer | Description |
|---|---|---|
| IN | met1 | reference current in, drain of the input cascode and gate of every main device |
| OUT1 to OUTn | met1 | drain of each output cascode, or of the main device of a plain output |
| VC | met1 | gate of every cascode |
| RAIL | met1 | main sources, body and guard ring |

| Parameter | Range |
|---|---|
| model | nfet_01v8_lvt or pfet_01v8_lvt |
| w, l | main device finger, within the model's bins, L at least 0.35 um |
| ratio | one whole number from 1 to 32 per output, in units of the input device |
| cascode_w, cascode_l | cascode finger, same limits as w and l |
| fingers | fingers of one unit, even, 2 to 16 |
| plain | outputs, counted from 1, whose main device drives the output with no cascode |

The main devices share one diffusion row. Two neighbouring fingers share a drain column, so the row is built from finger pairs, and the pairs are placed as a palindrome with every device spread evenly over it. Every device's centroid then lies at the row's centre. A palindrome allows at most one device with an odd number of pairs, so a ratio of 1:15:15 needs 4 fingers a unit, and the generator raises an error for 2. A dummy finger at each end of the row shares the end source column, and its gate is contacted below the row onto the rail strap. The cascodes sit in a second row, one diffusion a device, in the order IN, OUT1, OUT2. Each device's inner node has a met2 bus above the main row and a second one below the cascode row, joined by a met1 tie at the right-hand side, so no main drain column has to cross a cascode source column. The main gates are joined on poly and li, and a met1 tie on the left takes them up to the drain strap of the input cascode. The rail strap runs down into the ring's met1.

A plain output has no cascode. Its main device's drain bus is the output, which ends at the right-hand side on a via and a labelled met1 pad. The cascode row then holds the cascoded devices alone, and only they have a source bus. The input is always cascoded, as the netlist writes it.

The netlist lists every finger on its own line (MIN, MOUTk for the main devices and MCIN, MCOUTk for the cascodes, with the inner nodes DIN and DOUTk), then the two dummies with every terminal on RAIL. An output of k units is k times the input's fingers, each on its own line, so every finger draws its own mismatch sample (findings R22 and R36), and the drawn gates count the same. signoff's LVS merges the fingers and drops the dummies.

| Cell | Use | Main devices | Cascodes |
|---|---|---|---|
| cascode_mirror_p | first-stage load, 1:1 | pfet_01v8_lvt, 16 fingers of 5.4/0.5 um a device (86.4/0.5 um) | 16 fingers of 5.4/0.5 um |
| cascode_mirror_n | tail and sink bias, 1:15:15 | nfet_01v8_lvt, unit of 4 fingers of 1/0.5 um at 10 uA, outputs of 60/0.5 um | 4 fingers of 1/0.5 um a unit |

| cascode_mirror_bias | B's bias, 1:16:1:2, every output plain | nfet_01v8_lvt, unit of 4 fingers of 1.08/0.38 um | input only, 4 fingers of 1.12/0.48 um |
| cascode_mirror_plain | D's sink, 1:5, plain | nfet_01v8_lvt, unit of 8 fingers of 5.175/0.58 um | input only, 8 fingers of 5.755/0.485 um |
| cascode_mirror_mixed | 1:2:4 with OUT1 plain, for the generator | pfet_01v8_lvt, unit of 2 fingers of 2/0.5 um | 2 fingers of 2/0.5 um a unit |

The load is sized as the design review suggests for the offset and the mirror pole (finding R10), until the sizing study sets it. The n cell carries one reference diode for both bias outputs, and its 124 main fingers make it long (103.7 by 9.3 um). The areas, wiring capacitance and resistor counts of both cells are in the README's table of signed-off cells.

### Characterisation

benches/primitives/cascode_mirror.sp measures one output of a mirror cell at tt and 27 C, on the netlist that signoff extracted with wire resistance. The reference current is forced into IN (10 uA for the n cell) or pulled out of it (75 uA for the p cell, half the tail), VC is held at a fixed distance from RAIL, and every output is held at V(IN) by an ideal buffer, so the drains of the input and output cascodes match. brelay/sim/characterise.py writes the models and the cell's wrapper into a run folder and runs the deck. `make characterise` runs every output of both cells, and `make test` runs it after signoff.

| Figure | Definition |
|---|---|
| ratio error | output current over ratio times input current, less one, with V(OUT) = V(IN) |
| rout | output resistance at that point, from the slope of a DC sweep of 1 mV steps and from an AC run at 1 kHz |
| headroom | distance of V(OUT) from RAIL at which the output current has fallen to 99 percent of its matched value, from a DC sweep in 10 mV steps |

| Cell | Output | VC from RAIL | Ratio error | rout DC | rout AC | Headroom | V(IN) from RAIL |
|---|---|---|---|---|---|---|---|
| cascode_mirror_n | OUT1 | 0.90 V | -0.137 % | 1.648 MOhm | 1.648 MOhm | 0.293 V | 0.611 V |
| cascode_mirror_n | OUT2 | 0.90 V | -0.029 % | 1.674 MOhm | 1.674 MOhm | 0.292 V | 0.611 V |
| cascode_mirror_p | OUT1 | 0.85 V | +0.008 % | 0.196 MOhm | 0.196 MOhm | 0.426 V | 0.525 V |

These figures come from `make characterise` in the `.ci/run` of 2026-12-19 on a fresh clone of the commit that draws both cells, and a run in the working tree gave the same table. The same run on the schematic netlists gives a ratio error of 0.000 % for every output, rout of 1.731 MOhm (n) and 0.198 MOhm (p), and headroom of 0.289 V and 0.424 V, so the ratio error of the extracted cells comes from the IR drop of the rail wiring. VC was chosen from scratch runs on the extracted netlists, which are not committed. For the n cell (0.75 to 0.95 V in 50 mV steps), 0.9 V gives 1.65 MOhm with 0.29 V of headroom, where 0.95 V gives 1.82 MOhm but 0.32 V. At lower VC its main devices leave saturation, and the ratio error reaches -1.4 % at 0.75 V. For the p cell, 0.85 V gave the highest rout of 0.8, 0.85 and 0.9 V.

The p cell's rout is low for a cascode, because its 0.5 um devices have a low intrinsic gain. At the matched point on the schematic netlist each cascode finger has gm of 55.6 uS, gmbs of 10.6 uS and gds of 5.18 uS, and each main finger gds of 4.65 uS. With 16 fingers a device, ro_c + ro_m + (gm_c + gmbs_c) ro_c ro_m gives 0.197 MOhm by hand, against 0.198 MOhm from the deck. tests/test_characterise.py repeats that comparison. The sizing study has to take this into account for the first-stage gain.

The deck was tested against behavioural stand-ins whose figures are known by hand (tests/cases/mirror_model.spice, tests/test_characterise.py). The two rout methods agree to within 0.01 percent on both the extracted and the schematic netlists.

An extracted mirror with a long rail mesh (9501 resistors in the n cell) converges slowly in a DC sweep, because every point falls back to gmin stepping. The deck therefore uses the KLU solver, which gives the same figures several times faster. At low VC it is still slow, and the p cell at VC of 0.6 V gave no result within the 600 s guard of brelay/sim/spice.py.

## Native pair

diff_pair draws nfet_03v3_nvt as well as nfet_01v8_lvt, in the same two rows and with the same wiring. The native pair takes the thick-oxide spacing of the kit (diffusion 0.3 um apart, tap 0.38 um from diffusion) and its own markers: LVID over each gate, LVTN and HVNTM over each row, and HVI over the whole cell with its p tap ring, which is what Magic's GDS rules look for in a native device. L runs from 0.5 to 0.905 um, the longest length on the 5 nm grid inside the model's bins.

| Cell | Use | Device |
|---|---|---|
| diff_pair_nat | D's pair | nfet_03v3_nvt, 30 fingers of 8.6/0.505 um a device, 4 dummies |
| diff_pair_nat_small | the generator at its least size | nfet_03v3_nvt, 2 fingers of 2/0.5 um a device, 4 dummies |

Variant C needs a PMOS pair in its own n-well on the tail, ringed by an n tap on that net and with its dummy gates on the well (finding R17). It is not drawn yet. diff_pair raises an error for pfet_01v8_lvt, and C stays in the netlist only.

## Parts of variants B and D

Every primitive instance of variants A, B and D in sizing/result.toml is drawn by its primitive in tests/test_variants.py, with its netlist equal to the op-amp writer's subcircuit and its own guard ring found by the ring check. The parts that no earlier cell exercised are cells of their own, at the recorded sizing's sizes, and pass drc, lvs and pex in CI.

| Cell | Part | Device |
|---|---|---|
| mosfet_nulling | B's MZ | nfet_03v3_nvt, 5 fingers of 3.45/0.575 um |
| mosfet_nulling_replica | B's MZR | nfet_03v3_nvt, 1 finger of 1.82/0.54 um |
| mosfet_replica | B's M6R, the replica of M6 | pfet_01v8_lvt, 1 finger of 9.63/0.395 um |
| mosfet_vcp | B's diode that sets the load's cascode gate | pfet_01v8_lvt, 14 fingers of 7.265/0.535 um |
| mosfet_units | B's unit sources from VBP (three units of the sink's feed) | pfet_01v8_lvt, 3 fingers of 6.635/0.36 um |

The bias mirror of B and the sink of D are the cascode_mirror cells above, and D's pair is diff_pair_nat.

## MiM array

brelay/primitives/mim_array.py draws rows and columns of unit sky130_fd_pr__cap_mim_m3_1 capacitors. One met3 sheet under every unit is the bottom plate (BOT). Each unit's capm carries an array of via3 at 0.2 um inside its edge, and one met4 sheet over the active units joins the top plates (TOP). Units are spaced 1.2 um apart. An optional ring of dummy units surrounds the block, with each dummy's met4 tied through via3 down to the bottom plate, and TOP then leaves on a met4 strap between two dummies of the bottom row.

| Port | Layer | Description |
|---|---|---|
| TOP | met4 | top plates, named first in the schematic as in the kit's device |
| BOT | met3 | bottom plate, and the dummies |

| Parameter | Range |
|---|---|
| w, l | capm of one unit, 2 to 30 um (the limits of the kit's MiM generator) |
| rows, columns | 1 to 16 |
| dummies | a ring of dummy units, or none |

`capacitance(params, corner)` gives the capacitance of the active units by the kit's formula ca (w + dw) (l + dw), with ca and dw read from the kit's capacitor parameter file of the corner. The locked ss corner uses the high capacitors and ff the low ones (design review, findings R4 and R11).

| Cell | Units | C typ | C high | C low |
|---|---|---|---|---|
| mim_array | 2 by 2 of 7 by 7 um | 408.98 fF | 468.21 fF | 354.38 fF |
| mim_array_dummies | 2 by 2 of 5 by 5 um, 12 dummies | 212.18 fF | 245.39 fF | 181.94 fF |

mim_array is the Miller capacitor at its first size. Of the wiring capacitance that Magic extracts on it (README), 20.3 fF (5.07 fF a unit) lies between TOP and BOT, in parallel with the array, and the rest goes to the substrate (5.57 fF from BOT, 2.18 fF from TOP). Magic seems to count the met4 over the capm as wiring as well, so part of the 20.3 fF may repeat what the kit's device already holds. That was not resolved.
