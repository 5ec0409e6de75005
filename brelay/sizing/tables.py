import argparse
import math
import os
import pathlib
import sys
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from ..sim import models, spice
from ..sim.models import ROOT
from . import batch

FOLDER = ROOT / "build" / "tables"
RUNS = ROOT / "build" / "tables_runs"
FORMAT = 2
VMAX = 1.2  # V, the top of every VDS, VSB and junction sweep
TEMPS = (-40, 27, 125)
CORNERS = ("tt", "ss", "ff")
STEP = 0.005  # um, the drawing grid of L and W
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "cdg", "cds", "cbg", "cbd", "cbs")
SAVED = QUANTITIES + ("cgso", "cgdo", "cgbo", "vgs", "vds")
# Junction devices (w, ad, pd) in um and um2: two widths with no side wall, one with area and one with perimeter
JUNCTION_DEVICES = ((1.0, 0.0, 0.0), (5.0, 0.0, 0.0), (1.0, 2.0, 0.0), (1.0, 0.0, 4.0))
JUNCTION_L = 0.5
# At zero bias the model's capbd is not linear in the drawn geometry (a device at pd = 0 read negative), so the
# sweep starts 1 mV into reverse bias and the lookup extends it to 0 V on the line through its first two nodes.
JUNCTION_FLOOR = 1e-3


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    polarity: str
    lengths: tuple  # um, the study's range
    widths: tuple  # um, the study's range of finger widths
    vgs: tuple  # V, the sweep


# The study's ranges (sizing/study.toml): lvt L 0.35 to 2.0 um, native 0.5 to 0.905 um, fingers 0.42 to 10 um.
DEVICES = {
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n", (0.35, 2.0), (0.42, 10.0), (0.0, VMAX)),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "p", (0.35, 2.0), (0.42, 10.0), (0.0, VMAX)),
    "nfet_03v3_nvt": Device("nfet_03v3_nvt", "n", (0.5, 0.905), (0.42, 10.0), (-0.4, VMAX)),
}


@dataclass(frozen=True)
class Grid:
    """Sweep grid. Inside each bin the lengths are spaced evenly in log L and the widths in 1/W, with a node on each
    side of every bin edge; length_span and width_span are the widest gaps, in log L and in 1/W (1/um). A grid with
    lengths (low, high) sweeps only the length bins that reach into that range (the tests' small tables)."""
    vgs_step: float
    vds: tuple
    vsb_step: float
    length_span: float
    width_span: float
    lengths: tuple = None


GRID = Grid(vgs_step=0.05, vsb_step=0.2, length_span=0.18, width_span=0.3,
            vds=(0.0, 0.01, 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2))


# GRID NODES
def on_grid(value):
    return round(round(value / STEP) * STEP, 6)


def spaced(low, high, span, inverse, least=2):
    """Nodes from low to high on the drawing grid, evenly spaced in 1/x (inverse) or in log x."""
    if high - low < STEP / 2:
        return [on_grid(low)]
    to, back = ((lambda x: 1 / x), (lambda y: 1 / y)) if inverse else (np.log, np.exp)
    count = max(least, math.ceil(abs(to(low) - to(high)) / span) + 1)
    return sorted({on_grid(back(value)) for value in np.linspace(to(low), to(high), count)})


def segments(edges, low, high):
    """(low, high) of each bin of a range, high one grid step under the next bin's edge."""
    inside = sorted(edge for edge in set(edges) if low < edge <= high)
    starts = [low] + inside
    ends = [on_grid(edge - STEP) for edge in inside] + [high]
    return [(start, end) for start, end in zip(starts, ends) if end >= start]


def layout(model, grid=GRID):
    """The swept lengths and widths of a device: (lengths, length bin of each), (widths, width bin of each), bins."""
    device = DEVICES[model]
    found = models.bins(model)
    length_segments = segments([b[0] for b in found] + [b[1] for b in found], *device.lengths)
    if grid.lengths is not None:
        length_segments = [(low, high) for low, high in length_segments
                           if high >= grid.lengths[0] and low <= grid.lengths[1]]
    lengths, length_bins = [], []
    for index, (low, high) in enumerate(length_segments):
        nodes = spaced(low, high, grid.length_span, inverse=False, least=3)
        lengths += nodes
        length_bins += [index] * len(nodes)
    width_segments = segments([b[2] for b in found] + [b[3] for b in found], *device.widths)
    widths, width_bins = [], []
    for index, (low, high) in enumerate(width_segments):
        nodes = spaced(low, high, grid.width_span, inverse=True)
        widths += nodes
        width_bins += [index] * len(nodes)
    return (np.array(lengths), np.array(length_bins)), (np.array(widths), np.array(width_bins)), width_segments


def vgs_nodes(model, grid=GRID):
    low, high = DEVICES[model].vgs
    return np.round(np.linspace(low, high, round((high - low) / grid.vgs_step) + 1), 6)


def junction_nodes(grid=GRID):
    """Reverse voltages of the junction sweep, the VDS nodes with none under JUNCTION_FLOOR."""
    return np.maximum(np.array(grid.vds), JUNCTION_FLOOR)


def vsb_nodes(grid=GRID):
    return np.round(np.linspace(0, VMAX, round(VMAX / grid.vsb_step) + 1), 6)


# SWEEP DECK
def instance(model, width, length):
    return f"x{model[0]}_{width:g}_{length:g}".replace(".", "p")


