import math
import pathlib
import sys
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from brelay import tech  # noqa: E402
from brelay.opamp import schematic  # noqa: E402
from brelay.primitives import mim_array  # noqa: E402
from brelay.sim import models, spice  # noqa: E402

START = ROOT / "sizing" / "hand.toml"
RUNS = ROOT / "build" / "hand"
UNIT = 10e-6  # IBIAS, one bias unit
VCM = 0.9

# CURRENTS, IN UNITS OF IBIAS
TAIL = 17  # one unit of it is the VBN replica's
SINK_FEED = 4  # units from the PMOS sources into the sink mirror
SINK_RATIO = 20  # sink units a feed unit
# UGF at ss, 125 C with the high MiM corner, the worst point of the budget
UGF_TARGET = 230e6
CC_UNIT = (7.0, 7.0)  # um
# Variant B: RZ as a multiple of 1/gm6 at tt, 27 C, and MZ's finger
RZ_GM6 = 5.0
NULLING_FINGER = (8.0, 0.5)  # um


@dataclass(frozen=True)
class Role:
    model: str
    l: float
    w: float  # per finger
    density: float  # uA a um of width
    current: float  # A through all fingers


def roles(variant):
    """Model, length, finger width and current density of every device; these are the choices of the sizing."""
    half = (TAIL - 1) * UNIT / 2
    second = SINK_FEED * SINK_RATIO * UNIT
    replica_units = 2 if variant == "b" else 1  # in B the MZ replica adds one
    found = {
        "pair": Role("nfet_01v8_lvt", 0.5, 4.0, 2.0, half),
        "cascode": Role("nfet_03v3_nvt", 0.5, 5.0, 1.0, half),
        "load": Role("pfet_01v8_lvt", 0.45, 5.0, 1.333, half),
        "load_cascode": Role("pfet_01v8_lvt", 0.45, 3.125, 2.133, half),
        "second": Role("pfet_01v8_lvt", 0.435, 8.0, 2.3, second),
        "bias": Role("nfet_01v8_lvt", 0.5, 1.0, 2.5, UNIT),
        "source": Role("pfet_01v8_lvt", 0.5, 4.0, 2.5, UNIT),
        "vcn": Role("nfet_01v8_lvt", 1.0, 0.42, 23.8, UNIT),
        # ten times the cascodes' density, so the pair's drains sit a native's VGS step above the tail node
        "vbn": Role("nfet_03v3_nvt", 0.5, 1.0, 10.0, UNIT),
        # a ninth of the load cascode's density, so the load cascode's source sits about 0.16 V above X
        "vcp": Role("pfet_01v8_lvt", 0.45, 5.0, 0.25, replica_units * UNIT),
    }
    if variant == "b":
        found["nulling_replica"] = Role("nfet_03v3_nvt", 0.5, 0.42, 23.8, UNIT)
    return found


# DEVICE FIGURES
PROBES = ("gm", "id", "vdsat", "cgg", "vgs")


def characterise(found, corner, temp, folder):
    """gm/ID, VDSAT, Cgg a um and VGS of one diode-connected finger of every role at its own density."""
    lines = [f"device figures at {corner.name}, {temp:g} C", models.header(corner, temp).rstrip()]
    lines.append(f"Vsupply vsup 0 {corner.vdd:g}")
    for name, role in found.items():
        model = tech.model(role.model)
        current = role.density * 1e-6 * role.w
        if model.polarity == "n":
            lines += [f"X{name} d_{name} d_{name} 0 0 {model.spice} w={role.w:g} l={role.l:g}",
                      f"I{name} vsup d_{name} {current:.6g}"]
        else:
            lines += [f"X{name} d_{name} d_{name} vsup vsup {model.spice} w={role.w:g} l={role.l:g}",
                      f"I{name} d_{name} 0 {current:.6g}"]
    lines.append(".control\nop")
    for name, role in found.items():
        device = f"@m.x{name}.m{tech.model(role.model).spice}"
        lines += [f"print {device}[{probe}]" for probe in PROBES]
    lines += [".endc", ".end", ""]
    values = spice.values(spice.run("\n".join(lines), folder, "devices"))
    table = {}
    for name, role in found.items():
        device = f"@m.x{name}.m{tech.model(role.model).spice}".lower()
        try:
            raw = {probe: abs(values[f"{device}[{probe}]"]) for probe in PROBES}
        except KeyError as error:
            raise spice.SimulationError(f"{folder}: no {error.args[0]} printed") from None
        table[name] = {"gm_id": raw["gm"] / raw["id"], "vdsat": raw["vdsat"], "cgg_per_um": raw["cgg"] / role.w,
                       "vgs": raw["vgs"]}
    return table


def triode_conductance(role, gate_source, corner, temp, folder):
    """Channel conductance a um of a native finger at VDS = 0 and the given VGS, its source and body at 0 V."""
    model = tech.model(role.model)
    deck = (f"triode conductance\n{models.header(corner, temp)}"
            f"Xz d g 0 0 {model.spice} w={role.w:g} l={role.l:g}\nVg g 0 {gate_source:.6g}\nVd d 0 1m\n"
            f".control\nop\nlet g = -i(vd)/1m\nprint g\n.endc\n.end\n")
    values = spice.values(spice.run(deck, folder, "triode"))
    if "g" not in values:
        raise spice.SimulationError(f"{folder}: no conductance printed")
    return values["g"] / role.w


# SIZES
def fingers(role):
    return max(1, round(role.current / (role.density * 1e-6) / role.w))


