import copy
import math

import numpy as np

from .. import tech
from ..opamp import schematic
from . import model, study

UNIT = model.UNIT
PASSES = 3  # sizing from the model's currents, which move a little with the widths


class Undrawable(ValueError):
    """An electrical candidate that the primitives cannot draw, with the reason."""


# CURRENTS
def currents(variant, candidate):
    """Nominal current of each sized part in A, from the unit counts alone (ideal mirrors)."""
    units = lambda part, name: candidate[part][name]
    tail = units("bias", "tail") * UNIT
    feed = units("vbn", "feed") * UNIT
    half = (tail - feed) / 2
    bleed = candidate["bleed"]["units"] * UNIT
    found = {
        "pair": half, "cascode": half, "load": half - bleed, "vbn": feed, "bias": UNIT, "source": UNIT,
        "vcn": UNIT, "sink": units("sink", "feed") * UNIT,
        "second": units("sink", "feed") * units("sink", "ratio") * UNIT,
    }
    if "replica" in candidate:
        found["vcp"] = units("replica", "units") * UNIT + (UNIT if candidate["compensation"] == "nulling_replica" else 0)
    if candidate["compensation"] == "nulling_replica":
        found["nulling_replica"] = UNIT
    if schematic.FAMILY[variant] == "p":
        found["vcs"] = UNIT
        if "replica" in candidate:
            found["vcp"] = units("replica", "units") * UNIT
        if candidate.get("well_kind") == "replica":
            found["vw"] = units("vw", "feed") * UNIT
    return found


# DRAWING
def _counts(entries, part, name="fingers"):
    low, high, step = entries[f"{part}.{name}"]
    return range(low, high + 1, step)


def _finger(entries, part, totals, model_name, counts=None, strict=True):
    """(w per finger of each total, fingers): the fewest fingers that keep every w inside its range.

    totals are {field: total width}, the main device's w and a mirror's cascode_w sharing one finger count. A
    loose pass (strict False) takes the most fingers where none fits, for a first operating point.
    """
    bins = tech.model(model_name)
    counts = list(counts or _counts(entries, part))
    for name, total in totals.items():
        if not math.isfinite(total) or total <= 0:
            raise Undrawable(f"{part}.{name}: total width {total!r} um is not a positive number")
    for fingers in counts:
        widths = {name: round(round(total / fingers / tech.GRID) * tech.GRID, 6) for name, total in totals.items()}
        if all(widths[name] <= entries[f"{part}.{name}"][1] for name in totals):
            break
    else:
        if strict:
            name, total = max(totals.items(), key=lambda item: item[1] / entries[f"{part}.{item[0]}"][1])
            raise Undrawable(f"{part}.{name}: {total:.2f} um needs more than {counts[-1]} fingers of "
                             f"{entries[f'{part}.{name}'][1]:g} um")
        widths = {name: min(value, entries[f"{part}.{name}"][1]) for name, value in widths.items()}
    for name in totals:
        least = max(entries[f"{part}.{name}"][0], bins.w_min)
        if widths[name] < least and (strict or widths[name] < bins.w_min):
            raise Undrawable(f"{part}.{name}: {totals[name] / fingers:.3f} um a finger at {fingers} fingers, "
                             f"under the least of {least:g} um")
    return widths, fingers


def _model(variant, part, candidate):
    fixed = {"load": "near", "second": "near", "vcp": "near", "bias": "nfet_01v8_lvt", "vcn": "nfet_01v8_lvt",
             "source": "pfet_01v8_lvt", "vcs": "pfet_01v8_lvt", "vw": "pfet_01v8_lvt", "sink": "far",
             "nulling": "nfet_03v3_nvt", "nulling_replica": "nfet_03v3_nvt"}
    n = schematic.FAMILY[variant] == "n"
    name = fixed.get(part)
    if name == "near":
        return "pfet_01v8_lvt" if n else "nfet_01v8_lvt"
    if name == "far":
        return "nfet_01v8_lvt" if n else "pfet_01v8_lvt"
    return name or candidate[part]["model"]


def _length(part, l, entries, name="l"):
    low, high, _ = entries[f"{part}.{name}"]
    value = round(round(l / tech.GRID) * tech.GRID, 6)
    if not low <= value <= high:
        raise Undrawable(f"{part}.{name} = {l:g} um: the search allows {low:g} to {high:g} um")
    return value


