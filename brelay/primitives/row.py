import numpy as np

from .. import tech
from ..draw import cuts, grow, snap

KEYS = ("ad", "as", "pd", "ps")
KINDS = ("plain", "pair", "mirror")


def column_widths(rules):
    """Width of an end column and of a shared column between two gates."""
    end = rules.licon_gate_space + rules.licon + rules.licon_diff_enclosure
    shared = rules.licon + 2 * rules.licon_gate_space
    return end, shared


class Row:
    """Gates on one diffusion from x0, its bottom edge at y0, each gate a finger of the device it names.

    Columns alternate drain and source from the left, the first one being first ("S" or "D"). The gate
    contacts sit above the diffusion.
    """

    def __init__(self, rules, w, l, devices, x0=0.0, y0=0.0, first="S"):
        if first not in ("S", "D"):
            raise ValueError(f"first = {first!r}: must be 'S' or 'D'")
        self.rules, self.w, self.l, self.x0, self.y0, self.first = rules, w, l, x0, y0, first
        self.devices = tuple(devices)
        end, shared = column_widths(rules)
        pitch = l + shared
        count = len(self.devices)
        self.length = 2 * end + count * l + (count - 1) * shared
        self.gates = [round(x0 + end + i * pitch, 6) for i in range(count)]
        self.columns = [snap(x0 + end - rules.licon_gate_space - rules.licon / 2 + i * pitch) for i in range(count + 1)]
        top = y0 + w
        self.head = (top + rules.poly_licon_diff_space, top + rules.poly_licon_diff_space + rules.licon)
        self.bar = (top + 0.11, self.head[1] + rules.licon_poly_enclosure)  # poly joining the gates
        half = rules.licon / 2
        self.licon_rows = cuts(y0 + rules.licon_diff_enclosure, top - rules.licon_diff_enclosure,
                               rules.licon, rules.licon_space)
        self.mcon_rows = cuts(self.licon_rows[0] - half, self.licon_rows[-1] + half, rules.mcon, rules.mcon_space)
        self.metal = (self.mcon_rows[0] - half - rules.met1_mcon_end, self.mcon_rows[-1] + half + rules.met1_mcon_end)

    @property
    def diffusion(self):
        return (self.x0, self.y0, self.x0 + self.length, self.y0 + self.w)

    def centre(self, gate):
        return snap(self.gates[gate] + self.l / 2)

    def is_drain(self, column):
        return (column % 2 == 0) == (self.first == "D")

    # DIFFUSION GEOMETRY
    def span(self, column):
        """Left and right edge of a column's diffusion, between its gates or the diffusion's ends."""
        left = self.x0 if column == 0 else self.gates[column - 1] + self.l
        right = self.x0 + self.length if column == len(self.gates) else self.gates[column]
        return left, right

    def shares(self):
        """{device: [ad, as, pd, ps] summed over its gates}; a column between two gates is split between them."""
        found = {}
        for gate, device in enumerate(self.devices):
            total = found.setdefault(device, [0.0] * 4)
            for column in (gate, gate + 1):
                left, right = self.span(column)
                sharers = 1 if column in (0, len(self.gates)) else 2
                area, perimeter = (right - left) * self.w / sharers, 2 * (right - left + self.w) / sharers
                offset = 0 if self.is_drain(column) else 1
                total[offset] += area
                total[offset + 2] += perimeter
        return found

    # DRAWING
    def draw_diffusion(self, drawing):
        drawing.box(tech.DIFF, *self.diffusion)

    def draw_column(self, drawing, x, metal=True, li_top=None):
        rules = self.rules
        half = rules.licon / 2
        for y in self.licon_rows:
            cut(drawing, tech.LICON, x, y)
        if metal:
            for y in self.mcon_rows:
                cut(drawing, tech.MCON, x, y)
        drawing.box(tech.LI, x - half, self.licon_rows[0] - half - rules.li_licon_end,
                    x + half, li_top if li_top is not None else self.licon_rows[-1] + half + rules.li_licon_end)

    def draw_gate(self, drawing, gate, low=None, high=None):
        x0 = self.gates[gate]
        drawing.box(tech.POLY, x0, low if low is not None else self.y0 - self.rules.poly_endcap,
                    x0 + self.l, high if high is not None else self.bar[1])

    def contact_gate(self, drawing, gate):
        cut(drawing, tech.LICON, self.centre(gate), sum(self.head) / 2)

    def draw_contacted_gates(self, drawing, first, last):
        for gate in range(first, last + 1):
            self.draw_gate(drawing, gate)
            self.contact_gate(drawing, gate)


def junctions(rows, fingers):
    """{device: ad, as, pd and ps of one finger}, each finger taking its device's mean over every row, so
    parallel fingers stay alike. fingers: {device: finger count}."""
    totals = {}
    for row in rows:
        for device, values in row.shares().items():
            totals[device] = [a + b for a, b in zip(totals.get(device, [0.0] * 4), values)]
    missing = set(fingers) - set(totals)
    if missing:
        raise ValueError(f"devices {', '.join(sorted(missing))}: not drawn in any row")
    return {device: {key: value / fingers[device] for key, value in zip(KEYS, totals[device])} for device in fingers}


