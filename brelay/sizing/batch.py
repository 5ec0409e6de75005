import math
import os
import pathlib
import queue
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from ..opamp import schematic
from ..sim import models, spice
from . import area, measure

TEMPS = (-40, 27, 125)
CLOAD = 1e-12
IBIAS = 10e-6
# The window sweep is a slow ramp of VCM in a transient, which converges where a DC sweep of the follower stalls.
# For the sweep the feedback runs through a low-pass far below any candidate's poles, so a candidate that would
# oscillate as a follower still settles; the small-signal runs short it out.
SWEEP = (0.1, 1.1)  # V
RAMP = 1.0  # s; the input then leads the filtered feedback by 1.6 mV
RAMP_STEP = 20e-3
FILTER = (1e6, 1.6e-9)  # ohm and farad, a pole at 100 Hz
SHORT = (1e-3, 1e-21)
AC = "dec 20 1 10g"
SUM = "nsum"
QUANTITIES = ("vds", "vdsat", "id", "gm", "gds")
GRID = np.linspace(SWEEP[0], SWEEP[1], 201)  # 5 mV


class BatchError(Exception):
    pass


@dataclass
class Candidate:
    index: int
    variant: str
    sizing: dict
    devices: list = field(default_factory=list)


# DECK
def deck(corner, candidates, folder, parasitics=None):
    """The batch's netlist: every candidate as its own follower with a Tian probe, all inputs on one ramp."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"batch of {len(candidates)} candidates at {corner.name}", models.header(corner).rstrip(),
             f"VSW vsw 0 pwl(0 {SWEEP[0]:g} {RAMP:g} {SWEEP[1]:g})"]
    for candidate in candidates:
        k = candidate.index
        name = f"c{k}_{schematic.NAME}"
        path = folder / f"c{k}.spice"
        path.write_text(schematic.netlist(candidate.variant, candidate.sizing, name, merge=True, parasitics=parasitics))
        lines += [f".include {path.name}",
                  f"VDD{k} vdd{k} 0 dc {corner.vdd:g}",
                  f"IB{k} vdd{k} ib{k} {IBIAS:g}",
                  f"VOFF{k} inp{k} vsw dc 0",
                  f"XDUT{k} inp{k} inn{k} out{k} ib{k} vdd{k} 0 {name}",
                  f"CL{k} out{k} 0 {CLOAD:g}",
                  f"VPR{k} inn{k} fb{k} dc 0 ac 1",
                  f"RF{k} fb{k} out{k} {FILTER[0]:g}",
                  f"CF{k} inn{k} 0 {FILTER[1]:g}",
                  f"IPR{k} 0 inn{k} dc 0 ac 0"]
    # noiseless sum of the outputs for the batch's one noise analysis
    lines.append(f"B{SUM} {SUM} 0 v=" + "+".join(f"v(out{candidate.index})" for candidate in candidates))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def sweep_vectors(candidates):
    """Vectors of the window sweep: the ramp, each supply current and each device's quantities."""
    found = ["v(vsw)"]
    for candidate in candidates:
        k = candidate.index
        found.append(f"i(vdd{k})")
        for device in candidate.devices:
            found += [f"@{device.path(f'xdut{k}')}[{quantity}]" for quantity in QUANTITIES]
    return found


def saves(names, size=50):
    """save commands of a few vectors each: ngspice cuts a long command line, and a device quantity left unsaved
    then reads as its last value at every point."""
    return ["save " + " ".join(names[k:k + size]) for k in range(0, len(names), size)]


