from dataclasses import dataclass

from .. import tech
from ..draw import Drawing, cuts, grow, snap
from ..netlist import Subckt
from ..tech import BUS, VIA, VIA_PAD
from .guard_ring import draw_ring
from .mosfet import RING_MARGIN, diffusion

MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
OUTPUTS_MAX = 4
RATIO_MAX = 32
FINGERS_MAX = 16

# VERTICAL PLAN (um)
RAIL_STRAP = (-0.45, -0.15)
BUS_PITCH = 0.45
BUS_CLEAR = 0.35  # gate bar to the first bus edge
BUS_GAP = 0.6  # last drain bus to the first source bus, centre to centre less one pitch
ROW_GAP = 0.5  # last source bus to the cascode diffusion
STRAP = (0.2, 0.5)  # drain strap above the gate contacts
PAD = (0.29, 0.32)
SIDE = 0.6  # columns to the IN tie, and tie to tie


@dataclass(frozen=True)
class Params:
    model: str
    w: float  # per finger
    l: float
    ratio: tuple  # output units per input unit, one entry per output
    cascode_w: float
    cascode_l: float
    fingers: int = 2  # per unit
    plain: tuple = ()  # outputs, counted from 1, whose main device drives the output with no cascode


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def check(params):
    if params.model not in MODELS:
        raise ValueError(f"model = {params.model!r}: allowed are {', '.join(MODELS)}")
    model = tech.model(params.model)
    for name in ("w", "cascode_w"):
        tech.check_range(name, getattr(params, name), model.w_min, model.w_max)
    for name in ("l", "cascode_l"):
        tech.check_range(name, getattr(params, name), model.l_min, model.l_max)
    for name in ("w", "l", "cascode_w", "cascode_l"):
        if not tech.on_grid(getattr(params, name)):
            raise ValueError(f"{name} = {getattr(params, name):g} um: must lie on the {tech.GRID:g} um grid")

    ratio = params.ratio
    if not isinstance(ratio, tuple) or not 1 <= len(ratio) <= OUTPUTS_MAX:
        raise ValueError(f"ratio = {ratio!r}: must be a tuple of 1 to {OUTPUTS_MAX} whole numbers, one per output")
    for value in ratio:
        if not _whole(value) or not 1 <= value <= RATIO_MAX:
            raise ValueError(f"ratio = {ratio!r}: each entry must be a whole number from 1 to {RATIO_MAX}")
    fingers = params.fingers
    if not _whole(fingers) or fingers % 2 or not 2 <= fingers <= FINGERS_MAX:
        raise ValueError(f"fingers = {fingers!r}: must be an even whole number from 2 to {FINGERS_MAX}")

    plain = params.plain
    if not isinstance(plain, tuple) or len(set(plain)) != len(plain) or not all(
            _whole(output) and 1 <= output <= len(ratio) for output in plain):
        raise ValueError(f"plain = {plain!r}: must be a tuple of distinct output numbers from 1 to {len(ratio)}")

    odd = [count for count in pairs(params) if count % 2]
    if len(odd) > 1:
        raise ValueError(f"fingers = {fingers}: with ratio {ratio}, {len(odd)} devices have an odd number of "
                         f"finger pairs, and a common centroid allows one at most")
    return model


def names(params):
    """The input, then each output: the drain net of each cascode."""
    return ["IN"] + [f"OUT{k + 1}" for k in range(len(params.ratio))]


def ports(params):
    return names(params) + ["VC", "RAIL"]


def units(params):
    """Units of the input device, then of each output."""
    return (1,) + params.ratio