def vector(name, model, quantity):
    return f"@m.{name}.msky130_fd_pr__{model}[{quantity}]"


def deck(model, corner, temp, grid=GRID):
    """One nested DC sweep: VGS inside VSB, one sweep a VDS node, every length and width in one netlist.

    The sources are turned so that each holds a magnitude in the device's own sense (VSG, VSD and VBS of a PMOS).
    """
    device = DEVICES[model]
    (lengths, _), (widths, _), _ = layout(model, grid)
    vgs, vsb = vgs_nodes(model, grid), vsb_nodes(grid)
    lines = [f"gm/id tables of {model} at {corner.name}, {temp:g} C", models.header(corner, temp).rstrip()]
    if device.polarity == "n":
        lines += ["VG g 0 0", "VD d 0 0", "VB 0 b 0"]
    else:
        lines += ["VG 0 g 0", "VD 0 d 0", "VB b 0 0"]
    names = []
    for width in widths:
        for length in lengths:
            name = instance(model, width, length)
            lines.append(f"{name} d g 0 b sky130_fd_pr__{model} w={width:g} l={length:g} ad=0 as=0 pd=0 ps=0")
            names += [vector(name, model, quantity) for quantity in SAVED]
    # junction devices: gate, source and bulk at ground, drain reverse biased by VJ
    lines.append("VJ j 0 0" if device.polarity == "n" else "VJ 0 j 0")
    for index, (width, area, perimeter) in enumerate(JUNCTION_DEVICES):
        name = f"xj{index}"
        lines.append(f"{name} j 0 0 0 sky130_fd_pr__{model} w={width:g} l={JUNCTION_L:g} "
                     f"ad={area:g} as=0 pd={perimeter:g} ps=0")
        names.append(vector(name, model, "capbd"))
    lines += [".control", *batch.saves(names)]
    step = vgs[1] - vgs[0]
    vsb_step = vsb[1] - vsb[0]
    for index, (vds, vrev) in enumerate(zip(grid.vds, junction_nodes(grid))):
        lines += [f"alter VD dc={vds:g}", f"alter VJ dc={vrev:g}",
                  f"dc VG {vgs[0]:g} {vgs[-1]:g} {step:g} VB {vsb[0]:g} {vsb[-1]:g} {vsb_step:g}",
                  f"write sweep{index}.raw", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


# BUILD
def path_of(model, corner, temp, folder=FOLDER):
    return pathlib.Path(folder) / f"{model}_{corner}_{temp:g}.npz"


def build(model, corner_name, temp, grid=GRID, folder=FOLDER, runs=RUNS):
    """Sweeps one device at one point in its own ngspice process and writes its table. Returns the path."""
    corner = models.corner(corner_name)
    run = pathlib.Path(runs) / f"{model}_{corner_name}_{temp:g}"
    text, names = deck(model, corner, temp, grid)
    try:
        spice.run(text, run, "sweep")
    except spice.SimulationError as error:
        raise TableError(str(error)) from None
    (lengths, length_bins), (all_widths, width_bins), width_segments = layout(model, grid)
    vgs, vsb = vgs_nodes(model, grid), vsb_nodes(grid)
    shape = (len(all_widths), len(lengths), len(vsb), len(grid.vds), len(vgs))
    raw = {quantity: np.empty(shape) for quantity in SAVED}
    capbd = np.empty((len(JUNCTION_DEVICES), len(grid.vds)))
    for d in range(len(grid.vds)):
        path = run / f"sweep{d}.raw"
        try:
            columns = batch.read_raw(path, names)
        except batch.BatchError as error:
            raise TableError(str(error)) from None
        if len(columns["scale"]) != len(vsb) * len(vgs):
            raise TableError(f"{path}: {len(columns['scale'])} points for {len(vsb)} by {len(vgs)}")
        for i, width in enumerate(all_widths):
            for j, length in enumerate(lengths):
                name = instance(model, width, length)
                for quantity in SAVED:
                    raw[quantity][i, j, :, d, :] = columns[vector(name, model, quantity)].reshape(len(vsb), len(vgs))
        for index in range(len(JUNCTION_DEVICES)):
            capbd[index, d] = columns[vector(f"xj{index}", model, "capbd")][0]
        path.unlink()
    for quantity, values in raw.items():
        bad = ~np.isfinite(values)
        if bad.any():
            raise TableError(f"{run / 'sweep.log'}: {quantity} is not finite at {np.count_nonzero(bad)} points")
    data = reduce(raw, all_widths, vgs, np.array(grid.vds), run)
    junction = junction_parts(capbd, run)
    out = path_of(model, corner_name, temp, folder)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".part")
    with open(partial, "wb") as handle:
        np.savez(handle, format=FORMAT, model=model, corner=corner_name, temp=float(temp),
                 quantities=np.array(QUANTITIES), vgs=vgs, vds=np.array(grid.vds), vsb=vsb,
                 lengths=lengths, length_bins=length_bins, widths=all_widths, width_bins=width_bins,
                 width_segments=np.array(width_segments), data=data.astype(np.float32),
                 junction_vrev=junction_nodes(grid), **junction)
    os.replace(partial, out)
    return out