def draw(variant, candidate, entries, flowing=None, strict=True):
    """The sizing of an electrical candidate; flowing, {part: A}, replaces the nominal currents."""
    flowing = flowing or currents(variant, candidate)
    sizing = {key: candidate[key] for key in ("vcm", "compensation", "load_kind", "sink_kind", "well_kind")
              if key in candidate}
    for part in ("bleed", "replica", "cc"):
        if part in candidate:
            sizing[part] = dict(candidate[part])
    for part, value in candidate.items():
        if not isinstance(value, dict) or part in ("bleed", "replica", "cc", "nulling"):
            continue
        size = {key: value[key] for key in ("model", "feed", "tail", "ratio") if key in value}
        if part not in flowing:
            raise Undrawable(f"{part}: no current for this topology")
        current = flowing[part]
        if not current > 0:
            raise Undrawable(f"{part}: carries {current * 1e6:.2f} uA, no current to size it by")
        if not value.get("density", 0) > 0:
            raise Undrawable(f"{part}.density = {value.get('density')!r}: must be a positive A/um")
        size["l"] = _length(part, value["l"], entries)
        totals = {"w": current / value["density"]}
        if "cascode_l" in value:
            size["cascode_l"] = _length(part, value["cascode_l"], entries, "cascode_l")
            if not value.get("cascode_density", 0) > 0:
                raise Undrawable(f"{part}.cascode_density = {value.get('cascode_density')!r}: must be a positive A/um")
            totals["cascode_w"] = current / value["cascode_density"]
        widths, size["fingers"] = _finger(entries, part, totals, _model(variant, part, candidate),
                                          strict=strict)
        size.update(widths)
        sizing[part] = size
    if "nulling" in candidate:
        # a first guess; MZ is sized from RZ gm6 at the model's operating point
        sizing["nulling"] = {"w": 1.0, "l": _length("nulling", candidate["nulling"]["l"], entries), "fingers": 1}
    return _drawable(variant, sizing)


def _drawable(variant, sizing):
    """The sizing, once the netlist writer takes it; else Undrawable with the writer's reason."""
    try:
        schematic.check(variant, sizing)
        schematic.netlist(variant, sizing)
    except (schematic.SizingError, ValueError) as error:
        raise Undrawable(str(error)) from None
    return sizing


def _operating(variant, sizing, point):
    """(devices, bias) of one sizing at its VCM and one point."""
    f = model.fields(variant, [sizing])
    devices = model.circuit(variant, sizing, f)
    return devices, model.Bias(variant, sizing, devices, point, f["vcm"][:, None]).solve()


def _settled(variant, sizing, point):
    """_operating, or Undrawable where the model cannot judge the sizing there."""
    devices, bias = _operating(variant, sizing, point)
    if bias.bad.any():
        raise Undrawable(f"at tt, 27 C: {bias.reasons[bias.bad][0]}")
    return devices, bias


def sizing_of(variant, candidate, entries, folder=None):
    """A drawable sizing of an electrical candidate at tt, 27 C and its VCM, or Undrawable with the reason.

    Every device takes its width from the current the model finds in it, so its density is the candidate's at
    the model's operating point; MZ takes its width from RZ gm6 there.
    """
    found = draw(variant, candidate, entries, strict=False)
    point = model.Point("tt", 27, folder)
    for _ in range(PASSES):
        _, bias = _settled(variant, found, point)
        flowing = {part: float(bias.current[name][0, 0]) for part, name in first(bias.current).items()}
        found = draw(variant, candidate, entries, dict(currents(variant, candidate), **flowing))
    if "nulling" in candidate:
        found = _nulling(variant, found, candidate, entries, point)
    return found


def first(names):
    """{part: the device whose current sizes it} among the devices named."""
    found = {"pair": "pair.XM1_1", "cascode": "mc1.XM1", "vbn": "vbn.XM1", "second": "m6.XM1", "vcn": "vcn.XM1",
             "vcp": "vcp.XM1", "nulling_replica": "mzr.XM1", "vcs": "vcs.XM1", "vw": "vw.XM1",
             "load": "load.XMIN_1" if "load.XMIN_1" in names else "m3.XM1", "bias": "bias.XMIN_1",
             "source": "pref.XM1", "sink": "sink.XMIN_1"}
    return {part: name for part, name in found.items() if name in names}


