from dataclasses import dataclass

from .. import tech
from ..draw import Drawing, Flipped, grow, snap
from ..netlist import Subckt
from ..tech import BUS, VIA_PAD
from .guard_ring import draw_ring
from .mosfet import RING_MARGIN
from .row import Row, cut, junctions, markers, met1_column, via

PORTS = ("D1", "D2", "G1", "G2", "S", "B")
MODEL = "nfet_01v8_lvt"
MODELS = ("nfet_01v8_lvt", "nfet_03v3_nvt", "pfet_01v8_lvt")
DRAWN = ("nfet_01v8_lvt", "nfet_03v3_nvt")
DUMMIES = ("MD1", "MD2", "MD3", "MD4")
FINGERS_MAX = 32

# VERTICAL PLAN OF THE UPPER HALF (um from the centre line)
SOURCE_STRAP = 0.2  # half height of the shared source strap
DRAIN_BUSES = (1.0, 0.55)  # near the row, far from it
DIFFUSION_BOTTOM = 1.35
GATE_BUSES = (0.75, 1.2)  # above the diffusion
TIE_STEP = 0.5  # dummy to first tie, and tie to tie


@dataclass(frozen=True)
class Params:
    w: float  # per finger
    l: float
    fingers: int = 4  # per device
    model: str = MODEL


def check(params):
    if params.model not in MODELS:
        raise ValueError(f"model = {params.model!r}: allowed are {', '.join(MODELS)}")
    model = tech.model(params.model)
    tech.check_range("w", params.w, model.w_min, model.w_max)
    tech.check_range("l", params.l, model.l_min, model.l_max)
    for name in ("w", "l"):
        if not tech.on_grid(getattr(params, name)):
            raise ValueError(f"{name} = {getattr(params, name):g} um: must lie on the {tech.GRID:g} um grid")
    fingers = params.fingers
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers % 2 or not 2 <= fingers <= FINGERS_MAX:
        raise ValueError(f"fingers = {fingers!r}: must be an even whole number from 2 to {FINGERS_MAX}")
    return model


def rows(fingers):
    """Device of each gate in the upper and lower row, ABBA over BAAB.

    Neighbours that share a drain column always belong to the same device.
    """
    upper = ["A" if i % 4 in (0, 3) else "B" for i in range(fingers)]
    lower = ["B" if device == "A" else "A" for device in upper]
    return upper, lower


def netlist(name, params):
    """B is the substrate for an NMOS pair and the pair's own well for a PMOS pair; the dummies are tied to it."""
    model = check(params)
    plan = Plan.of(params)
    geometry = junctions(plan.rows(), {"M1": params.fingers, "M2": params.fingers, **{dummy: 1 for dummy in DUMMIES}})
    subckt = Subckt(name, list(PORTS))
    for device, nets in (("M1", ("D1", "G1", "S", "B")), ("M2", ("D2", "G2", "S", "B"))):
        for finger in range(params.fingers):
            subckt.device(f"{device}_{finger + 1}", nets, model.spice, w=params.w, l=params.l, **geometry[device])
    for dummy in DUMMIES:
        subckt.device(dummy, ("B", "B", "B", "B"), model.spice, w=params.w, l=params.l, **geometry[dummy])
    return subckt


@dataclass(frozen=True)
class Plan:
    """The two rows and their dummies, each row in its own half's coordinates, and x of the ties and the ring."""

    upper: Row  # ABBA, drawn as it is
    lower: Row  # BAAB, drawn mirrored about the centre line
    dummies: tuple  # upper left, upper right, lower left, lower right
    drain_ties: tuple
    gate_ties: tuple
    inner: tuple  # x of the ring's inner box

    @classmethod
    def of(cls, params):
        rules = tech.model(params.model).rules
        device = {"A": "M1", "B": "M2"}
        upper, lower = (Row(rules, params.w, params.l, [device[gate] for gate in pattern], y0=DIFFUSION_BOTTOM,
                            first="D") for pattern in rows(params.fingers))
        dummy_length = Row(rules, params.w, params.l, ("MD",)).length
        lefts = (-rules.diff_space - dummy_length, upper.length + rules.diff_space)
        dummies = tuple(Row(rules, params.w, params.l, (name,), x0=x0, y0=DIFFUSION_BOTTOM, first="D")
                        for name, x0 in zip(DUMMIES, lefts + lefts))
        drain_ties = (lefts[0] - TIE_STEP, lefts[1] + dummy_length + TIE_STEP)
        gate_ties = (drain_ties[0] - TIE_STEP, drain_ties[1] + TIE_STEP)
        inner = (snap(gate_ties[0] - VIA_PAD[0] / 2 - RING_MARGIN), snap(gate_ties[1] + VIA_PAD[0] / 2 + RING_MARGIN))
        return cls(upper, lower, dummies, drain_ties, gate_ties, inner)

    def rows(self):
        return (self.upper, self.lower) + self.dummies


