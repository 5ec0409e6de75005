import argparse
import collections
import pathlib
import sys
import tomllib
from dataclasses import dataclass

from .. import tech
from ..netlist import Subckt, fmt
from ..primitives import cascode_mirror, diff_pair, mim_array, mosfet
from ..sim.models import ROOT

NAME = "miller_opamp"
PORTS = ("INP", "INN", "OUT", "IBIAS", "VDD", "VSS")
VARIANTS = ("a", "b", "c", "d")
RESULT = ROOT / "sizing" / "result.toml"

# TOPOLOGIES
# A and B: lvt NMOS pair, native cascodes, PMOS second stage; C: the flipped one with a PMOS pair in its own well;
# D: native pair. The sizing searches the choices each one allows.
FAMILY = {"a": "n", "b": "n", "c": "p", "d": "n"}
COMPENSATION = {
    "a": ("indirect",),
    "b": ("nulling_replica",),
    "c": ("indirect",),
    "d": ("indirect", "nulling_replica", "nulling_vdd"),
}
STAGES = ("cascode", "plain")  # a load, or the second stage's sink or source
WELLS = ("tail", "replica")  # a PMOS pair's own well: on its common source, or from a diode off VDD (R13)
MODELS = {
    ("a", "pair"): ("nfet_01v8_lvt",), ("b", "pair"): ("nfet_01v8_lvt",), ("c", "pair"): ("pfet_01v8_lvt",),
    ("d", "pair"): ("nfet_03v3_nvt",),
    ("a", "cascode"): ("nfet_03v3_nvt",), ("b", "cascode"): ("nfet_03v3_nvt",), ("c", "cascode"): ("pfet_01v8_lvt",),
    ("d", "cascode"): ("nfet_03v3_nvt", "nfet_01v8_lvt"),
    ("a", "vbn"): ("nfet_03v3_nvt", "nfet_01v8_lvt"), ("b", "vbn"): ("nfet_03v3_nvt", "nfet_01v8_lvt"),
    ("c", "vbn"): ("pfet_01v8_lvt",), ("d", "vbn"): ("nfet_03v3_nvt", "nfet_01v8_lvt"),
}

# Fields of each part; a count of units may be 0 only where it says so
FET = ("w", "l", "fingers")
MIRROR = ("w", "l", "cascode_w", "cascode_l", "fingers")
COUNTS = ("fingers", "tail", "ratio", "feed", "rows", "columns", "units")
ZERO_ALLOWED = {("bleed", "units")}


def fields(variant, sizing):
    """{part: fields} that a variant's sizing must hold, given its choices."""
    found = {
        "pair": ("model",) + FET,
        "cascode": ("model",) + FET,
        "vbn": ("model",) + FET + ("feed",),
        "load": MIRROR if sizing.get("load_kind") == "cascode" else FET,
        "bleed": ("units",),
        "second": FET,
        "sink": MIRROR + ("ratio", "feed"),
        "bias": MIRROR + ("tail",),
        "source": FET,
        "vcn": FET,
        "cc": ("w", "l", "rows", "columns"),
    }
    if sizing.get("load_kind") == "cascode":
        found["vcp"] = FET
    if sizing.get("load_kind") == "cascode" or sizing.get("compensation") == "nulling_replica":
        found["replica"] = ("fingers", "units")
    if FAMILY.get(variant) == "p":
        found["vcs"] = FET
    if FAMILY.get(variant) == "p" and sizing.get("well_kind") == "replica":
        found["vw"] = FET + ("feed",)
    if str(sizing.get("compensation", "")).startswith("nulling"):
        found["nulling"] = FET
    if sizing.get("compensation") == "nulling_replica":
        found["nulling_replica"] = FET
    return found


class SizingError(ValueError):
    pass


def read_toml(path, error=SizingError):
    """A TOML file's table; a missing or garbled file raises error with the path."""
    path = pathlib.Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as found:
        raise error(f"{path}: {found.strerror}") from None
    except tomllib.TOMLDecodeError as found:
        raise error(f"{path}: {found}") from None


