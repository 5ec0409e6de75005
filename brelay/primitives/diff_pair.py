from dataclasses import dataclass

from .. import tech
from ..draw import Drawing, cuts, grow, snap
from ..netlist import Subckt
from ..tech import BUS, VIA, VIA_PAD
from .guard_ring import draw_ring
from .mosfet import RING_MARGIN, diffusion

PORTS = ("D1", "D2", "G1", "G2", "S", "B")
MODEL = "nfet_01v8_lvt"
# the sizing may choose these; only MODEL is drawn yet
MODELS = ("nfet_01v8_lvt", "nfet_03v3_nvt", "pfet_01v8_lvt")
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
    # The junctions are a mosfet's of as many fingers. The rows drawn here end in drains, so each device draws
    # one drain column more and one source column less than its lines give.
    junctions = diffusion(params.model, params.w, params.l, params.fingers)
    alone = diffusion(params.model, params.w, params.l, 1)
    subckt = Subckt(name, list(PORTS))
    for device, nets in (("M1", ("D1", "G1", "S", "B")), ("M2", ("D2", "G2", "S", "B"))):
        for finger in range(params.fingers):
            subckt.device(f"{device}_{finger + 1}", nets, model.spice, w=params.w, l=params.l, **junctions)
    for dummy in range(4):
        subckt.device(f"MD{dummy + 1}", ("B", "B", "B", "B"), model.spice, w=params.w, l=params.l, **alone)
    return subckt


@dataclass(frozen=True)
class Plan:
    """x of a row's parts, with the active diffusion from 0 to length."""

    end: float  # diffusion beyond the outer gates
    length: float
    gates: list
    columns: list
    dummies: tuple  # left edge of each dummy diffusion
    dummy_length: float
    drain_ties: tuple
    gate_ties: tuple
    inner: tuple  # x of the ring's inner box

    @classmethod
    def of(cls, params):
        rules = tech.LV
        end = rules.licon_gate_space + rules.licon + rules.licon_diff_enclosure
        pitch = params.l + rules.licon + 2 * rules.licon_gate_space
        length = 2 * end + params.fingers * pitch - (pitch - params.l)
        gates = [round(end + i * pitch, 6) for i in range(params.fingers)]
        columns = [snap(end - rules.licon_gate_space - rules.licon / 2 + i * pitch) for i in range(params.fingers + 1)]
        dummy_length = 2 * end + params.l
        dummies = (-rules.diff_space - dummy_length, length + rules.diff_space)
        drain_ties = (dummies[0] - TIE_STEP, dummies[1] + dummy_length + TIE_STEP)
        gate_ties = (drain_ties[0] - TIE_STEP, drain_ties[1] + TIE_STEP)
        inner = (snap(gate_ties[0] - VIA_PAD[0] / 2 - RING_MARGIN), snap(gate_ties[1] + VIA_PAD[0] / 2 + RING_MARGIN))
        return cls(end, length, gates, columns, dummies, dummy_length, drain_ties, gate_ties, inner)