def snapped(value):
    return round(max(value, 0.42) / tech.GRID) * tech.GRID


def sizing(variant, typical, slow_hot):
    found = roles(variant)
    size = {}
    pair, cascode, load, cascode_load = found["pair"], found["cascode"], found["load"], found["load_cascode"]
    size["pair"] = {"model": pair.model, "w": pair.w, "l": pair.l, "fingers": fingers(pair)}
    size["cascode"] = {"model": cascode.model, "w": cascode.w, "l": cascode.l, "fingers": fingers(cascode)}
    size["bleed"] = {"units": 0}
    load_fingers = fingers(load)
    cascode_w = snapped(cascode_load.current / (cascode_load.density * 1e-6) / load_fingers)
    size["load"] = {"w": load.w, "l": load.l, "cascode_w": cascode_w, "cascode_l": cascode_load.l, "fingers": load_fingers}

    second = found["second"]
    width = second.current / (second.density * 1e-6)
    size["second"] = {"w": second.w, "l": second.l, "fingers": fingers(second)}
    # M6's replica: one finger of M6 at one unit
    size["replica"] = {"fingers": 1, "units": 1}

    bias = found["bias"]
    unit_fingers = max(2, round(UNIT / (bias.density * 1e-6) / bias.w / 2) * 2)
    size["bias"] = {"w": bias.w, "l": bias.l, "cascode_w": bias.w, "cascode_l": bias.l, "fingers": unit_fingers,
                    "tail": TAIL}
    # the sink's unit carries SINK_FEED units at the bias unit's density
    size["sink"] = {"w": snapped(bias.w * SINK_FEED), "l": bias.l, "cascode_w": snapped(bias.w * SINK_FEED),
                    "cascode_l": bias.l, "fingers": unit_fingers, "ratio": SINK_RATIO, "feed": SINK_FEED}
    for name in ("source", "vcn", "vbn", "vcp"):
        role = found[name]
        size[name] = {"w": role.w, "l": role.l, "fingers": fingers(role)}
    size["vbn"].update(model=found["vbn"].model, feed=1)

    # CC from gm1 at ss, 125 C and the high MiM corner
    gm1 = slow_hot["pair"]["gm_id"] * pair.current
    unit = mim_array.capacitance(mim_array.Params(*CC_UNIT, 1, 1), "high")
    units = math.ceil(gm1 / (2 * math.pi * UGF_TARGET) / unit)
    size["cc"] = {"w": CC_UNIT[0], "l": CC_UNIT[1], "rows": 1, "columns": units}

    notes = {"gm1_ss_125": gm1, "cc_high": units * unit, "m6_width": width,
             "gm6_tt_27": typical["second"]["gm_id"] * second.current}
    if variant == "b":
        nulling = found["nulling_replica"]
        size["nulling_replica"] = {"w": nulling.w, "l": nulling.l, "fingers": fingers(nulling)}
        notes["rz"] = RZ_GM6 / notes["gm6_tt_27"]
    return size, notes


def text(sizings):
    lines = ["# Generated by sizing/hand.py from hand calculations on simulated device figures; the study starts",
             "# from these. Rerun it to change this.", ""]
    for variant, size in sizings.items():
        lines += [f"[{variant}]", f"vcm = {VCM}", f'compensation = "{schematic.COMPENSATION[variant][0]}"',
                  'load_kind = "cascode"', 'sink_kind = "cascode"', ""]
        for part, names in schematic.fields(variant, dict(size, load_kind="cascode", compensation=schematic.COMPENSATION[variant][0])).items():
            lines.append(f"[{variant}.{part}]")
            for field in names:
                value = size[part][field]
                lines.append(f"{field} = " + (f'"{value}"' if isinstance(value, str) else
                                               str(value if isinstance(value, int) else round(value, 3))))
            lines.append("")
    return "\n".join(lines)


def main(out=START, runs=RUNS):
    typical, slow_hot = models.corner("tt"), models.corner("ss")
    sizings = {}
    for variant in ("a", "b"):
        found = roles(variant)
        figures = characterise(found, typical, 27, runs / f"{variant}_tt")
        figures_hot = characterise({"pair": found["pair"]}, slow_hot, 125, runs / f"{variant}_ss")
        size, notes = sizing(variant, figures, figures_hot)
        if variant == "b":
            vgs = figures["nulling_replica"]["vgs"]
            conductance = triode_conductance(found["nulling_replica"], vgs, typical, 27, runs / "triode")
            width = 1 / (notes["rz"] * conductance)
            w, l = NULLING_FINGER
            size["nulling"] = {"w": w, "l": l, "fingers": max(1, round(width / w))}
            notes["nulling_width"] = width
        sizings[variant] = size
        print(f"variant {variant.upper()}")
        for name, row in figures.items():
            print(f"  {name:16s} gm/ID {row['gm_id']:5.1f} /V  VDSAT {row['vdsat'] * 1e3:5.0f} mV  "
                  f"Cgg {row['cgg_per_um'] * 1e15:5.2f} fF/um  VGS {row['vgs'] * 1e3:4.0f} mV")
        for key, value in notes.items():
            print(f"  {key} = {value:.4g}")
    out = pathlib.Path(out)
    out.write_text(text(sizings))
    for variant, size in sizings.items():
        schematic.check(variant, dict(size, vcm=VCM, compensation=schematic.COMPENSATION[variant][0], load_kind="cascode",
                                  sink_kind="cascode"), out)
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