def _read(path):
    """The sizing result's table and its checked sizings, {variant: sizing}."""
    path = pathlib.Path(path)
    table = read_toml(path)
    chosen = table.get("chosen")
    if chosen not in VARIANTS:
        raise SizingError(f"{path}: chosen = {chosen!r}: must be one of {', '.join(VARIANTS)}")
    if chosen not in table:
        raise SizingError(f"{path}: no [{chosen}] table")
    found = {variant: check(variant, table[variant], path) for variant in VARIANTS if variant in table}
    return table, found


def load(path=RESULT):
    """{variant: sizing} of every variant in a sizing result, each checked for its fields and their types."""
    return _read(path)[1]


def chosen(path=RESULT):
    return _read(path)[0]["chosen"]


def check(variant, sizing, where="sizing"):
    if variant not in VARIANTS:
        raise SizingError(f"variant = {variant!r}: must be one of {', '.join(VARIANTS)}")
    for key, allowed in (("compensation", COMPENSATION[variant]), ("load_kind", STAGES), ("sink_kind", STAGES)):
        if sizing.get(key) not in allowed:
            raise SizingError(f"{where}: {variant}.{key} = {sizing.get(key)!r}: must be one of {', '.join(allowed)}")
    if FAMILY[variant] == "p":
        if sizing.get("well_kind", WELLS[0]) not in WELLS:
            raise SizingError(f"{where}: {variant}.well_kind = {sizing.get('well_kind')!r}: must be one of "
                              f"{', '.join(WELLS)}")
    elif "well_kind" in sizing:
        raise SizingError(f"{where}: {variant}.well_kind: an NMOS pair has no well of its own")
    # kept for the review's failing cases (R24, R26); the study never sets them
    for key, allowed in (("tail_kind", ("plain", "cascode")), ("vbn_ref", ("tail", "rail"))):
        if sizing.get(key, allowed[0]) not in allowed:
            raise SizingError(f"{where}: {variant}.{key} = {sizing.get(key)!r}: must be one of {', '.join(allowed)}")
    vcm = sizing.get("vcm")
    if not isinstance(vcm, (int, float)) or isinstance(vcm, bool) or not 0 < vcm < 1.2:
        raise SizingError(f"{where}: {variant}.vcm = {vcm!r}: must be a number between 0 and 1.2 V")
    for part, names in fields(variant, sizing).items():
        if not isinstance(sizing.get(part), dict):
            raise SizingError(f"{where}: no [{variant}.{part}] table")
        for name in names:
            value = sizing[part].get(name)
            if name == "model":
                allowed = MODELS[(variant, part)]
                ok = value in allowed
                kind = f"one of {', '.join(allowed)}"
            elif name in COUNTS:
                least = 0 if (part, name) in ZERO_ALLOWED else 1
                ok = isinstance(value, int) and not isinstance(value, bool) and value >= least
                kind = "a whole number" + (" from 0" if least == 0 else " above zero")
            else:
                ok = isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
                kind = "a number above zero"
            if not ok:
                raise SizingError(f"{where}: {variant}.{part}.{name} = {value!r}: must be {kind}")
    return sizing


# PARTS
def parts(variant, sizing):
    """(instance, subcircuit, nets) of every primitive in the op-amp."""
    return [(instance, writer(f"{NAME}_{instance}", params), nets) for instance, writer, params, nets in plan(variant, sizing)]