def reduce(raw, widths, vgs, vds, run):
    """Table quantities per um of width, at the terminals: (widths, lengths, vsb, vds, vgs, quantity).

    The reported gm, gds and gmbs are those of the inner device, behind the kit's series resistance of source and
    drain (nrs and nrd times the sheet resistance). The drops across it give each instance's resistances, and the
    terminal conductances follow as g / (1 + (gm + gmbs) Rs + gds (Rs + Rd)). The capacitances are the model's own
    between the inner nodes. ngspice gives the intrinsic rows of gate, drain and bulk as cxy = dQx/dVy, without the
    overlap, so a cross term is stored as C_xy = -cxy plus the overlap between x and y (the instance's cgso, cgdo
    and cgbo, bias dependent under capmod = 2, each a two-terminal capacitance counted in both its rows) and a
    diagonal term as cxx plus the overlap at x. Drain and bulk share no overlap, and the junctions are apart.
    """
    identity = raw["id"]
    gate = vgs[None, None, None, None, :] - raw["vgs"]
    drain = vds[None, None, None, :, None] - raw["vds"]
    strong = identity > 1e-3 * identity.max(axis=(2, 3, 4), keepdims=True)
    source_r = np.empty(identity.shape[:2])
    both_r = np.empty(identity.shape[:2])
    for index in np.ndindex(*identity.shape[:2]):
        on = strong[index] & (vds[None, :, None] > 0)
        source_r[index] = np.median(gate[index][on] / identity[index][on])
        both_r[index] = np.median(drain[index][on] / identity[index][on])
    if not (np.all(source_r > 0) and np.all(both_r > source_r)):
        raise TableError(f"{run / 'sweep.log'}: no series resistance of source and drain read from the sweep")
    rs = source_r[:, :, None, None, None]
    rsd = both_r[:, :, None, None, None]
    degeneration = 1 + (raw["gm"] + raw["gmbs"]) * rs + raw["gds"] * rsd
    per_um = 1 / widths[:, None, None, None, None]
    found = {
        "id": identity * per_um,
        "gm": raw["gm"] / degeneration * per_um,
        "gds": raw["gds"] / degeneration * per_um,
        "gmbs": raw["gmbs"] / degeneration * per_um,
        "vth": raw["vth"],
        "vdsat": raw["vdsat"],
        "cgg": (raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]) * per_um,
        "cgs": (raw["cgso"] - raw["cgs"]) * per_um,
        "cgd": (raw["cgdo"] - raw["cgd"]) * per_um,
        "cdd": (raw["cdd"] + raw["cgdo"]) * per_um,
        "cdg": (raw["cgdo"] - raw["cdg"]) * per_um,
        "cds": -raw["cds"] * per_um,
        "cbg": (raw["cgbo"] - raw["cbg"]) * per_um,
        "cbd": -raw["cbd"] * per_um,
        "cbs": -raw["cbs"] * per_um,
    }
    on = vds > 0
    if not np.all(found["id"][:, :, :, on, :] > 0):
        raise TableError(f"{run / 'sweep.log'}: a drain current that is not positive at a positive VDS")
    if not np.all(np.diff(found["id"][:, :, :, on, :], axis=-1) > 0):
        raise TableError(f"{run / 'sweep.log'}: a drain current that does not rise with VGS")
    for quantity in ("gm", "gds", "cgg"):
        if not np.all(found[quantity][:, :, :, on, :] > 0):
            raise TableError(f"{run / 'sweep.log'}: {quantity} not positive at a positive VDS")
    return np.stack([found[quantity] for quantity in QUANTITIES], axis=-1)


def junction_parts(capbd, run):
    """Area, side wall and gate edge capacitance of the drain junction from the four junction devices, in F/um2,
    F/um and F/um, and the width the gate edge is short of the drawn one (um).

    With permod = 1 the drawn perimeter holds the gate edge. The model takes the side wall as pd less the junction's
    effective width w - dw and the gate edge as w - dw at its own capacitance, and under reverse bias it drops a side
    wall that comes out negative, so the junction is ad a + max(pd - w + dw, 0) s + (w - dw) g. The devices at pd = 0
    give g and dw, the one with area a, the one with perimeter s.
    """
    (w0, _, _), (w1, _, _), (_, area, _), (w3, _, perimeter) = JUNCTION_DEVICES
    gate = (capbd[1] - capbd[0]) / (w1 - w0)
    shifts = w0 - capbd[0] / gate
    shift = float(np.median(shifts))
    found = {"junction_area": (capbd[2] - capbd[0]) / area,
             "junction_side": (capbd[3] - capbd[0]) / (perimeter - w3 + shift),
             "junction_gate": gate, "junction_dw": np.array(shift)}
    if not (np.all(np.isfinite(capbd)) and all(np.all(found[key] > 0) for key in ("junction_area", "junction_side",
                                                                                  "junction_gate"))):
        raise TableError(f"{run / 'sweep.log'}: junction capacitance not positive")
    if np.ptp(shifts) > 1e-3 or not -1e-3 < shift < 0.1:
        raise TableError(f"{run / 'sweep.log'}: the gate edge of the junction is short of w by {shift:g} um, "
                         f"spread over {np.ptp(shifts):g} um")
    return found


# LOAD
KEYS = ("format", "model", "corner", "temp", "quantities", "vgs", "vds", "vsb", "lengths", "length_bins", "widths",
        "width_bins", "width_segments", "data", "junction_vrev", "junction_area", "junction_side", "junction_gate",
        "junction_dw")