# NGSPICE IN PIPE MODE
class Process:
    """One ngspice with one thread, its own folder and one load of the models, fed commands on its input."""

    def __init__(self, folder, text):
        if shutil.which("ngspice") is None:
            raise BatchError("ngspice is not on PATH")
        self.folder = pathlib.Path(folder)
        (self.folder / ".spiceinit").write_text("\n".join(spice.SPICEINIT) + "\n")
        (self.folder / "batch.cir").write_text(text)
        self.log = open(self.folder / "batch.log", "w")
        env = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        self.process = subprocess.Popen(["ngspice", "-p", "batch.cir"], cwd=self.folder, env=env, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0
        # ngspice echoes each command, so its output is drained while a long command is still being written
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self._drain, daemon=True)
        self.reader.start()
        self.run(["set filetype=binary"])

    def _drain(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def run(self, commands):
        """Runs commands and returns what ngspice printed; an error line or an early exit raises."""
        self.count += 1
        marker = f"@@done{self.count}"
        started = time.monotonic()
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BatchError(f"{self.folder}: ngspice ended before its commands") from None
        lines = []
        while True:
            line = self.lines.get()
            if line is None:
                self.log.write("".join(lines))
                self.log.flush()
                raise BatchError(f"{self.folder}: ngspice ended with exit code {self.process.wait()}")
            if line.strip() == marker:
                break
            lines.append(line)
        text = "".join(lines)
        self.log.write(text + f"@@ {commands[0][:40]}: {time.monotonic() - started:.2f} s\n")
        self.log.flush()
        found = spice.errors(text)
        if found:
            raise BatchError(f"{self.folder}: {'; '.join(found[:3])}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()


def read_raw(path, names=None):
    """Vectors of a binary rawfile, {name: array} with the scale as "scale"; complex plots as complex. Every name
    asked for must be in the file, and the file must hold every point its header counts. No names gives every
    vector."""
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise BatchError(f"{path}: {error}") from None
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise BatchError(f"{path}: no binary section")
    header = data[:mark].decode(errors="replace").splitlines()
    fields = {}
    variables = []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            variables = [row.split() for row in header[number + 1:]]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"]
        found = [_vector_name(row[1]) for row in variables if len(row) >= 2]
    except (KeyError, ValueError):
        raise BatchError(f"{path}: garbled header") from None
    if len(found) != count or count == 0:
        raise BatchError(f"{path}: {len(found)} variables listed for {count}")
    width = 2 if "complex" in flags else 1
    body = data[mark + len(b"Binary:\n"):]
    if points == 0 or len(body) != 8 * points * count * width:
        raise BatchError(f"{path}: {len(body) / 8:g} values for {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8")
    table = values.reshape(points, count, width)
    table = table[:, :, 0] + 1j * table[:, :, 1] if width == 2 else table[:, :, 0]
    column = {name: index for index, name in enumerate(found)}
    if names is None:
        names = found
    missing = [name for name in names if name.lower() not in column]
    if missing:
        raise BatchError(f"{path}: no vector {', '.join(missing[:3])}")
    columns = {name: table[:, column[name.lower()]] for name in names}
    columns["scale"] = table[:, 0]
    return columns


def _vector_name(name):
    """A rawfile names a device quantity v(@m...[vds]) or i(@m...[id]); the save command names it @m...[vds]."""
    name = name.lower()
    if name[:3] in ("v(@", "i(@") and name.endswith(")"):
        return name[2:-1]
    return name


# PHASES
def phase_sweeps(process, candidates, temps):
    """The window sweep at each temperature, {temp: {vector: array}}."""
    names = sweep_vectors(candidates)
    # gear took 30 percent fewer Newton iterations than trapezoidal on the filtered followers of one batch
    process.run(["option method=gear", "delete all"] + saves(names)
                + [line for k in (candidate.index for candidate in candidates)
                   for line in (f"alter rf{k} = {FILTER[0]:g}", f"alter cf{k} = {FILTER[1]:g}")])
    found = {}
    for temp in temps:
        path = f"sweep_{temp:g}.raw"
        process.run([f"option temp={temp:g}", f"tran {RAMP_STEP:g} {RAMP:g} 0 {RAMP_STEP:g}", f"write {path}",
                     "destroy all"])
        found[temp] = read_raw(process.folder / path, names)
    return found


def phase_small_signal(process, candidates, temp, vcms):
    """At each candidate's VCM at one temperature: the loop gain by Tian's double injection, the output's response
    to a volt on VDD and its noise density at 1 MHz, {index: {"frequency", "loop", "supply_gain", "output_noise"}}.
    """
    ks = [candidate.index for candidate in candidates]
    probes = [name for k in ks for name in (f"v(inn{k})", f"i(vpr{k})")]
    outputs = [f"v(out{k})" for k in ks]
    commands = [f"option temp={temp:g}", "delete all"] + saves(probes + outputs)
    commands += [line for k in ks for line in (f"alter voff{k} dc = {vcms[k] - SWEEP[0]:.6f}",
                                                 f"alter rf{k} = {SHORT[0]:g}", f"alter cf{k} = {SHORT[1]:g}")]
    commands += [f"ac {AC}", f"write loop1_{temp:g}.raw"]
    commands += [line for k in ks for line in (f"alter @vpr{k}[acmag] = 0", f"alter @ipr{k}[acmag] = 1")]
    commands += [f"ac {AC}", f"write loop2_{temp:g}.raw"]

    # PSRR
    commands += [line for k in ks for line in (f"alter @ipr{k}[acmag] = 0", f"alter @vdd{k}[acmag] = 1")]
    at = f"{measure.STRETCH_HZ:g}"
    commands += [f"ac lin 1 {at} {at}", f"write supply_{temp:g}.raw"]

    # NOISE
    # Each candidate's noise reaches only its own output, so the device parts of one analysis of the summed
    # outputs split it by candidate. The analysis keeps its device parts only with no save list.
    commands += [f"alter @vdd{k}[acmag] = 0" for k in ks] + ["alter @vsw[acmag] = 1", "delete all"]
    commands += [f"noise v({SUM}) vsw lin 1 {at} {at} 1", f"write noise_{temp:g}.raw"]
    commands += ["alter @vsw[acmag] = 0"] + [f"alter @vpr{k}[acmag] = 1" for k in ks]
    commands.append("destroy all")
    process.run(commands)

    first = read_raw(process.folder / f"loop1_{temp:g}.raw", probes)
    second = read_raw(process.folder / f"loop2_{temp:g}.raw", probes)
    supply = read_raw(process.folder / f"supply_{temp:g}.raw", outputs)
    path = process.folder / f"noise_{temp:g}.raw"
    noise = output_noise(read_raw(path), ks, path)
    found = {}
    for k in ks:
        v1, i1 = first[f"v(inn{k})"], first[f"i(vpr{k})"]
        v2, i2 = second[f"v(inn{k})"], second[f"i(vpr{k})"]
        with np.errstate(divide="ignore", invalid="ignore"):  # a dead loop reads as zero or nan, judged later
            found[k] = {"frequency": first["scale"].real, "loop": -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2)),
                        "supply_gain": complex(supply[f"v(out{k})"][0]), "output_noise": noise[k]}
    return found


