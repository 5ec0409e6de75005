# Brelay

Brelay is a Python library of SKY130 layout primitives and the two-stage Miller op-amp that is built from them. The op-amp drives the IF output of an FMCW receive chain at 1.2 V. Every primitive is a klayout.db generator that returns its cell together with a netlist written by separate code from the same parameters, so LVS shows that the two agree.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every GDS, netlist and view into build/ and runs `signoff run signoff/miller_opamp.toml` |
| `make test` | runs the unit tests and the layout checks, then `signoff run signoff/miller_opamp.toml` whole, and prints signoff/pending |

`.ci/run` installs what these need into a venv inside the clone and calls `make test`.

## Tools

The project needs ngspice, Magic, Netgen, KLayout and the SKY130A PDK under `$PDK_ROOT`, Python 3.11 with the klayout module, and the sign-off command `signoff`. Every simulation of ours loads the kit's combined models (libs.tech/combined) file by file, as signoff's own run decks do, through brelay/models.py, which takes a corner of the locked limits and swaps in its resistor and capacitor corner. The older libs.tech/ngspice library is not used, because it holds the native device in nine discrete bins only, so mosfet_nat cannot be simulated with it (design review table, finding R14). The specification's limits are a locked copy in signoff/miller_opamp.limits.toml, and signoff/miller_opamp.toml configures the run. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, a row for each figure, cell, bench, view or fault that is not met or not built yet. No release is cut while that list holds a row.

## Primitives

| Primitive | Module | Draws |
|---|---|---|
| mosfet | brelay/mosfet.py | one nfet_01v8_lvt, pfet_01v8_lvt or nfet_03v3_nvt with its fingers on shared diffusion, source and drain straps on li and met1, a poly gate strap, and its own guard ring |
| guard_ring | brelay/guard_ring.py | a closed p tap ring (substrate) or n tap ring (in an n-well) around an inner box, contacted on li and met1 along all four sides and labelled with its net |

Layers, rules, device markers and model bins are kept in brelay/tech.py. A parameter outside the kit's model bins, or an lvt length under the project's floor of 0.35 um, raises an error that names the parameter, its value and the allowed range, and no file is written.

| Model | W per finger | L |
|---|---|---|
| nfet_01v8_lvt | 0.42 to 1010 um | 0.35 to 20.2 um |
| pfet_01v8_lvt | 0.42 to 1010 um | 0.35 to 20.2 um |
| nfet_03v3_nvt | 0.42 to 101 um | 0.5 to 0.908 um |

The mosfet netlist has one line a finger, so that each finger draws its own mismatch sample.

## Layout checks

`make check-layout` runs brelay/checks/guard_ring.py on every built GDS. Each device must lie inside a closed tap ring of the right type (p tap outside n-well for NMOS, n tap in n-well for PMOS) that is drawn in the device's own cell or in a ring-only subcell of it, contacted all round. Along each of the ring's four sides, corners included, no stretch of tap may be longer than `RING_CONTACT_GAP_MAX` (brelay/tech.py) without a licon to li, and the same holds for mcon to met1. A ring drawn by an enclosing cell does not count. The check prints one line per finding, or the largest contact gap when the layout passes, and exits non-zero on a finding, a missing or unreadable file, a missing or ambiguous top cell, or a layout without a device.

## Signed-off cells

| Cell | Device | Area (um2) | Wiring (fF) | Wire resistors |
|---|---|---|---|---|
| mosfet_nlvt | nfet_01v8_lvt, 4 fingers of W 4 um, L 0.5 um | 37.69 | 5.26 | 33 |
| mosfet_plvt | pfet_01v8_lvt, 6 fingers of W 5 um, L 0.35 um | 50.09 | 16.72 | 146 |
| mosfet_nat | nfet_03v3_nvt, 4 fingers of W 4 um, L 0.6 um | 42.36 | 5.41 | 32 |
| guard_ring | nfet_01v8_lvt, W 0.42 um, L 0.35 um, in a p tap ring | 12.38 | 0.65 | 4 |
| mosfet_plvt_min | pfet_01v8_lvt, W 0.42 um, L 0.35 um | 10.43 | 2.81 | 18 |
| mosfet_nat_min | nfet_03v3_nvt, W 0.42 um, L 0.5 um | 11.19 | 0.74 | 4 |

The figures are signoff's `area_um2` and `wiring_fF` and the resistor count of pex's item text, from report.json of the `.ci/run` of 2026-12-19 on this commit's sources. Every cell is extracted with wire resistance (`parasitics = "rc"`). All six cells pass drc (the kit's KLayout deck and Magic's full rules), lvs and pex in that run, and every built netlist loads in ngspice with the combined models at tt (tests/test_models.py).

The first three cells are at sizes the op-amp will use (tail and sink, second stage, pair cascode). The last two are the smallest devices that their bins allow.

## Repository

| Path | Holds |
|---|---|
| brelay/ | primitives, tech data, cell list and build script, layout checks |
| signoff/ | configuration, locked limits copy, pending list |
| tests/ | unit tests, cases/ (own inputs, drawn or written at test time), fixtures/ (model lines of signoff's run decks, with their generator), faults/ (patches for signoff's fault runs) |
| doc/ | design review table |
