import math

from brelay.sim import models, spice
from brelay.sizing import batch, tables

FREQUENCY = 1e6
ROWS = ("cdg", "cds", "cbg", "cbd", "cbs")
OPERATING = ("id", "vdsat", "cgg", "cgso", "cgdo", "cgbo") + ROWS
SIDE = {"n": ("g 0", "d 0", "0 b"), "p": ("0 g", "0 d", "b 0")}


def simulate(model, corner, temp, cases, folder):
    """ngspice's own figures for devices biased at each case's VGS, VDS and VSB (magnitudes in the device's sense):
    id, vdsat and the capacitances with overlap from the operating point, and the gm, gds, gate and drain
    capacitance and the drain's capacitive response to the gate (cdg) of the AC currents at 1 MHz, gate and drain
    each driven on a copy of its own. The capacitances are in the tables' convention, C_xy = -dQx/dVy off the
    diagonal. A case may draw ad and pd (um2, um)."""
    polarity = tables.DEVICES[model].polarity
    gate, drain, bulk = SIDE[polarity]
    lines = [f"table check of {model}", models.header(models.corner(corner), temp).rstrip()]
    saves = []
    for index, case in enumerate(cases):
        geometry = f"ad={case.get('ad', 0):g} as=0 pd={case.get('pd', 0):g} ps=0"
        for copy, (gate_ac, drain_ac) in (("a", (" ac 1", "")), ("b", ("", " ac 1"))):
            nodes = {name: f"{name}{copy}{index}" for name in ("g", "d", "b")}
            lines += [f"VG{copy}{index} {_nodes(gate, nodes)} dc {case['vgs']:g}{gate_ac}",
                      f"VD{copy}{index} {_nodes(drain, nodes)} dc {case['vds']:g}{drain_ac}",
                      f"VB{copy}{index} {_nodes(bulk, nodes)} dc {case['vsb']:g}",
                      f"x{copy}{index} {nodes['d']} {nodes['g']} 0 {nodes['b']} sky130_fd_pr__{model} "
                      f"w={case['w']:g} l={case['l']:g} {geometry}"]
        device = f"@m.xa{index}.msky130_fd_pr__{model}"
        saves += [f"{device}[{quantity}]" for quantity in OPERATING]
        saves += [f"i(vga{index})", f"i(vda{index})", f"i(vdb{index})"]
    lines += [".control", *batch.saves(saves), "op", "write op.raw", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "write ac.raw", ".endc", ".end", ""]
    spice.run("\n".join(lines), folder, "check")
    op = batch.read_raw(folder / "op.raw")
    ac = batch.read_raw(folder / "ac.raw")
    omega = 2 * math.pi * FREQUENCY
    found = []
    for index, case in enumerate(cases):
        device = f"@m.xa{index}.msky130_fd_pr__{model}"
        value = {quantity: float(op[f"{device}[{quantity}]".lower()][0]) for quantity in OPERATING}
        overlap = {"cdg": value["cgdo"], "cbg": value["cgbo"]}
        found.append({
            "id": abs(value["id"]),
            "vdsat": value["vdsat"],
            "cgg": value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"],
            "overlap": value["cgso"] + value["cgdo"] + value["cgbo"],
            "cgdo": value["cgdo"],
            **{quantity: overlap.get(quantity, 0) - value[quantity] for quantity in ROWS},
            "gm": abs(ac[_current(ac, f"vda{index}")][0].real),
            "gds": abs(ac[_current(ac, f"vdb{index}")][0].real),
            "cgg_ac": abs(ac[_current(ac, f"vga{index}")][0].imag) / omega,
            "cdd_ac": abs(ac[_current(ac, f"vdb{index}")][0].imag) / omega,
            # the drain's current, into the device, is -i(VD) against a gate voltage of +1 on either polarity
            # (a PMOS has both sources turned), and its imaginary part is omega dQd/dVg = -omega cdg
            "cdg_ac": ac[_current(ac, f"vda{index}")][0].imag / omega,
        })
    return found


def _nodes(pair, nodes):
    return " ".join(nodes.get(name, name) for name in pair.split())


def _current(columns, source):
    for name in (f"i({source})", f"{source}#branch"):
        if name in columns:
            return name
    raise KeyError(f"no current of {source} in {sorted(columns)[:5]}")