_CACHE = {}


def load(model, corner, temp, folder=FOLDER):
    """Every width bin of one device at one point, read once and kept while its file is unchanged."""
    path = path_of(model, corner, temp, folder)
    try:
        stat = path.stat()
    except OSError:
        raise TableError(f"{path}: no table; make tables writes it") from None
    key = (str(path.resolve()), stat.st_mtime_ns, stat.st_size)
    if key not in _CACHE:
        _CACHE[key] = Tables(path, model, corner, temp)
    return _CACHE[key]


def _read(path):
    try:
        with np.load(path, allow_pickle=False) as archive:
            found = {key: archive[key] for key in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: not a readable table ({error})") from None
    missing = [key for key in KEYS if key not in found]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return found


class Tables:
    """One device at one point, every width bin. Lookups take arrays broadcast together, with l and the finger width
    w in um, voltages as magnitudes in the device's own sense, and give currents, conductances and capacitances per
    um of total gate width."""

    def __init__(self, path, model, corner, temp):
        self.path = path = pathlib.Path(path)
        found = _read(path)
        if int(found["format"]) != FORMAT:
            raise TableError(f"{path}: format {found['format']}, expected {FORMAT}")
        for name, value, want in (("model", str(found["model"]), model), ("corner", str(found["corner"]), corner)):
            if value != want:
                raise TableError(f"{path}: holds {name} {value}, not {want}")
        if float(found["temp"]) != float(temp):
            raise TableError(f"{path}: holds {float(found['temp']):g} C, not {float(temp):g} C")
        if tuple(found["quantities"]) != QUANTITIES:
            raise TableError(f"{path}: quantities {', '.join(found['quantities'])}")
        self.model, self.corner, self.temp = model, corner, float(temp)
        self.vgs, self.vds, self.vsb = (found[key].astype(float) for key in ("vgs", "vds", "vsb"))
        self.lengths, self.length_bins = found["lengths"].astype(float), found["length_bins"].astype(int)
        self.widths, self.width_bins = found["widths"].astype(float), found["width_bins"].astype(int)
        self.width_segments = found["width_segments"].astype(float).reshape(-1, 2)
        data = found["data"]
        shape = (len(self.widths), len(self.lengths), len(self.vsb), len(self.vds), len(self.vgs), len(QUANTITIES))
        if data.shape != shape:
            raise TableError(f"{path}: data of shape {data.shape}, expected {shape}")
        if len(self.vgs) < 4 or len(self.vds) < 2 or len(self.vsb) < 2:
            raise TableError(f"{path}: too few nodes")
        for name, axis in (("vgs", self.vgs), ("vds", self.vds), ("vsb", self.vsb), ("lengths", self.lengths),
                           ("widths", self.widths)):
            if not np.all(np.diff(axis) > 0):
                raise TableError(f"{path}: {name} does not rise")
        self.vgs_step = self.vgs[1] - self.vgs[0]
        if not np.allclose(np.diff(self.vgs), self.vgs_step):
            raise TableError(f"{path}: vgs is not evenly spaced")
        if len(self.length_bins) != len(self.lengths) or len(self.width_bins) != len(self.widths) or \
                np.any(np.diff(self.length_bins) < 0) or np.any(np.diff(self.width_bins) < 0) or \
                len(self.width_segments) != self.width_bins.max() + 1:
            raise TableError(f"{path}: garbled bins")
        if not np.all(np.isfinite(data)):
            raise TableError(f"{path}: a value that is not finite")
        self.zero = self.vds[0] == 0
        on = data[:, :, :, self.vds > 0]
        if not (np.all(on[..., ID] > 0) and np.all(on[..., GM] > 0) and np.all(np.diff(on[..., ID], axis=-2) > 0)):
            raise TableError(f"{path}: a drain current that is not positive or does not rise with VGS")
        self.rows, self.blocks, logs = _rows(data, self.vds > 0)
        self.row = len(self.vgs) + 2
        self.logs = logs
        self.slopes = self.rows[:, GM].astype(float)
        self.steps = np.array(shape[1:4] + (1,))[::-1].cumprod()[::-1] * self.row
        self.junction_vrev = found["junction_vrev"].astype(float)
        self.junction_parts = np.stack([found[key].astype(float) for key in
                                        ("junction_area", "junction_side", "junction_gate")])
        self.junction_dw = float(found["junction_dw"])
        if self.junction_parts.shape != (3, len(self.junction_vrev)) or not np.all(np.isfinite(self.junction_parts)) \
                or not np.all(np.diff(self.junction_vrev) > 0) or not math.isfinite(self.junction_dw):
            raise TableError(f"{path}: garbled junction")
        self.length_segments = np.array([(self.lengths[self.length_bins == index].min(),
                                          self.lengths[self.length_bins == index].max())
                                         for index in np.unique(self.length_bins)])

    # RANGES
    def vgs_range(self):
        return float(self.vgs[0]), float(self.vgs[-1])

    def _fail(self, name, values, bad, unit, allowed):
        value = np.asarray(values)[bad].flat[0]
        raise TableError(f"{self.path.name}: {name} = {value:g}{unit} is outside the table ({allowed})")

    def _number(self, name, value, low, high, unit=" V"):
        bad = ~(value >= low - 1e-9) | ~(value <= high + 1e-9)
        if bad.any():
            self._fail(name, value, bad, unit, f"{low:g} to {high:g}{unit}")
        return np.clip(value, low, high)

    def _segment(self, name, value, nodes, node_bins, segments, inverse=True):
        """Node pair and weight of each value inside its bin, in 1/value or in log value; none across a bin edge."""
        inside = (value[:, None] >= segments[:, 0] - 1e-9) & (value[:, None] <= segments[:, 1] + 1e-9)
        bad = ~inside.any(axis=1)
        if bad.any():
            ranges = ", ".join(f"{low:g} to {high:g}" for low, high in segments)
            self._fail(name, value, bad, " um", f"{ranges} um")
        segment = inside.argmax(axis=1)
        first = np.searchsorted(node_bins, segment, side="left")
        last = np.searchsorted(node_bins, segment, side="right") - 1
        low = np.clip(np.searchsorted(nodes, value, side="right") - 1, first, np.maximum(last - 1, first))
        high = np.minimum(low + 1, last)
        to = (lambda x: 1 / x) if inverse else np.log
        span = np.where(high > low, to(nodes[high]) - to(nodes[low]), 1.0)
        weight = np.where(high > low, (to(value) - to(nodes[low])) / span, 0.0)
        return low, high, np.clip(weight, 0, 1)

    def _frame(self, l, w, vds, vsb, *more):
        width_nodes = self._segment("w", w, self.widths, self.width_bins, self.width_segments)
        length_nodes = self._segment("l", l, self.lengths, self.length_bins, self.length_segments, inverse=False)
        vds = self._number("vds", vds, 0, self.vds[-1])
        vsb = self._number("vsb", vsb, 0, self.vsb[-1])
        d0 = np.clip(np.searchsorted(self.vds, vds, side="right") - 1, 0, len(self.vds) - 2)
        b0 = np.clip(np.searchsorted(self.vsb, vsb, side="right") - 1, 0, len(self.vsb) - 2)
        s = (vds - self.vds[d0]) / (self.vds[d0 + 1] - self.vds[d0])
        u = (vsb - self.vsb[b0]) / (self.vsb[b0 + 1] - self.vsb[b0])
        return width_nodes, length_nodes, (d0, vds, s), (b0, vsb, u), more

    def _corners(self, width_nodes, length_nodes, d0, b0):
        """The four (vsb, vds) corners: their nodes and the first rows and weights of their four (w, l) nodes."""
        k0, k1, tw = width_nodes
        j0, j1, tl = length_nodes
        weights = np.stack([(1 - tw) * (1 - tl), (1 - tw) * tl, tw * (1 - tl), tw * tl], axis=1).astype(np.float32)
        found = []
        for b in (b0, b0 + 1):
            for d in (d0, d0 + 1):
                bases = [k * self.steps[0] + j * self.steps[1] + b * self.steps[2] + d * self.steps[3]
                         for k in (k0, k1) for j in (j0, j1)]
                found.append((b, d, bases, weights))
        return found

    # ALONG VGS
    def _block(self, bases, weights, g0):
        """Rows g0 - 1 to g0 + 2 of the (w, l) nodes, blended: (n, 4, quantities)."""
        stacked = np.empty((len(g0), len(bases), 4, len(QUANTITIES)), dtype=np.float32)
        for index, base in enumerate(bases):
            stacked[:, index] = np.frombuffer(self.blocks[base + g0], dtype=np.float32).reshape(len(g0), 4, -1)
        return np.einsum("nm,nmkq->nkq", weights, stacked)

    def _at(self, block, zero, t, cubic=None):
        """Every quantity at fraction t from node g0 to g0 + 1 of a block: log(id) as a cubic with the slopes
        gm/id, gm as its slope, and the rest on Catmull-Rom cubics through the four nodes, gds and gmbs as their
        ratios to id. On a row at VDS = 0 (zero) id is 0 and gm, gds and gmbs are read directly. The capacitances
        are read as they are, never in logarithms, since cgs, cds, cbs and cbd change sign."""
        found = np.einsum("nk,nkq->nq", _catmull_rom(t) if cubic is None else cubic, block).astype(float)
        y0, y1 = block[:, 1, ID].astype(float), block[:, 2, ID].astype(float)
        value, slope = _hermite(y0, y1, block[:, 1, GM] * self.vgs_step, block[:, 2, GM] * self.vgs_step, t)
        current = np.exp(value)
        gm = current * slope / self.vgs_step
        if zero.any():
            current[zero] = 0
            gm[zero] = found[zero, GM]
        found[:, ID] = current
        found[:, GM] = gm
        scale = np.where(zero, 1.0, current)
        found[:, GDS] *= scale
        found[:, GMBS] *= scale
        return found

    # LOOKUPS
    def by_vgs(self, l, w, vgs, vds, vsb):
        """Every quantity at a VGS, by rows of the VGS cubic blended in 1/W and log L, then cubics in VDS and VSB
        whose slopes are gds and gmbs.

        Gives vgs, density (A/um), gm, gds and gmbs (S/um), vth and vdsat (V), and the rows of gate, drain and bulk
        of the capacitance matrix (F/um) with overlap: cgg, cgs, cgd, cdd, cdg, cds, cbg, cbd and cbs. A cross term
        is C_xy = -dQx/dVy and a diagonal term C_xx = dQx/dVx, the sense of a capacitor between x and y. The matrix
        is not symmetric (in saturation cdg is about a third of cgg and cgd little more than the overlap), cds is
        negative in saturation, and cgs, cds, cbs and cbd change sign within the tables. The junctions are apart
        (junction)."""
        return self._chunked(self._by_vgs, l, w, vgs, vds, vsb)

    def by_density(self, l, w, density, vds, vsb):
        """Every quantity at a drain current density (A/um): by_vgs at the VGS where its id meets the density, found
        by Newton from the VGS where each (VSB, VDS) node's row, blended in 1/W and log L, meets it. The same
        quantities as by_vgs, in the same convention (C_xy = -dQx/dVy off the diagonal)."""
        return self._chunked(self._by_density, l, w, density, vds, vsb)

    def density_range(self, l, w, vds, vsb):
        """Least and greatest density that by_density takes at these L, W, VDS and VSB; nan at VDS = 0."""
        found = self._chunked(self._density_range, l, w, vds, vsb)
        return found["low"], found["high"]

    def _chunked(self, method, *arrays):
        arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in arrays))
        shape = arrays[0].shape
        flat = [array.ravel() for array in arrays]
        parts = [method(*(array[start:start + CHUNK] for array in flat))
                 for start in range(0, max(len(flat[0]), 1), CHUNK)]
        return {key: np.concatenate([part[key] for part in parts]).reshape(shape) for key in parts[0]}

    def _by_vgs(self, l, w, vgs, vds, vsb):
        frame = self._frame(l, w, vds, vsb)
        vgs = self._number("vgs", vgs, *self.vgs_range())
        g0 = self._node(vgs)
        return self._evaluate(frame, self._blocks(frame, g0), g0, vgs)

    def _node(self, vgs):
        return np.clip(np.floor((vgs - self.vgs[0]) / self.vgs_step).astype(int), 0, len(self.vgs) - 2)

    def _blocks(self, frame, g0):
        """Rows g0 - 1 to g0 + 2 of the four (vsb, vds) corners, each blended over its (w, l) nodes."""
        width_nodes, length_nodes, (d0, _, _), (b0, _, _), _ = frame
        return [self._block(bases, weights, g0) for _, _, bases, weights in
                self._corners(width_nodes, length_nodes, d0, b0)]

    def _evaluate(self, frame, blocks, g0, vgs):
        """by_vgs on blocks read at g0: the VGS cubic at each corner, then cubics in VDS and VSB."""
        _, _, (d0, vds, s), (b0, vsb, u), _ = frame
        t = np.clip((vgs - self.vgs[g0]) / self.vgs_step, 0, 1)
        cubic = _catmull_rom(t)
        values = [self._at(block, self.zero & (d == 0), t, cubic)
                  for block, d in zip(blocks, (d0, d0 + 1, d0, d0 + 1))]
        hd = self.vds[d0 + 1] - self.vds[d0]
        hb = self.vsb[b0 + 1] - self.vsb[b0]
        planes = [_along(values[index], values[index + 1], s, hd, GDS, +1) for index in (0, 2)]
        found = _along(planes[0], planes[1], u, hb, GMBS, -1)
        return self._result(vgs, found[:, ID], found)

    def _by_density(self, l, w, density, vds, vsb):
        frame = self._frame(l, w, vds, vsb, density)
        width_nodes, length_nodes, (d0, vds, s), (b0, vsb, u), (density,) = frame
        bad = ~(density > 0)
        if bad.any():
            self._fail("density", density, bad, " A/um", "above 0 A/um")
        bad = ~(vds > 0)
        if bad.any():
            self._fail("vds", vds, bad, " V", "above 0 V for a density lookup")

        # FIRST GUESS
        vgs = np.zeros_like(density)
        for b, d, bases, blend in self._corners(width_nodes, length_nodes, d0, b0):
            zero, target = self._target(d, density, vds)
            low, high = self._ends(bases, blend)
            bad = ~(np.log(target) >= low) | ~(np.log(target) <= high)
            if bad.any():
                index = np.flatnonzero(bad)[0]
                scale = target[index] / density[index]
                raise TableError(f"{self.path.name}: density = {density[index]:g} A/um is outside the table "
                                 f"({np.exp(low[index]) / scale:g} to {np.exp(high[index]) / scale:g} A/um at "
                                 f"vds = {vds[index]:g} V, vsb = {vsb[index]:g} V)")
            g0, t = self._invert(bases, blend, zero, np.log(target))
            vgs += np.where(b == b0, 1 - u, u) * np.where(d == d0, 1 - s, s) * (self.vgs[g0] + t * self.vgs_step)

        # NEWTON ON BY_VGS, its rows read again only where VGS leaves their interval
        g0 = self._node(vgs)
        blocks = self._blocks(frame, g0)
        for _ in range(NEWTON):
            found = self._evaluate(frame, blocks, g0, vgs)
            miss = np.log(density) - np.log(found["density"])
            if np.all(np.abs(miss) < TOLERANCE):
                break
            vgs = np.clip(vgs + miss * found["density"] / found["gm"], *self.vgs_range())
            moved = np.flatnonzero(self._node(vgs) != g0)
            if len(moved):
                g0[moved] = self._node(vgs[moved])
                part = self._frame(*(value[moved] for value in (l, w, vds, vsb)))
                for block, new in zip(blocks, self._blocks(part, g0[moved])):
                    block[moved] = new
        else:
            index = np.flatnonzero(np.abs(miss) >= TOLERANCE)[0]
            raise TableError(f"{self.path.name}: density = {density[index]:g} A/um is outside the table at "
                             f"vds = {vds[index]:g} V, vsb = {vsb[index]:g} V (no VGS up to {self.vgs[-1]:g} V)")
        found["vgs"] = found["vgs"] + miss * found["density"] / found["gm"]
        found["density"] = density
        return found

    def _density_range(self, l, w, vds, vsb):
        width_nodes, length_nodes, (d0, vds, _), (b0, _, _), _ = self._frame(l, w, vds, vsb)
        low = np.full(vds.shape, -np.inf)
        high = np.full(vds.shape, np.inf)
        with np.errstate(divide="ignore", invalid="ignore"):
            for b, d, bases, blend in self._corners(width_nodes, length_nodes, d0, b0):
                _, scale = self._target(d, np.ones_like(vds), vds)
                first, last = self._ends(bases, blend)
                low = np.maximum(low, np.exp(first) / scale)
                high = np.minimum(high, np.exp(last) / scale)
        low[~(vds > 0)] = np.nan
        high[~(vds > 0)] = np.nan
        return {"low": low, "high": high}

    def _target(self, d, density, vds):
        """Whether each corner row is at VDS = 0, and its target. Between VDS = 0 and the first node above it a
        row is read as id / VDS, which at VDS = 0 is the conductance gds."""
        zero = self.zero & (d == 0)
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(self.zero & (d <= 1) & (vds < self.vds[1]), np.where(d == 0, 1, self.vds[1]) / vds, 1.0)
        return zero, density * ratio

    def _search(self, bases, blend, g, column):
        """One column (log id, or log gds at VDS = 0; or gm/id) at VGS node g, blended over the (w, l) nodes."""
        return sum(blend[:, index] * column[base + 1 + g] for index, base in enumerate(bases))

    def _ends(self, bases, blend):
        blend = blend.astype(float)
        last = np.full(len(blend), len(self.vgs) - 1)
        return self._search(bases, blend, 0, self.logs), self._search(bases, blend, last, self.logs)

    def _invert(self, bases, blend, zero, target):
        """VGS node and fraction where the blended row meets the target (a logarithm): bisection over the nodes,
        then a safeguarded Newton on the cubic of _at (on a conductance row, a straight line in logs)."""
        blend = blend.astype(float)
        low = np.zeros(len(target), dtype=int)
        high = np.full(len(target), len(self.vgs) - 1)
        for _ in range(math.ceil(math.log2(len(self.vgs) - 1))):
            middle = (low + high) // 2
            up = self._search(bases, blend, middle, self.logs) <= target
            low = np.where(up, middle, low)
            high = np.where(up, high, middle)
        g0 = np.minimum(low, len(self.vgs) - 2)
        y0, y1 = self._search(bases, blend, g0, self.logs), self._search(bases, blend, g0 + 1, self.logs)
        m0 = np.where(zero, y1 - y0, self._search(bases, blend, g0, self.slopes) * self.vgs_step)
        m1 = np.where(zero, y1 - y0, self._search(bases, blend, g0 + 1, self.slopes) * self.vgs_step)
        t = np.clip((target - y0) / np.where(y1 > y0, y1 - y0, 1), 0, 1)
        lower, upper = np.zeros_like(t), np.ones_like(t)
        active = np.arange(len(t))
        for _ in range(NEWTON):
            value, slope = _hermite(y0[active], y1[active], m0[active], m1[active], t[active])
            miss = value - target[active]
            done = np.abs(miss) < 1e-10
            if done.all():
                break
            active, miss, slope = active[~done], miss[~done], slope[~done]
            lower[active] = np.where(miss < 0, t[active], lower[active])
            upper[active] = np.where(miss < 0, upper[active], t[active])
            with np.errstate(divide="ignore", invalid="ignore"):
                step = t[active] - miss / slope
            t[active] = np.where((step > lower[active]) & (step < upper[active]), step,
                                 (lower[active] + upper[active]) / 2)
        else:
            raise TableError(f"{self.path.name}: no VGS found for a density")
        return g0, t

    def _result(self, vgs, density, found):
        result = {"vgs": vgs, "density": density}
        for index, quantity in enumerate(QUANTITIES):
            if quantity != "id":
                result[quantity] = found[:, index]
        return result

    def junction(self, w, ad, pd, vrev):
        """Farads of one finger's drain (or source) junction at reverse voltage vrev, from its drawn area ad (um2),
        perimeter pd (um, gate edge included, as permod = 1 counts it) and finger width w (um). Between 0 V and the
        sweep's first node (1 mV) the parts run on the line through its first two nodes."""
        w, ad, pd, vrev = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (w, ad, pd, vrev)))
        shape = w.shape
        w, ad, pd, vrev = (value.ravel() for value in (w, ad, pd, vrev))
        self._segment("w", w, self.widths, self.width_bins, self.width_segments)
        for name, value in (("ad", ad), ("pd", pd)):
            bad = ~(value >= 0)
            if bad.any():
                self._fail(name, value, bad, " um2" if name == "ad" else " um", "0 or more")
        vrev = self._number("vrev", vrev, 0, self.junction_vrev[-1])
        nodes = self.junction_vrev
        index = np.clip(np.searchsorted(nodes, vrev, side="right") - 1, 0, len(nodes) - 2)
        fraction = (vrev - nodes[index]) / (nodes[index + 1] - nodes[index])
        area, side, gate = (part[index] + (part[index + 1] - part[index]) * fraction for part in self.junction_parts)
        edge = w - self.junction_dw
        return (ad * area + np.maximum(pd - edge, 0) * side + edge * gate).reshape(shape)