def pairs(params):
    """Finger pairs of each main device; the two fingers of a pair share one drain column."""
    return [count * params.fingers // 2 for count in units(params)]


def arrangement(counts):
    """Device of each finger pair along the main row, a palindrome so every centroid lies at the row's centre."""
    entries = []
    for device, count in enumerate(counts):
        entries += [((i + 0.5) / (count // 2), device) for i in range(count // 2)]
    half = [device for _, device in sorted(entries)]
    middle = [device for device, count in enumerate(counts) if count % 2]
    return half + middle + half[::-1]


def netlist(name, params):
    model = check(params)
    subckt = Subckt(name, ports(params))
    plain = {names(params)[output] for output in params.plain}
    # The junctions are a mosfet's of as many fingers. In the main row the outer source columns belong to the
    # dummies, so each main device's lines give one source column more than it draws, all on RAIL.
    for drain, count in zip(names(params), units(params)):
        inner = drain if drain in plain else f"D{drain}"
        fingers = count * params.fingers
        junctions = diffusion(params.model, params.w, params.l, fingers)
        for finger in range(fingers):
            subckt.device(f"M{drain}_{finger + 1}", (inner, "IN", "RAIL", "RAIL"), model.spice,
                          w=params.w, l=params.l, **junctions)
    for drain, count in zip(names(params), units(params)):
        if drain in plain:
            continue
        fingers = count * params.fingers
        junctions = diffusion(params.model, params.cascode_w, params.cascode_l, fingers)
        for finger in range(fingers):
            subckt.device(f"MC{drain}_{finger + 1}", (drain, "VC", f"D{drain}", "RAIL"), model.spice,
                          w=params.cascode_w, l=params.cascode_l, **junctions)
    alone = diffusion(params.model, params.w, params.l, 1)
    for dummy in range(2):
        subckt.device(f"MD{dummy + 1}", ("RAIL",) * 4, model.spice, w=params.w, l=params.l, **alone)
    return subckt


# ROW GEOMETRY
class Row:
    """Fingers on one diffusion from x0, bottom edge at y0, with the gate contacts above."""

    def __init__(self, drawing, x0, y0, w, l, fingers):
        rules = tech.LV
        self.drawing, self.x0, self.y0, self.w, self.l = drawing, x0, y0, w, l
        end = rules.licon_gate_space + rules.licon + rules.licon_diff_enclosure
        pitch = l + rules.licon + 2 * rules.licon_gate_space
        self.length = 2 * end + fingers * l + (fingers - 1) * (pitch - l)
        self.gates = [round(x0 + end + i * pitch, 6) for i in range(fingers)]
        self.columns = [snap(x0 + end - rules.licon_gate_space - rules.licon / 2 + i * pitch)
                        for i in range(fingers + 1)]
        top = y0 + w
        self.head = (top + rules.poly_licon_diff_space, top + rules.poly_licon_diff_space + rules.licon)
        self.bar = (top + 0.11, self.head[1] + rules.licon_poly_enclosure)  # poly joining the gates
        self.licon_rows = cuts(y0 + rules.licon_diff_enclosure, top - rules.licon_diff_enclosure,
                               rules.licon, rules.licon_space)
        half = rules.licon / 2
        self.mcon_rows = cuts(self.licon_rows[0] - half, self.licon_rows[-1] + half, rules.mcon, rules.mcon_space)
        self.metal = (self.mcon_rows[0] - half - rules.met1_mcon_end, self.mcon_rows[-1] + half + rules.met1_mcon_end)

    @property
    def diffusion(self):
        return (self.x0, self.y0, self.x0 + self.length, self.y0 + self.w)

    def centre(self, gate):
        return snap(self.gates[gate] + self.l / 2)

    def draw_diffusion(self):
        self.drawing.box(tech.DIFF, *self.diffusion)

    def draw_column(self, x):
        rules = tech.LV
        half = rules.licon / 2
        for y in self.licon_rows:
            cut(self.drawing, tech.LICON, x, y)
        for y in self.mcon_rows:
            cut(self.drawing, tech.MCON, x, y)
        self.drawing.box(tech.LI, x - half, self.licon_rows[0] - half - rules.li_licon_end,
                         x + half, self.licon_rows[-1] + half + rules.li_licon_end)

    def draw_gate(self, gate, low=None, high=None):
        rules = tech.LV
        x0 = self.gates[gate]
        self.drawing.box(tech.POLY, x0, low if low is not None else self.y0 - rules.poly_endcap,
                         x0 + self.l, high if high is not None else self.bar[1])

    def draw_contacted_gates(self, first, last):
        for gate in range(first, last + 1):
            self.draw_gate(gate)
            cut(self.drawing, tech.LICON, self.centre(gate), sum(self.head) / 2)

def markers(start, end, implant):
    """Implant over the diffusions from row start to row end, and LVTN over their gates."""
    rules = tech.LV
    top = start.y0 + start.w
    start.drawing.box(implant, *grow((start.x0, start.y0, end.diffusion[2], top), rules.implant_enclosure))
    gates = (start.gates[0], start.y0, end.gates[-1] + end.l, top)
    start.drawing.box(tech.LVTN, *grow(gates, rules.lvtn_enclosure))


def gate_bar(start, first, end, last):
    """Poly bar and NPC over the contacted gates from gate first of row start to gate last of row end."""
    rules = tech.LV
    half = rules.licon / 2
    drawing = start.drawing
    drawing.box(tech.POLY, start.gates[first], start.bar[0], end.gates[last] + end.l, start.bar[1])
    drawing.box(tech.NPC, start.centre(first) - half - rules.npc_enclosure, start.y0 + start.w + rules.npc_gate_space,
                end.centre(last) + half + rules.npc_enclosure, start.head[1] + rules.npc_enclosure)


def cut(drawing, layer, x, y, size=None):
    half = (size or tech.LV.licon) / 2
    drawing.box(layer, x - half, y - half, x + half, y + half)


def via(drawing, x, y):
    cut(drawing, tech.VIA1, x, y, VIA)
    drawing.box(tech.MET1, x - VIA_PAD[0] / 2, y - VIA_PAD[1] / 2, x + VIA_PAD[0] / 2, y + VIA_PAD[1] / 2)


def met1_column(drawing, x, y0, y1):
    reach = tech.LV.licon / 2 + tech.LV.met1_mcon_enclosure
    drawing.box(tech.MET1, x - reach, y0, x + reach, y1)


def pad(drawing, x, y):
    """mcon from li to a met1 pad of the least met1 area."""
    cut(drawing, tech.MCON, x, y)
    drawing.box(tech.MET1, x - PAD[0] / 2, y - PAD[1] / 2, x + PAD[0] / 2, y + PAD[1] / 2)


def cascode_mirror(layout, name, params):
    model = check(params)
    if params.plain:
        raise ValueError(f"plain = {params.plain!r}: plain outputs are in the netlist only and are not drawn yet")
    rules = tech.LV
    half = rules.licon / 2
    drawing = Drawing(layout, name)
    implant = tech.NSDM if model.polarity == "n" else tech.PSDM
    drains_of = names(params)
    devices = len(drains_of)

    # MAIN ROW
    # A dummy finger at each end, then the finger pairs in common-centroid order
    order = arrangement(pairs(params))
    main = Row(drawing, 0.0, 0.0, params.w, params.l, 2 * len(order) + 2)
    main.draw_diffusion()
    markers(main, main, implant)
    last = len(main.gates) - 1
    main.draw_contacted_gates(1, last - 1)
    gate_bar(main, 1, main, last - 1)
    drains = {device: [] for device in range(devices)}
    for i, x in enumerate(main.columns):
        main.draw_column(x)
        if 2 <= i <= last - 1 and i % 2 == 0:
            drains[order[i // 2 - 1]].append(x)
        else:
            met1_column(drawing, x, RAIL_STRAP[0], main.metal[1])

    # dummy gates contacted below the row, onto the rail strap
    head = (-rules.poly_licon_diff_space - rules.licon, -rules.poly_licon_diff_space)
    for gate in (0, last):
        x = main.centre(gate)
        main.draw_gate(gate, head[0] - rules.licon_poly_enclosure, params.w + rules.poly_endcap)
        cut(drawing, tech.LICON, x, sum(head) / 2)
        cut(drawing, tech.MCON, x, sum(head) / 2)
        drawing.box(tech.LI, x - half - rules.li_licon_end, head[0], x + half + rules.li_licon_end, head[1])
        drawing.box(tech.NPC, x - half - rules.npc_enclosure, head[0] - rules.npc_enclosure,
                    x + half + rules.npc_enclosure, head[1] + rules.npc_enclosure)
    reach = half + rules.met1_mcon_enclosure
    drawing.box(tech.MET1, main.columns[0] - reach, RAIL_STRAP[0], main.columns[-1] + reach, RAIL_STRAP[1])

    # DRAIN AND SOURCE BUSES
    drain_buses = [main.bar[1] + BUS_CLEAR + BUS / 2 + k * BUS_PITCH for k in range(devices)]
    source_buses = [drain_buses[-1] + BUS_GAP + (k + 1) * BUS_PITCH for k in range(devices)]
    for device, columns in drains.items():
        for x in columns:
            met1_column(drawing, x, main.metal[0], drain_buses[device])
            via(drawing, x, drain_buses[device])

    # CASCODE ROW
    # one diffusion a device, input first, with every gate on the VC strap
    y0 = source_buses[-1] + BUS / 2 + ROW_GAP
    counts = [count * params.fingers for count in units(params)]
    width = sum(Row(drawing, 0, y0, params.cascode_w, params.cascode_l, count).length for count in counts)
    width += rules.diff_space * (devices - 1)
    x = snap(main.length / 2 - width / 2)
    groups = []
    for count in counts:
        group = Row(drawing, x, y0, params.cascode_w, params.cascode_l, count)
        groups.append(group)
        x = snap(group.diffusion[2] + rules.diff_space)
    sources = {device: [] for device in range(devices)}
    for device, group in enumerate(groups):
        group.draw_diffusion()
        group.draw_contacted_gates(0, len(group.gates) - 1)
        for i, x in enumerate(group.columns):
            group.draw_column(x)
            if i % 2 == 0:
                sources[device].append(x)
                met1_column(drawing, x, source_buses[device], group.metal[1])
                via(drawing, x, source_buses[device])
        strap = (group.head[1] + STRAP[0], group.head[1] + STRAP[1])
        outputs = group.columns[1::2]
        for x in outputs:
            met1_column(drawing, x, group.metal[0], strap[1])
        drawing.box(tech.MET1, outputs[0] - reach, strap[0], outputs[-1] + reach, strap[1])
        drawing.label(tech.MET1, drains_of[device], (outputs[0] + outputs[-1]) / 2, sum(strap) / 2)

    first, final = groups[0], groups[-1]
    markers(first, final, implant)
    gate_bar(first, 0, final, len(final.gates) - 1)

    # VC PAD
    vc = snap(final.columns[-1] + SIDE)
    drawing.box(tech.LI, first.centre(0) - half - rules.li_licon_end, first.head[0],
                vc + half + rules.li_licon_end, first.head[1])
    pad(drawing, vc, sum(first.head) / 2)
    drawing.label(tech.MET1, "VC", vc, sum(first.head) / 2)

    # IN TIE
    # the main gates' li strap runs left over the dummy to a pad, and met1 climbs to the input cascode's drain strap
    tie = snap(min(main.columns[0], first.columns[0]) - SIDE)
    drawing.box(tech.LI, tie - half - rules.li_licon_end, main.head[0],
                main.centre(last - 1) + half + rules.li_licon_end, main.head[1])
    pad(drawing, tie, sum(main.head) / 2)
    strap = (first.head[1] + STRAP[0], first.head[1] + STRAP[1])
    drawing.box(tech.MET1, tie - VIA_PAD[0] / 2, sum(main.head) / 2, tie + VIA_PAD[0] / 2, strap[1])
    drawing.box(tech.MET1, tie - VIA_PAD[0] / 2, strap[0], first.columns[1], strap[1])

    # TIES BETWEEN THE BUSES
    right = max(main.columns[-1], final.columns[-1])
    for device in range(devices):
        x = snap(right + SIDE * (device + 1))
        low, high = drain_buses[device], source_buses[device]
        drawing.box(tech.MET1, x - VIA_PAD[0] / 2, low, x + VIA_PAD[0] / 2, high)
        via(drawing, x, low)
        via(drawing, x, high)
        margin = VIA_PAD[0] / 2 + 0.03
        for y, columns in ((low, drains[device]), (high, sources[device])):
            drawing.box(tech.MET2, min(columns) - margin, y - BUS / 2, x + margin, y + BUS / 2)

    # RING
    # the rail strap runs down into the ring's met1, so sources, dummies and bulk share one net
    box = drawing.bbox(tech.DIFF, tech.POLY, tech.LI, tech.MET1, tech.MET2, tech.NSDM, tech.PSDM, tech.LVTN, tech.NPC)
    inner = tuple(snap(value) for value in grow(box, RING_MARGIN))
    kind = "p" if model.polarity == "n" else "n"
    draw_ring(drawing, kind, inner, "RAIL")
    drawing.box(tech.MET1, main.columns[0] - reach, inner[1] - rules.tap_width / 2, main.columns[-1] + reach,
                RAIL_STRAP[1])
    return drawing.cell, netlist(name, params)
