import os
import pathlib
import re
import tomllib
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "miller_opamp.limits.toml"
COMBINED = "sky130A/libs.tech/combined"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def corners(path=LIMITS):
    """The locked corners, by name."""
    try:
        table = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"))
        except KeyError as error:
            raise ModelError(f"{path}: a corner has no {error.args[0]}") from None
        found[corner.name] = corner
    if not found:
        raise ModelError(f"{path}: no [[corner]]")
    return found


def corner(name, path=LIMITS):
    table = corners(path)
    if name not in table:
        raise ModelError(f"corner {name!r}: the locked corners are {', '.join(table)}")
    return table[name]


def combined():
    if "PDK_ROOT" not in os.environ:
        raise ModelError("PDK_ROOT is not set")
    folder = pathlib.Path(os.environ["PDK_ROOT"], COMBINED)
    if not (folder / "sky130.lib.spice").is_file():
        raise ModelError(f"{folder}: no sky130.lib.spice")
    return folder


# MODEL LINES
def model_lines(corner, mismatch=False):
    """The kit's combined models for a corner, file by file, with its resistor and capacitor corner swapped in.

    The kit's ss and ff sections carry nominal passives, so the res and cap files are replaced by the corner's own.
    """
    folder = combined()
    section = corner.process + ("_mm" if mismatch else "")
    lines = []
    for line in _section(folder / "sky130.lib.spice", section):
        if line.startswith(".include "):
            line = f".include {_passives(pathlib.Path(line.split(None, 1)[1]), corner)}"
        lines.append(line)
    return lines


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {re.escape(name)}\s*$(.*?)^\.endl", text, re.M | re.S)
    if match is None:
        raise ModelError(f"{path}: no section {name}")
    for line in match[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if not words or not line.startswith("."):
            continue
        if words[0] == ".lib":
            yield from _section(path.parent / words[1], words[2])
        elif words[0] == ".include":
            yield f".include {path.parent / words[1]}"
        else:
            yield line.strip()


def _passives(path, corner):
    if corner.res == "typ" and corner.cap == "typ":
        return path
    name = path.name
    name = name.replace("parameters_res_nom", f"parameters_res_{corner.res}")
    name = name.replace("parameters_cap_nom", f"parameters_cap_{corner.cap}")
    name = name.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    swapped = path.with_name(name)
    if not swapped.is_file():
        raise ModelError(f"corner {corner.name}: the kit has no {swapped}")
    return swapped


def header(corner, temp=None, seed=None):
    """Model lines, temperature and vdd. A seed loads the mismatch models and draws one sample."""
    lines = model_lines(corner, mismatch=seed is not None)
    lines.append(f".option seed={seed or 1}")
    lines.append(f".temp {corner.temp if temp is None else temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    return "\n".join(lines) + "\n"


# BINS
def bins(model_name):
    """The (l_min, l_max, w_min, w_max) of every bin of a transistor in the combined models, in um."""
    path = combined() / "continuous" / "models_fet.spice"
    text = path.read_text()
    subckt = re.search(rf"^\.subckt\s+sky130_fd_pr__{re.escape(model_name)}\s(.*?)^\.ends", text, re.M | re.S | re.I)
    if subckt is None:
        raise ModelError(f"{path}: no subcircuit sky130_fd_pr__{model_name}")
    device = re.search(r"^M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", subckt[1], re.M)
    if device is None:
        raise ModelError(f"{path}: sky130_fd_pr__{model_name} holds no transistor")
    found = []
    for match in re.finditer(rf"^\.model\s+{re.escape(device[1])}\.\d+\s.*?(?=^\.model|^\.ends|\Z)", text, re.M | re.S | re.I):
        limits = dict(re.findall(rf"\b([lw]m(?:in|ax))\s*=\s*({NUMBER})", match[0], re.I))
        if set(limits) != {"lmin", "lmax", "wmin", "wmax"}:
            raise ModelError(f"{path}: {match[0].split()[1]} lacks a bin limit")
        found.append(tuple(round(float(limits[key]) * 1e6, 6) for key in ("lmin", "lmax", "wmin", "wmax")))
    if not found:
        raise ModelError(f"{path}: no bins of {device[1]}")
    return found


def covers(found, l_range, w_range):
    """True if the bins leave no hole in the rectangle l_range by w_range."""
    def edges(low, high, index):
        values = {low, high} | {value for bin_ in found for value in bin_[index:index + 2] if low < value < high}
        return sorted(values)

    ls, ws = edges(*l_range, 0), edges(*w_range, 2)
    points = [(l, w) for l in ls for w in ws]
    points += [((l0 + l1) / 2, (w0 + w1) / 2) for l0, l1 in zip(ls, ls[1:]) for w0, w1 in zip(ws, ws[1:])]
    return all(any(b[0] <= l <= b[1] and b[2] <= w <= b[3] for b in found) for l, w in points)