def plan(variant, sizing):
    """(instance, netlist function, parameters, nets) of every primitive in the op-amp."""
    check(variant, sizing)
    n = FAMILY[variant] == "n"
    nmos, pmos = "nfet_01v8_lvt", "pfet_01v8_lvt"
    top, bottom = ("VDD", "VSS") if n else ("VSS", "VDD")  # rail of the load and M6, rail of the pair's side
    near, far = (pmos, nmos) if n else (nmos, pmos)  # model of the load and M6, of the sink or source
    compensation = sizing["compensation"]

    def fet(part, model=None, units=1, size=None):
        size = size or sizing[part]
        return mosfet.Params(model or size["model"], size["w"], size["l"], size["fingers"] * units)

    def mirror(part, model, ratio, plain=()):
        size = sizing[part]
        return cascode_mirror.Params(model, size["w"], size["l"], ratio, size["cascode_w"], size["cascode_l"],
                                     size["fingers"], plain)

    pair = sizing["pair"]
    well = "VW" if sizing.get("well_kind") == "replica" else "TAIL"
    cc = sizing["cc"]
    replica = sizing.get("replica")
    nulling_replica = compensation == "nulling_replica"
    found = [
        # SIGNAL PATH
        ("pair", diff_pair.netlist, diff_pair.Params(pair["w"], pair["l"], pair["fingers"], pair["model"]),
         ["D1", "D2", "INP", "INN", "TAIL", bottom if n else well]),
        ("mc1", mosfet.netlist, fet("cascode"), ["X", "VBN", "D1", bottom]),
        ("mc2", mosfet.netlist, fet("cascode"), ["M", "VBN", "D2", bottom]),
        ("m6", mosfet.netlist, fet("second", near), ["OUT", "X", top, top]),
        ("cc", mim_array.netlist, mim_array.Params(cc["w"], cc["l"], cc["rows"], cc["columns"]),
         ["Y" if compensation.startswith("nulling") else "D1", "OUT"]),
    ]
    if sizing["load_kind"] == "cascode":
        found.append(("load", cascode_mirror.netlist, mirror("load", near, (1,)), ["M", "X", "VCP", top]))
    else:
        found += [("m3", mosfet.netlist, fet("load", near), ["M", "M", top, top]),
                  ("m4", mosfet.netlist, fet("load", near), ["X", "M", top, top])]
    sink_plain = (1,) if sizing["sink_kind"] == "plain" else ()

    # The cascodes' gate rides a diode on the tail node, so it follows the pair's common source.
    reference = "TAIL" if sizing.get("vbn_ref", "tail") == "tail" else bottom
    found.append(("vbn", mosfet.netlist, fet("vbn"), ["VBN", "VBN", reference, bottom]))
    bleed = sizing["bleed"]["units"]
    if n:
        # BIAS: IBIAS into an NMOS diode, PMOS units from VBP
        sinks = (sizing["bias"]["tail"], 1)
        if "replica" in sizing:
            sinks += (replica["units"] + (1 if nulling_replica else 0),)
        plain = tuple(range(2 if sizing.get("tail_kind", "plain") == "cascode" else 1, len(sinks) + 1))
        found += [
            ("bias", cascode_mirror.netlist, mirror("bias", nmos, sinks, plain),
             ["IBIAS", "TAIL", "VBP"] + (["VCP" if sizing["load_kind"] == "cascode" else "XR"] if len(sinks) == 3 else [])
             + ["VCN", "VSS"]),
            ("pref", mosfet.netlist, fet("source", pmos), ["VBP", "VBP", "VDD", "VDD"]),
            ("svcn", mosfet.netlist, fet("source", pmos), ["VCN", "VBP", "VDD", "VDD"]),
            ("vcn", mosfet.netlist, fet("vcn", nmos), ["VCN", "VCN", "VSS", "VSS"]),
            ("svbn", mosfet.netlist, fet("source", pmos, sizing["vbn"]["feed"]), ["VBN", "VBP", "VDD", "VDD"]),
            ("sink", cascode_mirror.netlist, mirror("sink", nmos, (sizing["sink"]["ratio"],), sink_plain),
             ["NS", "OUT", "VCN", "VSS"]),
            ("sns", mosfet.netlist, fet("source", pmos, sizing["sink"]["feed"]), ["NS", "VBP", "VDD", "VDD"]),
        ]
        if bleed:
            found += [("bleed1", mosfet.netlist, fet("source", pmos, bleed), ["X", "VBP", "VDD", "VDD"]),
                      ("bleed2", mosfet.netlist, fet("source", pmos, bleed), ["M", "VBP", "VDD", "VDD"])]
    else:
        # BIAS: IBIAS into an NMOS diode, whose units feed the PMOS reference, VBN, the source mirror and VCS
        sinks = (1, sizing["vbn"]["feed"], sizing["sink"]["feed"], 1)
        found += [
            ("bias", cascode_mirror.netlist, mirror("bias", nmos, sinks, (1, 2, 3, 4)),
             ["IBIAS", "VBP", "VBN", "NS", "VCS", "VCN", "VSS"]),
            ("pref", mosfet.netlist, fet("source", pmos), ["VBP", "VBP", "VDD", "VDD"]),
            ("tail", mosfet.netlist, fet("source", pmos, sizing["bias"]["tail"]), ["TAIL", "VBP", "VDD", "VDD"]),
            ("svcn", mosfet.netlist, fet("source", pmos), ["VCN", "VBP", "VDD", "VDD"]),
            ("vcn", mosfet.netlist, fet("vcn", nmos), ["VCN", "VCN", "VSS", "VSS"]),
            ("sink", cascode_mirror.netlist, mirror("sink", pmos, (sizing["sink"]["ratio"],), sink_plain),
             ["NS", "OUT", "VCS", "VDD"]),
            ("vcs", mosfet.netlist, fet("vcs", pmos), ["VCS", "VCS", "VDD", "VDD"]),
        ]
        if well == "VW":
            # The pair's well sits a PMOS diode's VSG under VDD, so it rises against the pair's source where
            # VSG is small (ff, hot) and falls under it where VSG is large (ss, cold): body effect then narrows
            # the spread of VSG1, finding R13.
            found += [("vw", mosfet.netlist, fet("vw", pmos), ["VW", "VW", "VDD", "VDD"]),
                      ("svw", mosfet.netlist, fet("bias", nmos, sizing["vw"]["feed"]), ["VW", "IBIAS", "VSS", "VSS"])]
        if bleed:
            # NMOS units of the bias, gated from its diode
            found += [("bleed1", mosfet.netlist, fet("bias", nmos, bleed), ["X", "IBIAS", "VSS", "VSS"]),
                      ("bleed2", mosfet.netlist, fet("bias", nmos, bleed), ["M", "IBIAS", "VSS", "VSS"])]

    # The load's cascode gate and MZ's gate hang from a replica of M6, so they follow the first-stage output.
    if replica:
        m6r = dict(sizing["second"], fingers=replica["fingers"])
        found.append(("m6r", mosfet.netlist, fet("second", near, size=m6r), ["XR", "XR", top, top]))
    if sizing["load_kind"] == "cascode":
        if n:
            found.append(("vcp", mosfet.netlist, fet("vcp", near), ["VCP", "VCP", "XR", "XR"]))
        else:
            found += [("vcp", mosfet.netlist, fet("vcp", near), ["VCP", "VCP", "XR", "VSS"]),
                      ("svr", mosfet.netlist, fet("source", pmos, replica["units"]), ["VCP", "VBP", "VDD", "VDD"])]
    if nulling_replica:
        found += [
            ("mz", mosfet.netlist, fet("nulling", "nfet_03v3_nvt"), ["Y", "VZ", "X", "VSS"]),
            ("svz", mosfet.netlist, fet("source", pmos), ["VZ", "VBP", "VDD", "VDD"]),
            ("mzr", mosfet.netlist, fet("nulling_replica", "nfet_03v3_nvt"), ["VZ", "VZ", "XR", "VSS"]),
        ]
    elif compensation == "nulling_vdd":
        # a native with its gate at VDD and its source on X, so its VGS is VSG6
        found.append(("mz", mosfet.netlist, fet("nulling", "nfet_03v3_nvt"), ["Y", "VDD", "X", "VSS"]))
    return found