def cut(drawing, layer, x, y, size=None):
    half = (size or tech.LV.licon) / 2
    drawing.box(layer, x - half, y - half, x + half, y + half)


def via(drawing, x, y):
    """via1 with its met1 landing."""
    cut(drawing, tech.VIA1, x, y, tech.VIA)
    drawing.box(tech.MET1, x - tech.VIA_PAD[0] / 2, y - tech.VIA_PAD[1] / 2,
                x + tech.VIA_PAD[0] / 2, y + tech.VIA_PAD[1] / 2)


def met1_column(drawing, x, y0, y1):
    reach = tech.LV.licon / 2 + tech.LV.met1_mcon_enclosure
    drawing.box(tech.MET1, x - reach, y0, x + reach, y1)


def gate_bar(drawing, start, first, end, last):
    """Poly bar and NPC over the contacted gates from gate first of row start to gate last of row end."""
    rules = start.rules
    half = rules.licon / 2
    drawing.box(tech.POLY, start.gates[first], start.bar[0], end.gates[last] + end.l, start.bar[1])
    drawing.box(tech.NPC, start.centre(first) - half - rules.npc_enclosure, start.y0 + start.w + rules.npc_gate_space,
                end.centre(last) + half + rules.npc_enclosure, start.head[1] + rules.npc_enclosure)


def markers(drawing, rows, model):
    """Implant over the diffusions from the first row to the last, and the model's markers over their gates."""
    rules = model.rules
    start, end = rows[0], rows[-1]
    top = start.y0 + start.w
    implant = tech.NSDM if model.polarity == "n" else tech.PSDM
    span = (start.x0, start.y0, end.diffusion[2], top)
    drawing.box(implant, *grow(span, rules.implant_enclosure))
    if tech.LVTN in model.markers:
        drawing.box(tech.LVTN, *grow((start.gates[0], start.y0, end.gates[-1] + end.l, top), rules.lvtn_enclosure))
    if tech.LVID in model.markers:
        for row in rows:
            for x0 in row.gates:
                drawing.box(tech.LVID, *grow((x0, row.y0, x0 + row.l, row.y0 + row.w), rules.lvid_enclosure))
    if tech.HVNTM in model.markers:
        drawing.box(tech.HVNTM, *grow(span, rules.hvntm_enclosure))


# VECTORISED FORM
def _numbers(name, value, unit=" um"):
    array = np.asarray(value)
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{name} = {value!r}: must be a number")
    array = array.astype(float)
    bad = array[~np.isfinite(array)]
    if bad.size:
        raise ValueError(f"{name} = {bad.flat[0]:g}{unit}: must be a finite number")
    return array


def diffusion(model, w, fingers, kind="plain"):
    """ad, as, pd and ps of one finger of a device in a primitive's row, as Row.shares gives them; elementwise on
    arrays, for the sizing. The perimeter holds the gate edge, as the kit's models (permod = 1) and Magic's
    extraction count it.

    plain is a device on its own diffusion with a source column first (mosfet, the mirror's cascodes), pair one
    device of diff_pair over both rows, mirror one main device of cascode_mirror between the dummies.
    """
    if kind not in KINDS:
        raise ValueError(f"kind = {kind!r}: allowed are {', '.join(KINDS)}")
    end, shared = column_widths(tech.model(model).rules)
    w, fingers = _numbers("w", w), _numbers("fingers", fingers, unit="")
    bad = w[w <= 0]
    if bad.size:
        raise ValueError(f"w = {bad.flat[0]:g} um: must be positive")
    bad = fingers[(fingers < 1) | (fingers != np.round(fingers))]
    if bad.size:
        raise ValueError(f"fingers = {bad.flat[0]:g}: must be a whole number of 1 or more")
    if kind != "plain":
        bad = fingers[fingers % 2 == 1]
        if bad.size:
            raise ValueError(f"fingers = {bad.flat[0]:g}: a {kind} device has an even number of fingers")
    w, fingers = np.broadcast_arrays(w, fingers)

    # END COLUMNS AND HALVES OF SHARED COLUMNS
    # Every finger has one drain side and one source side, on an end column or on half of a shared one.
    if kind == "plain":
        source_ends = 1 + (fingers % 2 == 0)
        drain_ends = 2 - source_ends
    elif kind == "pair":
        drain_ends, source_ends = np.full_like(fingers, 2), np.zeros_like(fingers)
    else:
        drain_ends = source_ends = np.zeros_like(fingers)
    found = {}
    for area, perimeter, ends in (("ad", "pd", drain_ends), ("as", "ps", source_ends)):
        halves = fingers - ends
        found[area] = (ends * end + halves * shared / 2) * w / fingers
        found[perimeter] = (ends * 2 * (end + w) + halves * (shared + w)) / fingers
    if w.ndim == 0:
        return {key: float(value) for key, value in found.items()}
    return found