class Half:
    """The upper row in its own coordinates, or the lower row as its mirror image.

    The lower row holds BAAB under ABBA, so its mirror-image wiring carries the other device's nets.
    """

    def __init__(self, drawing, params, plan, lower):
        self.params, self.plan = params, plan
        self.model = tech.model(params.model)
        self.target = Flipped(drawing) if lower else drawing
        self.row = plan.lower if lower else plan.upper
        self.dummies = plan.dummies[2:] if lower else plan.dummies[:2]
        self.near = "M2" if lower else "M1"  # device whose drains and gates take the buses near the row
        top = self.row.diffusion[3]
        self.gate_buses = tuple(top + offset for offset in GATE_BUSES)

    def box(self, layer, x0, y0, x1, y1):
        self.target.box(layer, x0, y0, x1, y1)

    def via(self, x, y):
        via(self.target, x, y)

    def draw_row(self):
        rules = self.model.rules
        row = self.row
        half = rules.licon / 2
        reach = half + rules.met1_mcon_enclosure
        row.draw_diffusion(self.target)

        # SOURCES DOWN TO THE STRAP, DRAINS TO THEIR BUS
        for i, x in enumerate(row.columns):
            row.draw_column(self.target, x)
            if not row.is_drain(i):
                met1_column(self.target, x, 0, row.metal[1])
                continue
            device = row.devices[min(i, len(row.devices) - 1)]
            bus = DRAIN_BUSES[0] if device == self.near else DRAIN_BUSES[1]
            met1_column(self.target, x, bus, row.metal[1])
            self.via(x, bus)

        # GATES UP TO THEIR BUS
        for gate, device in enumerate(row.devices):
            row.draw_gate(self.target, gate)
            row.contact_gate(self.target, gate)
            x = row.centre(gate)
            bus = self.gate_buses[0] if device == self.near else self.gate_buses[1]
            self.box(tech.LI, x - half - rules.li_licon_end, row.head[0], x + half + rules.li_licon_end, row.head[1])
            cut(self.target, tech.MCON, x, sum(row.head) / 2)
            self.box(tech.MET1, x - VIA_PAD[0] / 2, row.head[0] - rules.met1_mcon_end, x + VIA_PAD[0] / 2, bus)
            self.via(x, bus)

        # IMPLANT AND MARKERS
        left, right = self.dummies
        self.box(tech.NPC, left.gates[0] - rules.npc_enclosure, row.diffusion[3] + rules.npc_gate_space,
                 right.gates[0] + right.l + rules.npc_enclosure, row.head[1] + rules.npc_enclosure)
        markers(self.target, [left, row, right], self.model)

    def draw_dummies(self):
        """One finger on its own diffusion at each end of the row, every terminal on li to the ring."""
        rules = self.model.rules
        half = rules.licon / 2
        for dummy, ring in zip(self.dummies, (self.plan.inner[0] - rules.tap_width / 2,
                                              self.plan.inner[1] + rules.tap_width / 2)):
            dummy.draw_diffusion(self.target)
            dummy.draw_gate(self.target, 0)
            dummy.contact_gate(self.target, 0)
            for x in dummy.columns:
                dummy.draw_column(self.target, x, metal=False, li_top=dummy.head[1])
            self.box(tech.LI, min(ring, dummy.columns[0] - half), dummy.head[0], max(ring, dummy.columns[1] + half),
                     dummy.head[1])

    def draw_buses(self):
        """Every bus spans both ties, so D1 and D2, and G1 and G2, carry equal wiring."""
        margin = VIA_PAD[0] / 2 + 0.03
        for buses, (left, right) in ((DRAIN_BUSES, self.plan.drain_ties), (self.gate_buses, self.plan.gate_ties)):
            for y in buses:
                self.box(tech.MET2, left - margin, y - BUS / 2, right + margin, y + BUS / 2)


def diff_pair(layout, name, params):
    model = check(params)
    if params.model not in DRAWN:
        raise ValueError(f"model = {params.model!r}: only {' and '.join(DRAWN)} are drawn yet; "
                         f"a PMOS pair in its own well is in the netlist only")
    rules = model.rules
    drawing = Drawing(layout, name)
    plan = Plan.of(params)
    upper, lower = (Half(drawing, params, plan, flag) for flag in (False, True))
    for half in (upper, lower):
        half.draw_row()
        half.draw_dummies()
        half.draw_buses()

    # TIES BETWEEN THE ROWS
    # D1 and G1 on the left, D2 and G2 on the right, each from one row's near bus to the other's far bus
    pad = VIA_PAD[0] / 2
    for x, buses, top in ((plan.drain_ties[0], DRAIN_BUSES, True), (plan.drain_ties[1], DRAIN_BUSES, False),
                          (plan.gate_ties[0], upper.gate_buses, True), (plan.gate_ties[1], upper.gate_buses, False)):
        near, far = buses
        upper_y, lower_y = (near, far) if top else (far, near)
        drawing.box(tech.MET1, x - pad, -lower_y, x + pad, upper_y)
        upper.via(x, upper_y)
        lower.via(x, lower_y)

    # SOURCE STRAP
    reach = rules.licon / 2 + rules.met1_mcon_enclosure
    columns = plan.upper.columns
    drawing.box(tech.MET1, columns[1] - reach, -SOURCE_STRAP, columns[-2] + reach, SOURCE_STRAP)

    # RING
    box = drawing.bbox(tech.DIFF, tech.POLY, tech.LI, tech.MET1, tech.NSDM, tech.LVTN, tech.HVNTM)
    inner = (plan.inner[0], snap(box[1] - RING_MARGIN), plan.inner[1], snap(box[3] + RING_MARGIN))
    outer = draw_ring(drawing, "p", inner, "B", thick=model.thick)
    if tech.HVI in model.markers:
        drawing.box(tech.HVI, *grow(outer, rules.hvi_enclosure))

    # LABELS
    middle = plan.upper.length / 2
    for net, y in (("D1", DRAIN_BUSES[0]), ("D2", DRAIN_BUSES[1]), ("G1", upper.gate_buses[0]), ("G2", upper.gate_buses[1])):
        drawing.label(tech.MET2, net, middle, y)
    drawing.label(tech.MET1, "S", middle, 0)
    return drawing.cell, netlist(name, params)