# NETLIST
def merged(subckt):
    """Identical parallel fingers as one line with mult and m equal to their number (design review, R36)."""
    groups = collections.OrderedDict()
    for line in subckt.lines:
        name, rest = line.split(None, 1)
        groups.setdefault(rest, []).append(name)
    lines = [f"{names[0]} {rest}" + (f" mult={len(names)} m={len(names)}" if len(names) > 1 else "")
             for rest, names in groups.items()]
    return Subckt(subckt.name, subckt.ports, lines)


def netlist(variant, sizing, name=NAME, merge=False, parasitics=None):
    """The op-amp and one subcircuit a primitive instance, the op-amp first.

    merge writes parallel fingers as one line each, for the sizing's speed; parasitics, {net: farads}, adds the
    sizing's estimated wiring capacitance to VSS, which the signed-off netlist never holds.
    """
    found = parts(variant, sizing)
    top = Subckt(name, list(PORTS))
    subckts = []
    for instance, subckt, nets in found:
        if len(nets) != len(subckt.ports):
            raise SizingError(f"{instance}: {len(nets)} nets for the {len(subckt.ports)} ports of {subckt.name}")
        subckt = Subckt(subckt.name.replace(NAME, name, 1), subckt.ports, subckt.lines)
        subckts.append(merged(subckt) if merge else subckt)
        top.lines.append(f"X{instance} {' '.join(nets)} {subckt.name}")
    for net, value in (parasitics or {}).items():
        top.lines.append(f"CP{net} {net} VSS {fmt(value)}")
    return "".join([top.text()] + [subckt.text() for subckt in subckts])