def _nulling(variant, found, candidate, entries, point):
    target = candidate["nulling"]["rz_gm6"]
    if not target > 0:
        raise Undrawable(f"nulling.rz_gm6 = {target!r}: must be positive")
    for _ in range(2):
        devices, bias = _settled(variant, found, point)
        ops = bias.operating()
        gm6 = float(ops["m6.XM1"]["gm"][0, 0])
        mz = next(device for device in devices if device.name == "mz.XM1")
        per_um = float(ops["mz.XM1"]["gds"][0, 0]) / float(mz.w[0] * mz.m[0])
        if not per_um > 0:
            raise Undrawable("nulling: MZ does not conduct at tt, 27 C")
        widths, fingers = _finger(entries, "nulling", {"w": gm6 / target / per_um}, "nfet_03v3_nvt")
        found = copy.deepcopy(found)
        found["nulling"].update(w=widths["w"], fingers=fingers)
    return _drawable(variant, found)


def electrical(variant, sizing, folder=None):
    """The electrical candidate of a drawn sizing at tt, 27 C: densities from the model's currents, and the
    nulling device as its L and RZ gm6."""
    devices, bias = _operating(variant, sizing, model.Point("tt", 27, folder))
    by_name = {device.name: device for device in devices}
    found = copy.deepcopy(sizing)
    for part, value in found.items():
        if not isinstance(value, dict) or "w" not in value or part in ("cc", "nulling"):
            continue
        name = first(by_name)[part]
        device = by_name[name]
        current = float(bias.current[name][0, 0])
        value["density"] = current / float(device.w[0] * device.m[0])
        if "cascode_w" in value:
            value["cascode_density"] = current / (value["cascode_w"] * float(device.m[0]))
    if "nulling" in found:
        ops = bias.operating()
        found["nulling"] = {"l": sizing["nulling"]["l"],
                            "rz_gm6": float(ops["m6.XM1"]["gm"][0, 0] / ops["mz.XM1"]["gds"][0, 0])}
    return found


def entries(variant, config=None):
    return study.space(config or study.read(), variant)


# RANDOM NEIGHBOURS
UNITS = (("bias", "tail"), ("vbn", "feed"), ("sink", "feed"), ("sink", "ratio"), ("bleed", "units"),
         ("replica", "units"), ("vw", "feed"))


def neighbours(variant, sizing, count, seed, entries, folder=None, tries=20):
    """count drawable sizings drawn at random around a sizing in electrical variables, and how many draws the
    primitives could not draw: each density times 0.5 to 2, each L from 0.7 to 1.4 times its own inside the
    search, unit counts within a quarter, CC within a row and a column, RZ gm6 from 2 to 6."""
    rng = np.random.default_rng(seed)
    centre = electrical(variant, sizing, folder)
    found, rejected = [], 0
    while len(found) < count:
        if rejected > tries * count:
            raise Undrawable(f"{variant}: {rejected} draws in a row could not be drawn")
        candidate = copy.deepcopy(centre)
        for part, value in candidate.items():
            if not isinstance(value, dict) or part in ("cc", "replica", "bleed", "nulling"):
                continue
            for key in ("w", "cascode_w", "fingers"):
                value.pop(key, None)
            for key in ("density", "cascode_density"):
                if key in value:
                    value[key] *= 2 ** rng.uniform(-1, 1)
            for key in ("l", "cascode_l"):
                if key in value:
                    low, high, _ = entries[f"{part}.{key}"]
                    value[key] = rng.uniform(max(low, 0.7 * value[key]), min(high, 1.4 * value[key]))
        for part, key in UNITS:
            if part in candidate and f"{part}.{key}" in entries:
                low, high, _ = entries[f"{part}.{key}"]
                spread = max(1, round(0.25 * candidate[part][key]))
                candidate[part][key] = int(np.clip(candidate[part][key] + rng.integers(-spread, spread + 1), low, high))
        for key in ("rows", "columns"):
            low, high, _ = entries[f"cc.{key}"]
            candidate["cc"][key] = int(np.clip(candidate["cc"][key] + rng.integers(-1, 2), low, high))
        if "nulling" in candidate:
            candidate["nulling"] = {"l": candidate["nulling"]["l"], "rz_gm6": rng.uniform(2, 6)}
        try:
            found.append(sizing_of(variant, candidate, entries, folder))
        except Undrawable:
            rejected += 1
    return found, rejected