def output_noise(table, ks, path="noise"):
    """Each candidate's output noise density in V/rtHz from the noise analysis of the summed outputs.

    Each device's total is listed beside its generators (its name with a suffix), and the totals of one candidate
    add in power. A candidate with a part that is not finite reads nan, to be judged garbled. ngspice's own output
    noise then is no longer the sum of the finite parts, so the parts are checked against it only in an analysis
    without such a part; every device's generators must always make up its total.
    """
    names = [name for name in table if name.startswith("onoise.")]
    listed = set(names)
    power = {k: 0.0 for k in ks}
    totals, parts = {}, {}
    broken, seen = set(), set()
    for name in names:
        value = float(np.real(table[name][0]))
        owner = name.split(".")[2] if name.count(".") >= 3 else ""
        k = int(owner[4:]) if owner.startswith("xdut") and owner[4:].isdigit() else None
        seen.add(k)
        if not np.isfinite(value):
            if k not in power:
                raise BatchError(f"{path}: {name} is not finite")
            broken.add(k)
            continue
        parent = name.rsplit(".", 1)[0]
        if parent in listed:
            parts.setdefault(parent, []).append(value)
        else:
            totals[name] = (k, value)
    for name, values in parts.items():
        if name not in totals or totals[name][0] in broken:
            continue
        total = totals[name][1]
        made = math.sqrt(sum(value ** 2 for value in values))
        if abs(made - total) > 1e-6 * max(total, made):
            raise BatchError(f"{path}: the parts of {name} do not add up to its total")
    rest = 0.0
    for k, value in totals.values():
        if k in power:
            power[k] += value ** 2
        else:
            rest += value ** 2
    if "onoise_spectrum" not in table:
        raise BatchError(f"{path}: no onoise_spectrum")
    missing = [k for k in ks if k not in seen]
    if missing:
        raise BatchError(f"{path}: no noise part of candidate {missing[0]}")
    whole = float(np.real(table["onoise_spectrum"][0]))
    if not broken and not (whole > 0 and abs(math.sqrt(sum(power.values()) + rest) / whole - 1) <= 1e-6):
        raise BatchError(f"{path}: the devices' noise does not add up to the output noise {whole:g} V/rtHz")
    # a candidate whose output carries no noise at all is dead, and its figure garbled, never a zero
    return {k: math.nan if k in broken or value == 0 else math.sqrt(value) for k, value in power.items()}