@dataclass(frozen=True)
class Device:
    instance: str
    line: str  # name of the finger line in the primitive, the first of a merged group
    model: str
    w: float
    l: float
    m: int  # parallel fingers
    nets: tuple  # d, g, s, b in the op-amp's nets; a primitive's inner net is instance.net
    junctions: tuple = ()  # ad, as, pd and ps of one finger

    def path(self, dut):
        """ngspice's name of the device, for @path[param]."""
        return f"m.{dut}.x{self.instance}.{self.line}.m{tech.model(self.model).spice}".lower()


def devices(variant, sizing):
    """Every transistor of the op-amp, parallel fingers merged, dummies left out."""
    found = []
    for instance, subckt, nets in parts(variant, sizing):
        mapping = dict(zip(subckt.ports, nets))
        for line in merged(subckt).lines:
            words = line.split()
            at = next(i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            if "cap_mim" in words[at]:
                continue
            pins = tuple(mapping.get(net, f"{instance}.{net}") for net in words[1:at])
            if len(set(pins)) == 1:
                continue
            values = dict(word.split("=") for word in words[at + 1:])
            found.append(Device(instance, words[0], words[at].removeprefix("sky130_fd_pr__"), float(values["w"]),
                                float(values["l"]), int(values.get("m", 1)), pins,
                                tuple(float(values[key]) for key in ("ad", "as", "pd", "ps"))))
    return found


def write(out, path=RESULT):
    """miller_opamp_VARIANT.spice and the benches' parameter file params_VARIANT.spice in OUT/netlist for every
    variant of the result, or none if a sizing is bad."""
    sizings = load(path)
    texts = {variant: netlist(variant, sizing) for variant, sizing in sizings.items()}
    folder = pathlib.Path(out) / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for variant, text in texts.items():
        path = folder / f"{NAME}_{variant}.spice"
        path.write_text(f"* {NAME}, variant {variant.upper()}, written by brelay.opamp\n{text}")
        params = folder / f"params_{variant}.spice"
        params.write_text(f"* bench parameters of variant {variant.upper()}, written by brelay.opamp from the sizing "
                          f"result\n.param vcm={fmt(sizings[variant]['vcm'])}\n")
        written += [path, params]
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brelay.opamp.schematic")
    parser.add_argument("--sizing", default=RESULT, type=pathlib.Path)
    parser.add_argument("--out", default="build", type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        for path in write(args.out, args.sizing):
            print(path)
    except (SizingError, ValueError) as error:
        print(f"brelay.opamp.schematic: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
