from dataclasses import dataclass

from .. import tech
from ..draw import Drawing, grow, snap
from ..netlist import Subckt
from ..tech import BUS, VIA_PAD
from .guard_ring import draw_ring
from .mosfet import RING_MARGIN
from .row import Row, cut, gate_bar, junctions, markers, met1_column, via

MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
OUTPUTS_MAX = 4
RATIO_MAX = 32
FINGERS_MAX = 16
DUMMIES = ("MD1", "MD2")

# VERTICAL PLAN (um)
RAIL_STRAP = (-0.45, -0.15)
BUS_PITCH = 0.45
BUS_CLEAR = 0.35  # gate bar to the first bus edge
BUS_GAP = 0.6  # last drain bus to the first source bus, centre to centre less one pitch
ROW_GAP = 0.5  # last source bus to the cascode diffusion
STRAP = (0.2, 0.5)  # drain strap above the gate contacts
PAD = (0.29, 0.32)
PLAIN_PAD = 0.45  # a plain output's met1 above its drain bus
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
    main, cascodes = rows(params)
    fingers = {drain: count * params.fingers for drain, count in zip(names(params), units(params))}
    geometry = junctions([main], {**fingers, **{dummy: 1 for dummy in DUMMIES}})
    cascode_geometry = junctions(cascodes.values(), {drain: fingers[drain] for drain in cascodes})
    for drain in names(params):
        inner = f"D{drain}" if drain in cascodes else drain
        for finger in range(fingers[drain]):
            subckt.device(f"M{drain}_{finger + 1}", (inner, "IN", "RAIL", "RAIL"), model.spice,
                          w=params.w, l=params.l, **geometry[drain])
    for drain in cascodes:
        for finger in range(fingers[drain]):
            subckt.device(f"MC{drain}_{finger + 1}", (drain, "VC", f"D{drain}", "RAIL"), model.spice,
                          w=params.cascode_w, l=params.cascode_l, **cascode_geometry[drain])
    for dummy in DUMMIES:
        subckt.device(dummy, ("RAIL",) * 4, model.spice, w=params.w, l=params.l, **geometry[dummy])
    return subckt


def rows(params):
    """The main row, a dummy finger at each end and the finger pairs in common-centroid order between, and
    {drain: row} of the cascodes, one diffusion a cascoded device in the order IN, OUT1, OUT2 above it."""
    model = check(params)
    rules = model.rules
    drains = names(params)
    gates = [DUMMIES[0]]
    for device in arrangement(pairs(params)):
        gates += [drains[device]] * 2
    main = Row(rules, params.w, params.l, gates + [DUMMIES[1]], first="D")

    plain = {drains[output] for output in params.plain}
    y0 = buses(main, params)[1][-1] + BUS / 2 + ROW_GAP
    counts = {drain: count * params.fingers for drain, count in zip(drains, units(params)) if drain not in plain}
    width = sum(Row(rules, params.cascode_w, params.cascode_l, ("M",) * count).length for count in counts.values())
    width += rules.diff_space * (len(counts) - 1)
    x = snap(main.length / 2 - width / 2)
    cascodes = {}
    for drain, count in counts.items():
        cascodes[drain] = Row(rules, params.cascode_w, params.cascode_l, (drain,) * count, x0=x, y0=y0, first="S")
        x = snap(cascodes[drain].diffusion[2] + rules.diff_space)
    return main, cascodes


# WIRING
def pad(drawing, x, y):
    """mcon from li to a met1 pad of the least met1 area."""
    cut(drawing, tech.MCON, x, y)
    drawing.box(tech.MET1, x - PAD[0] / 2, y - PAD[1] / 2, x + PAD[0] / 2, y + PAD[1] / 2)


def buses(main, params):
    """y of each device's drain bus above the main row, and of each cascoded device's source bus above those."""
    devices = len(units(params))
    cascoded = devices - len(params.plain)
    drain = [main.bar[1] + BUS_CLEAR + BUS / 2 + k * BUS_PITCH for k in range(devices)]
    source = [drain[-1] + BUS_GAP + (k + 1) * BUS_PITCH for k in range(cascoded)]
    return drain, source