# ONE BATCH AT THE NINE POINTS
def evaluate(candidates, corners, folder, slots, parasitics=None):
    """{index: judgement, or the reason it could not be judged} for every candidate of a batch.

    One ngspice a process corner runs the whole batch. If a run fails, each candidate is run again alone, so one
    candidate that stalls the solver leaves the others judged.
    """
    folder = pathlib.Path(folder)
    try:
        return _evaluate(candidates, corners, folder, slots, parasitics)
    except BatchError as error:
        if len(candidates) == 1:
            return {candidates[0].index: str(error)}
    found = {}
    for candidate in candidates:
        found.update(evaluate([candidate], corners, folder / f"alone_{candidate.index}", slots, parasitics))
    return found


def _evaluate(candidates, corners, folder, slots, parasitics):
    found = {}
    alive = []
    for candidate in candidates:
        candidate.devices = schematic.devices(candidate.variant, candidate.sizing)
    processes, sweeps, small = {}, {}, {}

    def start(corner):
        with slots:
            where = folder / corner.name
            process = Process(where, deck(corner, candidates, where, parasitics))
            processes[corner.name] = process
            sweeps[corner.name] = phase_sweeps(process, candidates, TEMPS)

    def finish(corner, vcms):
        with slots:
            process = processes[corner.name]
            small[corner.name] = {temp: phase_small_signal(process, candidates, temp, vcms) for temp in TEMPS}

    try:
        with ThreadPoolExecutor(len(corners)) as pool:
            list(pool.map(start, corners))
            reduced, placed, vcms = {}, {}, {}
            for candidate in candidates:
                k = candidate.index
                try:
                    reduced[k] = {(corner.name, temp): measure.reduce(candidate.devices, sweeps[corner.name][temp],
                                                                       f"xdut{k}", GRID)
                                  for corner in corners for temp in TEMPS}
                    placed[k] = measure.place(reduced[k], candidate.devices)
                    vcms[k] = placed[k]["vcm"]
                    alive.append(candidate)
                except measure.Infeasible as error:
                    found[k] = str(error)
                    vcms[k] = sum(SWEEP) / 2
            list(pool.map(lambda corner: finish(corner, vcms), corners))
    finally:
        for process in processes.values():
            process.close()
    for candidate in alive:
        k = candidate.index
        points = {(corner.name, temp): small[corner.name][temp][k] for corner in corners for temp in TEMPS}
        estimate = sum(area.area(params) for _, _, params, _ in schematic.plan(candidate.variant, candidate.sizing))
        try:
            found[k] = measure.judge(placed[k], reduced[k], points, estimate)
        except measure.Infeasible as error:
            found[k] = str(error)
    return found