class Half:
    """The upper row in its own coordinates, or the lower row as its mirror image.

    The lower row holds BAAB under ABBA, so its mirror-image wiring carries the other device's nets.
    """

    def __init__(self, drawing, params, plan, lower):
        rules = tech.LV
        self.drawing, self.params, self.plan = drawing, params, plan
        self.sign = -1 if lower else 1
        self.diffusion = (DIFFUSION_BOTTOM, DIFFUSION_BOTTOM + params.w)
        top = self.diffusion[1]
        self.head = (top + rules.poly_licon_diff_space, top + rules.poly_licon_diff_space + rules.licon)
        self.gate_buses = tuple(top + offset for offset in GATE_BUSES)
        self.licon_rows = cuts(DIFFUSION_BOTTOM + rules.licon_diff_enclosure, top - rules.licon_diff_enclosure,
                               rules.licon, rules.licon_space)
        half = rules.licon / 2
        self.mcon_rows = cuts(self.licon_rows[0] - half, self.licon_rows[-1] + half, rules.mcon, rules.mcon_space)
        self.metal_top = self.mcon_rows[-1] + half + rules.met1_mcon_end

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(layer, x0, self.sign * y0, x1, self.sign * y1)

    def cut(self, layer, x, y):
        half = tech.LV.licon / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def via(self, x, y):
        self.box(tech.VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.box(tech.MET1, x - VIA_PAD[0] / 2, y - VIA_PAD[1] / 2, x + VIA_PAD[0] / 2, y + VIA_PAD[1] / 2)

    def column(self, x, li_top=None, metal=True):
        rules = tech.LV
        half = rules.licon / 2
        for y in self.licon_rows:
            self.cut(tech.LICON, x, y)
        self.box(tech.LI, x - half, self.licon_rows[0] - half - rules.li_licon_end,
                 x + half, li_top or self.licon_rows[-1] + half + rules.li_licon_end)
        if metal:
            for y in self.mcon_rows:
                self.cut(tech.MCON, x, y)

    def gate(self, x0):
        """Poly finger with its contact head above the diffusion; returns the head's centre x."""
        rules = tech.LV
        self.box(tech.POLY, x0, self.diffusion[0] - rules.poly_endcap,
                 x0 + self.params.l, self.head[1] + rules.licon_poly_enclosure)
        centre = snap(x0 + self.params.l / 2)
        self.cut(tech.LICON, centre, sum(self.head) / 2)
        return centre

    def draw_row(self):
        rules = tech.LV
        plan, upper = self.plan, rows(self.params.fingers)[0]
        half = rules.licon / 2
        reach = half + rules.met1_mcon_enclosure
        self.box(tech.DIFF, 0, self.diffusion[0], plan.length, self.diffusion[1])

        # SOURCES DOWN TO THE STRAP, DRAINS TO THEIR BUS
        for i, x in enumerate(plan.columns):
            self.column(x)
            if i % 2:
                self.box(tech.MET1, x - reach, 0, x + reach, self.metal_top)
                continue
            device = upper[min(i, len(upper) - 1)]
            bus = DRAIN_BUSES[0] if device == "A" else DRAIN_BUSES[1]
            self.box(tech.MET1, x - reach, bus, x + reach, self.metal_top)
            self.via(x, bus)

        # GATES UP TO THEIR BUS
        for x0, device in zip(plan.gates, upper):
            x = self.gate(x0)
            bus = self.gate_buses[0] if device == "A" else self.gate_buses[1]
            self.box(tech.LI, x - half - rules.li_licon_end, self.head[0], x + half + rules.li_licon_end, self.head[1])
            self.cut(tech.MCON, x, sum(self.head) / 2)
            self.box(tech.MET1, x - VIA_PAD[0] / 2, self.head[0] - rules.met1_mcon_end, x + VIA_PAD[0] / 2, bus)
            self.via(x, bus)

        # IMPLANT AND MARKERS
        left, right = plan.dummies[0], plan.dummies[1] + plan.dummy_length
        self.box(tech.NPC, left + plan.end - rules.npc_enclosure, self.diffusion[1] + rules.npc_gate_space,
                 right - plan.end + rules.npc_enclosure, self.head[1] + rules.npc_enclosure)
        self.box(tech.NSDM, *grow((left, self.diffusion[0], right, self.diffusion[1]), rules.implant_enclosure))
        self.box(tech.LVTN, *grow((left + plan.end, self.diffusion[0], right - plan.end, self.diffusion[1]),
                                  rules.lvtn_enclosure))

    def draw_dummies(self):
        """One finger on its own diffusion at each end of the row, every terminal on li to the ring."""
        rules = tech.LV
        plan = self.plan
        half = rules.licon / 2
        for x0, ring in zip(plan.dummies, (plan.inner[0] - rules.tap_width / 2, plan.inner[1] + rules.tap_width / 2)):
            self.box(tech.DIFF, x0, self.diffusion[0], x0 + plan.dummy_length, self.diffusion[1])
            self.gate(x0 + plan.end)
            columns = (snap(x0 + plan.end - rules.licon_gate_space - half),
                       snap(x0 + plan.end + self.params.l + rules.licon_gate_space + half))
            for x in columns:
                self.column(x, li_top=self.head[1], metal=False)
            self.box(tech.LI, min(ring, columns[0] - half), self.head[0], max(ring, columns[1] + half), self.head[1])

    def draw_buses(self):
        """Every bus spans both ties, so D1 and D2, and G1 and G2, carry equal wiring."""
        margin = VIA_PAD[0] / 2 + 0.03
        for buses, (left, right) in ((DRAIN_BUSES, self.plan.drain_ties), (self.gate_buses, self.plan.gate_ties)):
            for y in buses:
                self.box(tech.MET2, left - margin, y - BUS / 2, right + margin, y + BUS / 2)


def diff_pair(layout, name, params):
    check(params)
    if params.model != MODEL:
        raise ValueError(f"model = {params.model!r}: only {MODEL} is drawn yet; the others are in the netlist only")
    rules = tech.LV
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
    drawing.box(tech.MET1, plan.columns[1] - reach, -SOURCE_STRAP, plan.columns[-2] + reach, SOURCE_STRAP)

    # RING
    box = drawing.bbox(tech.DIFF, tech.POLY, tech.LI, tech.MET1, tech.NSDM, tech.LVTN)
    draw_ring(drawing, "p", (plan.inner[0], snap(box[1] - RING_MARGIN), plan.inner[1], snap(box[3] + RING_MARGIN)), "B")

    # LABELS
    middle = plan.length / 2
    for net, y in (("D1", DRAIN_BUSES[0]), ("D2", DRAIN_BUSES[1]), ("G1", upper.gate_buses[0]), ("G2", upper.gate_buses[1])):
        drawing.label(tech.MET2, net, middle, y)
    drawing.label(tech.MET1, "S", middle, 0)
    return drawing.cell, netlist(name, params)