ID, GM, GDS, GMBS = (QUANTITIES.index(name) for name in ("id", "gm", "gds", "gmbs"))
NEWTON = 60  # iterations at most, each at least halving the bracket
CHUNK = 8192  # queries a pass, which keeps the temporaries in cache
TOLERANCE = 1e-3  # of log(id) in a density lookup, after which VGS takes one more Newton step


def _rows(data, on):
    """Rows of the lookup: along VGS, log(id) and gm, gds and gmbs as ratios to id (read directly at VDS = 0), with
    one node added at each end on the straight line through the last two; a view of four rows from each row; and
    log(id) alone, log(gds) at VDS = 0, for the density search."""
    rows = data.astype(np.float32)
    current = rows[:, :, :, on, :, ID]
    rows[:, :, :, on, :, GM] /= current
    rows[:, :, :, on, :, GDS] /= current
    rows[:, :, :, on, :, GMBS] /= current
    rows[:, :, :, on, :, ID] = np.log(current)
    rows[:, :, :, ~on, :, ID] = 0
    rows = np.concatenate([2 * rows[..., :1, :] - rows[..., 1:2, :], rows,
                           2 * rows[..., -1:, :] - rows[..., -2:-1, :]], axis=-2)
    with np.errstate(divide="ignore", invalid="ignore"):
        logs = np.where(on[:, None], rows[..., ID], np.log(rows[..., GDS])).astype(float).ravel()
    flat = np.ascontiguousarray(rows.reshape(-1, rows.shape[-1]))
    # each item four rows long, one row apart: a gather of blocks copies them whole
    blocks = np.ndarray(shape=(len(flat) - 3,), dtype=np.dtype((np.void, 4 * flat.strides[0])), buffer=flat,
                        strides=(flat.strides[0],))
    return flat, blocks, logs


