import os
import pathlib
import re
import shutil
import subprocess

from . import models

SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
TIMEOUT = 600  # a guard against a hung run, which fails; no result depends on it

ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|could not find a valid modelname|interrupted due to error|timestep too small|"
    r"singular matrix|no such command|unable to open|undefined parameter|unknown subckt|cannot open|"
    r"too (few|many) parameters|simulation\(s\) aborted",
    re.I)


class SimulationError(Exception):
    pass


def errors(text):
    """Error lines of a log; ngspice names the bad card on the line after 'Error on line'."""
    lines = text.splitlines()
    found = []
    for i, line in enumerate(lines):
        if ERROR.search(line):
            if line.lstrip().startswith("Error on line") and i + 1 < len(lines):
                line = f"{line.strip()} {lines[i + 1].strip()}"
            found.append(line.strip())
    return found


def run(deck, folder, name="run"):
    """Runs a whole deck in batch mode in its own folder. Returns the log, or raises on any error line."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder / name}.sp: no result after {TIMEOUT} s") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    found = errors(text)
    if found or done.returncode != 0:
        raise SimulationError(f"{log}: {'; '.join(found[:3]) or f'exit code {done.returncode}'}")
    return text


def values(text):
    """{name: value} of every 'name = number' line, the last one winning."""
    found = {}
    for match in re.finditer(rf"^\s*(\S+)\s*=\s*({models.NUMBER})\s*$", text, re.M):
        found[match[1].lower()] = float(match[2])
    return found


# NETLIST LOAD
def subckts(path):
    """(name, ports) of every subcircuit in a netlist file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise SimulationError(f"{path}: not a text netlist") from None
    found = [(words[1], words[2:]) for words in (line.split() for line in text.splitlines())
             if words and words[0].lower() == ".subckt" and len(words) > 2]
    if not found:
        raise SimulationError(f"{path}: no .subckt with ports")
    return found


def operating_point(netlists, corner, folder):
    """Loads every netlist in one run at a corner, with each port held at 0 V, and solves the operating point.

    Returns {subcircuit: current into its first port}.
    """
    lines = [f"netlist load at {corner.name}", models.header(corner).rstrip()]
    probes = {}
    for path in netlists:
        lines.append(f".include {pathlib.Path(path).resolve()}")
        for name, ports in subckts(path):
            nets = [f"{name}_{port}" for port in ports]
            lines.append(f"X{name} {' '.join(nets)} {name}")
            lines += [f"V{net} {net} 0 0" for net in nets]
            probes[name] = f"i(v{nets[0]})".lower()
    lines += [".control", "op", *(f"print {probe}" for probe in probes.values()), ".endc", ".end", ""]
    found = values(run("\n".join(lines), folder, "load"))
    missing = [name for name, probe in probes.items() if probe not in found]
    if missing:
        raise SimulationError(f"no operating point printed for {', '.join(missing)}")
    return {name: found[probe] for name, probe in probes.items()}