def cascode_mirror(layout, name, params):
    model = check(params)
    rules = model.rules
    half = rules.licon / 2
    reach = half + rules.met1_mcon_enclosure
    drawing = Drawing(layout, name)
    drains_of = names(params)
    main, cascodes = rows(params)
    drain_buses, source_buses = buses(main, params)
    source_bus = dict(zip(cascodes, source_buses))

    # MAIN ROW
    main.draw_diffusion(drawing)
    markers(drawing, [main], model)
    last = len(main.gates) - 1
    main.draw_contacted_gates(drawing, 1, last - 1)
    gate_bar(drawing, main, 1, main, last - 1)
    drains = {drain: [] for drain in drains_of}
    for i, x in enumerate(main.columns):
        main.draw_column(drawing, x)
        if main.is_drain(i) and 0 < i <= last:
            drains[main.devices[i]].append(x)
        else:
            met1_column(drawing, x, RAIL_STRAP[0], main.metal[1])

    # dummy gates contacted below the row, onto the rail strap
    head = (-rules.poly_licon_diff_space - rules.licon, -rules.poly_licon_diff_space)
    for gate in (0, last):
        x = main.centre(gate)
        main.draw_gate(drawing, gate, head[0] - rules.licon_poly_enclosure, params.w + rules.poly_endcap)
        cut(drawing, tech.LICON, x, sum(head) / 2)
        cut(drawing, tech.MCON, x, sum(head) / 2)
        drawing.box(tech.LI, x - half - rules.li_licon_end, head[0], x + half + rules.li_licon_end, head[1])
        drawing.box(tech.NPC, x - half - rules.npc_enclosure, head[0] - rules.npc_enclosure,
                    x + half + rules.npc_enclosure, head[1] + rules.npc_enclosure)
    drawing.box(tech.MET1, main.columns[0] - reach, RAIL_STRAP[0], main.columns[-1] + reach, RAIL_STRAP[1])

    # DRAIN BUSES
    for device, drain in enumerate(drains_of):
        for x in drains[drain]:
            met1_column(drawing, x, main.metal[0], drain_buses[device])
            via(drawing, x, drain_buses[device])

    # CASCODE ROW
    # one diffusion a cascoded device, input first, with every gate on the VC strap
    sources = {drain: [] for drain in cascodes}
    for drain, group in cascodes.items():
        group.draw_diffusion(drawing)
        group.draw_contacted_gates(drawing, 0, len(group.gates) - 1)
        for i, x in enumerate(group.columns):
            group.draw_column(drawing, x)
            if not group.is_drain(i):
                sources[drain].append(x)
                met1_column(drawing, x, source_bus[drain], group.metal[1])
                via(drawing, x, source_bus[drain])
        strap = (group.head[1] + STRAP[0], group.head[1] + STRAP[1])
        outputs = group.columns[1::2]
        for x in outputs:
            met1_column(drawing, x, group.metal[0], strap[1])
        drawing.box(tech.MET1, outputs[0] - reach, strap[0], outputs[-1] + reach, strap[1])
        drawing.label(tech.MET1, drain, (outputs[0] + outputs[-1]) / 2, sum(strap) / 2)

    groups = list(cascodes.values())
    first, final = groups[0], groups[-1]
    markers(drawing, groups, model)
    gate_bar(drawing, first, 0, final, len(final.gates) - 1)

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
    # a cascoded device's drain bus climbs to its source bus; a plain output ends on a labelled met1 pad
    right = max(main.columns[-1], final.columns[-1])
    margin = VIA_PAD[0] / 2 + 0.03
    for device, drain in enumerate(drains_of):
        x = snap(right + SIDE * (device + 1))
        low = drain_buses[device]
        via(drawing, x, low)
        drawing.box(tech.MET2, min(drains[drain]) - margin, low - BUS / 2, x + margin, low + BUS / 2)
        if drain not in cascodes:
            drawing.box(tech.MET1, x - VIA_PAD[0] / 2, low - VIA_PAD[1] / 2, x + VIA_PAD[0] / 2, low + PLAIN_PAD)
            drawing.label(tech.MET1, drain, x, low)
            continue
        high = source_bus[drain]
        drawing.box(tech.MET1, x - VIA_PAD[0] / 2, low, x + VIA_PAD[0] / 2, high)
        via(drawing, x, high)
        drawing.box(tech.MET2, min(sources[drain]) - margin, high - BUS / 2, x + margin, high + BUS / 2)

    # RING
    # the rail strap runs down into the ring's met1, so sources, dummies and bulk share one net
    box = drawing.bbox(tech.DIFF, tech.POLY, tech.LI, tech.MET1, tech.MET2, tech.NSDM, tech.PSDM, tech.LVTN, tech.NPC)
    inner = tuple(snap(value) for value in grow(box, RING_MARGIN))
    kind = "p" if model.polarity == "n" else "n"
    draw_ring(drawing, kind, inner, "RAIL")
    drawing.box(tech.MET1, main.columns[0] - reach, inner[1] - rules.tap_width / 2, main.columns[-1] + reach,
                RAIL_STRAP[1])
    return drawing.cell, netlist(name, params)