def _hermite(y0, y1, m0, m1, t):
    """Cubic Hermite on [0, 1] with end slopes m0 and m1: value and slope."""
    t2, t3 = t * t, t * t * t
    value = (2 * t3 - 3 * t2 + 1) * y0 + (t3 - 2 * t2 + t) * m0 + (-2 * t3 + 3 * t2) * y1 + (t3 - t2) * m1
    slope = (6 * t2 - 6 * t) * y0 + (3 * t2 - 4 * t + 1) * m0 + (-6 * t2 + 6 * t) * y1 + (3 * t2 - 2 * t) * m1
    return value, slope


def _catmull_rom(t):
    """Weights of the nodes g0 - 1 to g0 + 2 in a Catmull-Rom cubic at fraction t of the way from g0 to g0 + 1."""
    t2, t3 = t * t, t * t * t
    weights = 0.5 * np.stack([-t3 + 2 * t2 - t, 3 * t3 - 5 * t2 + 2, -3 * t3 + 4 * t2 + t, t3 - t2], axis=1)
    return weights.astype(np.float32)


def _along(near, far, s, step, slope, sign):
    """Two nodes of one voltage blended at fraction s. id is a cubic with the slopes sign times the slope column,
    which is read back as the cubic's slope; the other conductances follow as their ratios to id, and the rest
    linearly."""
    found = near + (far - near) * s[:, None]
    value, rate = _hermite(near[:, ID], far[:, ID], sign * near[:, slope] * step, sign * far[:, slope] * step, s)
    found[:, ID] = value
    found[:, slope] = sign * rate / step
    on = (near[:, ID] > 0) & (far[:, ID] > 0)
    for column in {GM, GDS, GMBS} - {slope}:
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = near[:, column] / near[:, ID] + (far[:, column] / far[:, ID] - near[:, column] / near[:, ID]) * s
        found[:, column] = np.where(on, ratio * value, found[:, column])
    return found


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brelay.sizing.tables",
                                     description="writes the gm/id tables of the three devices at the nine points")
    parser.add_argument("--workers", type=int, default=2, help="ngspice processes side by side")
    parser.add_argument("--folder", type=pathlib.Path, default=FOLDER)
    parser.add_argument("--runs", type=pathlib.Path, default=RUNS)
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error(f"--workers {args.workers}: must be 1 or more")
    jobs = [(model, corner, temp) for model in DEVICES for corner in CORNERS for temp in TEMPS]
    started = time.monotonic()
    failed = []
    with ThreadPoolExecutor(args.workers) as pool:
        futures = {pool.submit(build, *job, folder=args.folder, runs=args.runs): job for job in jobs}
        for future, job in futures.items():
            try:
                path = future.result()
            except (TableError, models.ModelError) as error:
                print(f"brelay.sizing.tables: {error}", file=sys.stderr)
                failed.append(job)
                continue
            print(f"{path} {path.stat().st_size / 1e6:.1f} MB")
    used = os.times()
    print(f"{len(jobs) - len(failed)} tables in {time.monotonic() - started:.0f} s, core time "
          f"{used.children_user + used.children_system:.0f} s in ngspice and {used.user + used.system:.0f} s in Python")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
